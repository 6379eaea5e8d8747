# Design failures

Each failure met while designing, with its cause and its fix (or "not fixed", with what stands).
Grouped by block; the loop's own failures are last.

## ring and bias
- **Wide single-finger devices.** A single 192 um PMOS finger carried about 1.3 % of the current of
  24 x 8 um in these models, and the first ring swung only 0-0.7 V. Fix: every wide device uses `ng`
  with fingers of 8 um or less.
- **`alter` lost on `reset` in ngspice.** vctrl stayed fixed in the first tuning sweeps. Fix: the osc
  bench sets its values with `alterparam`, then `reset`.
- **Missed ck edges at a fixed 20 ps step.** A scratch deck read 1.26 GHz on ck while the ring node ran
  at 2.27 GHz, and the fast bands were sized on it. Fix: the osc bench's step follows the previous
  point's frequency (at least 50 steps a cycle), cross-checked on the ring node's period.
- **Band spans collapse when hot with a constant-gm fixed current.** Spans fell to 16-27 % at 125 C and
  f at 0.3 V rose 1.3x from cold to hot. Fix: the fixed current is Vgs/R from the bias block, which
  falls with temperature.
- **Gain too high when cold.** With 0.75 x constant-gm + Vgs/R, Kvco/f was 1.1-1.4 /V at tt -40 C. Fix:
  Vgs/R only and the V-to-I degeneration raised from 3.1 to 3.6 kOhm (0.85-1.08 /V at tt -40 C).
- **V-to-I out of saturation at ss.** An 8 um sum diode left the sum node at 0.39 V. Fix: 16 um diode;
  the node stays at 0.45 V or above.
- **vpre too slow at ss_hot** (0.51 us with a 12u/2u inverter). Fix: 24u/4u, 0.41 us.
- **Numerical error in the bias bench.** Trap with a 2 ns largest step left a slow 1.5 % error on icp.
  Fix: 0.1 ns largest step (agrees with gear and with the operating point).
- **Slow ring start from `en`** (about 15 ns a transient). Fix: benches start with `en` high and kick
  the ring out of balance with `.ic` on two ring nodes.
- **Not met: band step and gain against their targets.** Steps are 1.19-1.21 (target 1.17) and Kvco/f is
  0.58-1.25 /V (target 0.6 /V): the corner spread needs the wider bank for the 0.42-1.2 GHz target. The
  pump trim must absorb the gain (the bandwidth rows are not built yet). Transistors carry about 70 fF
  of the 105 fF of a ring node in the fastest band, so design review R8's aim (bank dominates) is not
  met in the fast bands; it is measured again once the ring is drawn.
- **Front-end noise (review L2).** The noise bench on the first front end gave 15.6 ps rms at ss_hot, of
  which the current front end 13.5 ps and the bias through ivco 6.5 ps (the footer mirror, which the
  review had not counted, about 9.5 ps of the first). Fix: mirror ratio 12 to 2 (sum diode 192u/1u and
  six times the V-to-I and fixed current), and the fixed current through a 64 kHz RC-filtered x6 mirror
  in the bias block, bypassed at start-up. The bench then gives 8.4 ps on the schematic, and 5.7 ps on
  the drawn ring with the trimmed code (front end and bias 3.9 ps). The headers and footers sit in
  triode and their own thermal noise is the floor of this topology.
- **Long mirrors made the ring fast.** A first repair at ratio 4 with 0.75 um headers and a 2 um diode
  shifted the L-dependent mirror ratio, and band 6 reached 0.95 GHz at vctrl 0.2 V, while the longer
  devices barely helped because the noise near 2 MHz is thermal. Fix: the stage's own header and
  footer kept, ratio 2.
- **NMOS gate as the filter capacitor.** At ss_hot its gate (about 0.39 V) sat below inversion, so the
  pole was at 1.3 MHz instead of about 100 kHz, and its gate leakage dropped 6 mV across the filter
  resistor. Fix: a 5.4 pF cmim.
- **NMOS gate on the bypass timer.** Mostly depletion capacitance below the trip point, so the bypass
  closed at once and ivco took 2.7 us to settle at tt -40 C. Fix: a cmim; 0.22 pF left ivco 5 % low at
  tt 125 C, 0.38 pF still 1.06 us at ff_cold 125 C, and 0.6 pF gives 0.19-0.42 us at every corner.
- **Magic's flat extraction simulated 4.5 times slower than the schematic**, because each finger of a
  multi-finger device is its own instance (414 MOS instead of 87). Fix: `layout/merge_fingers.py` merges
  fingers with the same terminals, w and l into one instance with m and the mean diffusion geometry;
  the benches simulate that netlist (`extracted` in both configurations).
- **A vctrl staircase read the tuning curves fast.** Stepping vctrl through the grid in one transient
  read up to 0.25 % fast at 0.2 V (bench blocks) and 0.09-0.17 % fast at 0.3 V when stepped down
  (bench osc). Each ivco step couples through Xfout's gate-drain capacitance into the fixed current's
  filter node fg (300 kohm, 5.4 pF, 1.6 us), which keeps the charge. Fix: the tuning decks keep one
  kicked transient a point, with the settle cut from 35 to 20 ns (within 0.024 % of the 35 ns reading
  at tt and ss_hot); bench osc steps vctrl up only, 15 ns a step (within 0.05 % of its old deck).
- **The kicked ring settles more slowly in the fast bands.** Band 7 at 0.2 V still read 0.047 % high
  15 ns after the kick at ss_hot, while band 0 was within 0.01 % after 12 ns. Fix: 20 ns for every band.
- **A 12 ns settle after a vctrl step was too short** (band 7 at 0.6 V read 0.068 % low at tt, 125 C).
  Fix: 15 ns.

## ring layout
- **Ring nodes on full-length Metal4 tracks.** Each node carried about 117 fF of wiring, 40 fF of it to
  each neighbouring track. Fix: each node has a short local track and a short input track with empty
  tracks beside them, joined on TopMetal2 (46-51 fF).
- **TopMetal2 links 2 um apart** coupled about 8 fF between nodes. Fix: r1 and r2 run end to end over
  the PMOS row and r3 over the NMOS row.
- **TopMetal1 spacing between capacitors.** The cmim PCell's top plate sits about 0.01 um outside the
  MIM, so 1.64 um gaps failed. Fix: 1.7 um between MIMs and a 3.7 um landing margin.
- **Minimum area and spacing.** Metal1 and Metal2 pads of single-finger devices were too small, and a
  0.4 um via pad on a track broke Metal4 spacing. Fix: larger pads and track-wide via pads.
- **Two stubs of one net** overlapped and merged their Via3 cuts. Fix: a stub that overlaps its own net
  shares that via.
- **Ring nodes shorted.** PMOS gate pins drawn after the track assignment kept the ring node's name and
  joined r1, r2 and r3; LVS caught it. Fix: the renaming covers those pins.
- **r3 open.** A TopMetal1 leg drawn downward did not cover its via; LVS caught it. Fix: the leg covers
  its via in either direction.
- **NWell tap too close to the well edge** (NW.e). Fix: the tap loop ends earlier.
- **The repaired front end did not fit the rows.** Its 6 um rppd would have made the NMOS row 7 um tall
  and the 192u/1u PMOS devices were 66 um long. Fix: the resistor is drawn under the NMOS rail where the
  front end has no bank, and long PMOS devices are split over a second PMOS row.

## divider and front-end layout
- **The first divider extraction divided by 2 at 1.5 GHz.** q10 and q11 carried about 27 fF of wiring,
  so the first stage of cell 1's mod flop never charged and its output fell too slowly. Fix: 0.2 um
  wires between via pads, gate bars aligned to the channel's edge with their supply drops on Metal2,
  and a track order that shortens the stubs.
- **A later divider extraction divided by 10 for 19 at 1.3 GHz at ss_hot.** m1 reached cell 0's swallow
  flop too late. Fix: the mod inverter sits beside cell 1's mod flop, so mo and mi are short, the track
  order weighs the length of a fast net beside its neighbours, and tracks keep 0.5 um apart.
- **fb and fbn coupled 14 fF** along the word bits on neighbouring full-width tracks. Fix: the track
  order keeps fast nets apart.
- **Metal4 area and notch errors.** Single-pin tracks were one via pad long, and via pads under 0.5 um
  apart on a 0.2 um track left notches. Fix: every track spans at least 0.45 um (0.25 um in the front
  end), and close pads are joined at pad width.
- **Two builds of the divider gave different extractions**, because its track order walked a Python
  set. Fix: the order is sorted, and repeated builds are identical.
- **make deleted the divider's GDS** as an intermediate file when only the extraction was asked for, and
  the sign-off then found no layout. Fix: `.PRECIOUS: build/gds/%.gds`.
- **The mmd bench ended without a figure at fs on the extraction.** A split word divided by 31 in the
  schedule's last period, so fb's last rise came after the run's end. Fix: the run ends 16 ns later,
  and the split is counted (row mmd_capture_split).
- **The div-20 deck read its first period inside start-up** (fb's second rise), which gave 22.75 on the
  schematic. Fix: it reads from fb's fourth rise.
- **The first front-end extraction had blind samples** (1 at ss_hot, 2 at tt; 4 at ss_hot on a later
  placement). Wiring on q1b, qb1, d and db and unequal loads on sa and sb pulled the sampling instants
  of rising and falling count edges 107 ps apart at tt, against 16 ps in the schematic. Fix, in the
  placement: the buffer, the d inverter and the transmission gate sit beside the toggle with qb1 on a
  short Metal2 link, the input pair meets at the sense amplifier's axis with the tail split in two
  halves beside it, and series nodes of neighbouring devices are joined on Metal2. The gap is now 14 to
  17 ps and the blind count 0 at every corner. The bench passes while the gap stays under about 33 ps;
  each fF on q1b or qb1 adds about 4 ps, and each fF of imbalance between sa and sb about 12 ps.
- **A thin pSD neck** where two PMOS implant pieces at different heights met at a group boundary. Fix:
  each piece stops 0.25 um inside its group.
- **st shorted to vss** by a Metal2 link drawn across a strip tied to the rail; LVS caught it. Fix: rail
  strips stay in the pin list, so no link crosses them.
- **Fingers under 0.3 um** put the drawn pads and gate bar into the kit's contact heads. Fix: `draw.py`
  places them as for 0.3 um and joins the gate to the bar with a poly strap.

## pfd and cp
- **pfd bench dead zone read 50 ps.** ngspice's `compose values -50 -20 ...` read the list as
  subtractions. Fix: parentheses. At the default reltol the net charge also looked non-monotonic at
  ff_cold, which the old dead-zone rule hid. Fix: reltol = 1e-4 and an offset counts only if every
  larger one passes too.
- **The zero-offset charge depends on the input edges:** -4.7 ps at tt with 100 ps edges through
  300 ohm, -17.5 to -20.6 ps with 200 ps edges through 200 ohm (bench blocks). The static phase error
  takes it.
- **Loop gain twice the budgeted gain, the trim at its bottom codes.** With Icp = (code + 4) x 3 uA the 2 MHz
  code sat at 0 to 3. Fix: Icp = (code + 2) x 2.1 uA, and the bias's icp flattened over temperature; the
  2 MHz code now lies at 3.0 to 12.1 at every corner, N and crossing (continuous-time loop on the
  measured blocks), with about one code to spare at each end of 2 to 13.
- **Bias icp spread 6.1 to 16.4 uA** (ss -40 C to ff 125 C) from the constant-gm core alone. Fix: icp is
  0.36 of the constant-gm current plus a Vgs/R current whose temperature slopes cancel (8.9 to 11.0 uA).
- **Scaled legs mismatched UP and DN by up to 4.7 %.** Legs of cells 1.5x wider than the replica's cell
  are not matched by the servo, which matches only the replica's cell. Fix: every leg is made of the
  replica's own cell (nominal mismatch 1.3 to 2.1 %).
- **Dump node at a rail after two periods of acquisition.** A1's 2 uA tails slewed 2 mV/ns. Fix: A1 is
  a complementary follower with 60-cell tails; the dump node stays within 58 to 101 mV of vctrl during
  10 ns pulses at code 15.
- **A1 starved at 1.14 V** with vctrl near 0.55 V, even with 40 uA tails. Fix: wide, short pairs in weak
  inversion.
- **The servo read A3's lag as mismatch.** A2 compared the replica node with vctrl, so a fast vctrl step
  pulled the DN legs down. Fix: A2 compares with vr, A3's copy (ss_hot q10 error 5.7 to 4.0 %).
- **`ln` as a subcircuit parameter** breaks ngspice expressions (its log function). Renamed `lpair`.
- **The preset kicks icp by more than 1 %,** which the bias bench read as late settling. Fix: settling is
  searched before the preset.
- **Charge of a 10 ns pulse 5.9 / 4.0 / 6.4 % short (fixed by the fifth attempt)** of Icp x width at tt / ss_hot / ff_cold
  at code 15 (row cp_q10, 5 %). Three attempts are recorded above and below (A1 tails and pairs, the
  servo against vr, a separate gate line for A1's p tail). A fourth found the cause: A1's wide
  weak-inversion input pairs put about 120 fF on vctrl, 5 % of C2, and cascodes alone moved code 6 only
  from -2.6 to -2.1 %. That pump (66a3595: A1 follows vr, leg switches doubling as cascodes, A1's p
  tail on its own gate line, 2u/4u NMOS cells, a larger servo pair with 3 pF) read 0.80 % at tt and
  1.60 % at ff_cold, but its cp bench stopped at ss_hot with "timestep too small" at 1.06 us (node
  viref#branch, with gear and a 1e12 ohm node shunt), and one of its ten mismatch samples lost its
  operating point (200 %). It was reverted before it had run in the loop. Next: that pump with a bench
  that runs at every corner.
- **iref kicked by A1's p tail** (found with the fourth attempt). Its 60 tail cells sit on iref, so
  A1's swing moves iref by about 2 mV (UP +1.7 %, DN -2.8 % at code 15, tt) and the servo reads it as
  a DN drift. The fix (A1's p tail on its own gate line) went with the reverted pump.
- **Sampled mismatch comes from the servo, not the fixed leg** (found with the fourth attempt). In one
  sample DN was 5-6 % low at codes 0, 6 and 15 alike, which is A2's offset across XRR (1 mV is
  0.4 %). With a 4u/2u A2 and 2u/4u NMOS cells nine of ten samples read 4.24 % or less; the larger
  cells cut the servo's phase margin to 38 degrees at ff_cold until the compensation went to 3 pF.
  Reverted with that pump.
- **Sampled mismatch up to 6.84 %** over 10 samples at tt (code 0), fixed by the fifth attempt. It
  implied 10 to 17 ps of static phase error at a 150 to 250 ps reset overlap, inside the 20 ps budget.
- **Fifth attempt: the cp bench stopped after 0.95 us (timestep too small).** ngspice's smallest step
  is 1e-11 of the largest (2e-22 s at 20 ps), and after 2^-20 s consecutive double-precision times are
  2.1e-22 s apart. At a pulse edge ngspice then tried to close a one-value gap to the breakpoint and
  cut its step below that minimum (ss_hot, 1.06 us, node viref#branch). Nothing in the circuit moved
  there, and the stop came and went with changes of about 1e-9 anywhere. Fix: the pump of 66a3595 is
  kept and its bench takes a 25 ps largest step with trap, without gear or a node shunt. It then reads
  cp_q10 0.92 / 1.14 / 1.59 % at tt / ss_hot / ff_cold.
- **Sampled mismatch of 200 % from ngspice's fallback.** Separate DC operating points of the new pump
  failed even with gmin and source stepping, and ngspice then solved the deck with every source at its
  transient start value (code 0, pre high, DN off) and reported success, so DN read 0 uA in samples
  3 and 4. A sweep through the same point converges by continuation (33.15 uA). Fix: every DC point of
  the cp bench comes from a sweep (vctrl over 0.3-0.9 V in 50 mV steps, the value at vpre interpolated,
  the idle point by sweeping DN's input, en low by sweeping en), a sweep that shows pre high is run
  again up to three times, and the DC figures are withheld if any solution still shows it. The ten
  samples then read 4.29 % at worst (sample 7). Why the pump's separate operating points need gmin
  stepping is not traced.
- **The pump's DC solution at ss_cold_low (fixed later by A3's tails, below).** At ss, 1.14 V, -40 C with wcs passives the cp
  bench's DC sweeps of the pump of de8d6bb did not converge at seven codes, and the bench stopped at
  its 30 min limit without figures. A transient of the same deck gives matched UP and DN currents
  (32.09 / 32.10 uA at code 15), so the circuit works and Newton does not find its operating point
  (`signoff/pending`: crossing_cp_dc).
- **The pump's operating point was found only by ngspice's fallback (review T9).** From a cold start,
  gmin and source stepping failed at ss, 1.14 V, -40 C at codes 6 and 15 for vctrl up to 0.6 V, and
  at fs at code 15, 0.45 V, where a transient op found the point (405 cold operating points over nine
  corners, codes 0, 6 and 15, UP, DN and idle, and five vctrl levels, scratch decks). The op converged
  once vr, rep, o1 or vbn was held by a source. Cutting the servo loop at MP2's gate showed a single
  crossing, but a few mV of vbn off balance let the replica push up to its whole 10 uA through XRR
  into vr, and A3 with 1 uA tails let vr run to 0.08 or 1.05 V with vctrl at 0.3 V. vr then had no
  DC path that held it, and Newton could not find the one narrow solution. Fix: A3's tails at 12
  cells (about 13 uA) with wider loads. vr now stays within 0.23 to 0.42 V at vctrl 0.3 V in every
  state of the servo, all 405 cold operating points converge, and the pump draws about 29 uW more.
- **The PFD bench found no operating point at ss_cold_low (review T10).** With the old pump, nine
  pumps in one deck failed gmin, source stepping and the transient op ("timestep too small"). The
  PFD's flops were already held by rst from the first instant. With A3's new tails the op converges
  directly there (bench pfd at ss_cold_low on the working tree).
- **The cp bench printed figures read from fallback points.** Per-code currents, power and the 10 ns
  charge were printed even where a sweep had fallen back, and the charge was divided by them. Fix: a
  sentinel source (DC 0 V, transient start vdd) marks a fallback point, and every figure that reads
  one is withheld. The pulse runs moved to their own bench, `cp_pulse`, which starts each transient
  from an operating point solved first and withholds its figures if the transient's first point
  differs from it.
- **PFD reset overlap 260 ps at a crossing** (ss, 1.14 V, -40 C, wcs passives; row pfd_reset,
  150-250 ps), 152 ps at ff_cold. The rppd delay followed the resistor corner while the reset loop's
  gates followed the transistors, so over the six crossings the overlap spanned 152 to 260 ps. Fix: the
  set edge waits on a chain of gates like the reset loop's own, and a ratioed stage that trips near the
  NMOS threshold senses the rppd delay, which moves against the gates' spread (177-218 ps over the
  three corners and six crossings).
- **No output pulse.** A set chain longer than the reset loop let the reset fire before the set edge.
  Fix: the reset rppd lengthened with the chain.
- **An inverter sensing the RC kept the spread.** Near mid-rail on a slow ramp it took 57 ps (ff, 125 C,
  1.14 V) to 173 ps (ss, -40 C, 1.14 V), so the overlap spread stayed about 1.5:1 for any resistor.
  Fix: the ratioed sense stage.
- **Skew under mismatch near the limit.** The first chain (0.5u/1u inverters, 1u NQ stack) gave a
  worst sample of 19.2 ps against 20 ps. Fix: 1.5u/3u chain, 2u/6u NOR and a 2u NQ stack.
- **Balanced output stages left a net DN charge** (offset -29 ps at tt, -49 ps at ss_hot). Fix: the
  earlier skewed output stages behind an inverter from the set node (about -11 ps). Not fixed: the
  net charge at zero offset is still -10 to -17 ps equivalent (-1 to -2 ps before), which shifts the
  static phase error by about 10 ps, and the PFD draws 36-48 uW instead of about 17.
- **Reset overlap 580 ps (first cut).** Five loaded gates in the reset loop. Fix: the flops' active-low
  outputs feed a NOR, rst is folded into the detector NOR, stronger reset device.
- **An RC delay alone cannot hold 150-250 ps at every corner** (gates ~2x slower at ss_hot than at
  ff_cold, the rppd delay ~1.3x). Fix: skewed output stages make each set edge ~100 ps later than the
  reset edge; that share scales like the gates (170-229 ps now).
- **Pulses vanished** with 0.2-0.3 um weak devices in the skewed stages. Fix: 0.4 um devices and a
  longer rppd.
- **PFD width gain above 1 (first PFD, 78 transistors).** The up/dn width difference was 1.2-1.5x the
  phase offset (charge slope 39-53 uA against 30 uA). Cause: the flop that fires second saw the reset
  gate's output swing through its gate (Miller) and was slowed. Fix (second PFD, 40 transistors): a tap
  inverter per side feeds an AND-OR-invert reset gate with rst folded in; width gain now 0.99-1.01.
- **Reset overlap 289 / 372 ps (tt / ss_hot) in the second PFD's first cut**, the AND taken from up/dn
  (six gate delays in the loop). Fix: AND ahead of the outputs, set edges slower than reset edges.
- **Zero-offset charge +27 / +62 ps** with upb lagging up by 38 ps (both UP switches off at turn-on).
  Fix: an always-on transmission gate on the up path aligns up and upb.
- **Not fixed: charge slope 8 / 19 / 23 % above Icp** at tt / ss_hot / ff_cold (32.4 / 35.6 /
  36.9 uA, bench pfd). The pump alone driven by ideal aligned edges gives 32-33 uA and more with slower
  edges: the pump's response to its drive edges. A fast-edge PFD gave 33-35 uA but only 146 ps of
  overlap at ff_cold, so it was not taken.
- **Not fixed: zero-offset charge** +3.2 / +13.2 / -11.0 ps equivalent at tt / ss_hot / ff_cold, from
  the pump's switch charge injection (the pump alone with ideal edges: -10.9 / -8.3 / -11.9 ps).
  It makes the raw `deadzone_ps` read 10-20 ps; the offset-corrected dead zone is 5 ps at every corner.
- **Idn 88 uA instead of 30 in the DC bench.** The replica resistor went to the dump node, which the
  2 uA buffer cannot hold with dn on. Fix: the resistor goes to a separate copy of vctrl.
- **9 uA flowing with en low.** Pulling the matching amplifier's output to vdd drove its PMOS input pair
  backwards. Fix: a series enable switch on the second-stage PMOS.
- **Mismatch 37.6 % at ss_hot, vctrl 0.9 V.** A complementary-input amplifier had no output level that
  works at both 0.3 and 0.9 V on 1.14 V. Fix: NMOS pair only, output held near 0.75 V by a wide PMOS.
- **Mismatch 4 % at code 15.** Narrow steering switches dropped too much voltage. Fix: 4 um PMOS and
  3 um NMOS switches, replica scaled to match.
- **PFD bench over 15 min a corner.** Fix: the first period after rst only, 10 ps largest step.
- **The PFD's charges depend on the largest step.** With all offsets in one PFD deck, a 40 ps largest
  step moved the zero-offset charge from -0.44 to -1.31 fC. Fix: the single deck keeps 20 ps.

## pfd and cp drawn
- **The drawn PFD's reset overlap 279 / 328 / 238 ps** (tt / ss_hot / ff_cold, row pfd_reset_extracted,
  150-250 ps) on its first extraction, against 195 / 215 / 176 ps on the schematic: the reset loop's
  wiring slowed its gates, and its delay resistor kept its full length. Fix: the reset strip between
  the two mirrored flop strips with short links to both taps, and XRD cut from 60u to 51u for the
  drawn loop's wiring (199 / 228 / 172 ps extracted, `signoff/pfd.toml`).
- **DRC on the first PFD drawing:** the kit's deck reported salicide-block and Metal2 spacing faults.
  Fix: the spacings in `layout/pfd.py`, before its first LVS match.
- **The drawn pump's pulse charge 4.66 % short at ss_hot** (bench cp_pulse on the extraction, worst at
  0.75 V, row cp_q10 5 %; 3.86 % on the schematic). With the pump idle at 0.75 V dump sat 51 mV below
  vctrl (15 mV from A3's copy, 36 mV from A1's offset), so the UP current left dump for vctrl across
  that step; the wiring on sp is only 12 fF, so how much of the shortfall the step causes was not
  traced. Fix: A1's loads twice as wide, which leaves dump 14 mV from vr
  (schematic 3.20 %, extracted 4.47 % at ss_hot; scratch runs on the working tree of 51c8739 and
  bench cp_pulse on the working tree of f9570e9). Four times as wide was worse.
- **Not fixed: the drawn pump's 10 ns charge at the 125 C bcs crossings** (8.19 % at ff_hot_low,
  8.56 % at ss_bcs, row cp_q10 5 %; `doc/results/crossings.md`). A code-15 pulse from 0.75 V lifts
  vctrl to 0.88 V there, and the UP cells, whose cascode bias leaves the source about 0.2 V, lose
  current over the pulse. Scratch decks at ss_bcs: steering switches twice as wide 6.14 to 5.37 %
  (schematic); iref's capacitor 2 pF 8.56 to 7.91 % (extracted); the cascode bias diode XMPC 2u wide,
  which raises vcp, 4.05 % on the schematic but 8.6 to 13.7 % on the extraction at ss_bcs, ss_hot
  and ss_cold_low; PMOS cells, reference and switches twice as wide, 4.73 % extracted at ss_bcs but
  5.25 % at ss_hot, 0.45 V, because the tail and cascode mirrors on iref then carry half their
  current; the same widths with those mirrors scaled too gave 5.7 % on the schematic. None was
  drawn (`signoff/pending`: crossing_cp_q10).

- **The PFD's rows were timed on the wrong gate.** UP current reaches vctrl through XSU1, gated by
  `upb`, and the benches timed UP on `up`, which steers only the dump side. Timed on `upb` and `dn`
  the drawn PFD's skew was 32.4 / 45.2 / 21.7 ps at tt / ss_hot / ff_cold (row pfd_skew, 20 ps) and
  its overlap 169 / 187 / 153 ps (bench pfd on the extraction of 68c6c93's PFD). Cause: the `outb`
  path's set edge, through the 1u PMOS XPB1 that pulls `o` up, came 32 to 45 ps after `dn`'s. Fix:
  every PFD row and the model's overlap are timed on `upb` and `dn`, and XPB1 is 1.6u, which sets
  both outputs of a side together (skew -0.8 / -0.7 / -1.7 ps, overlap 191 / 217 / 167 ps).
- **The ten skew samples had little margin after that fix** (-7.0 to +15.7 ps, sigma 6.2 ps). Cause:
  the input device XNQ1's threshold on clk's 200 ps edge and the weak output devices. Fix: XNQ1 4u
  (-10.4 to +10.1 ps). Drawing XPO and XPB1 long was tried and dropped: it moved `dn`'s reset edge 5
  ps after `upb`'s and the zero-charge offset by up to 20 ps; a 3u NMOS in the q inverter raised the
  overlap at ss_hot to 268 ps.
- **The pump's facing capacitor plates broke the kit's Metal5 rule M5.f** (0.6 um beside a line wider
  than 10 um over a run of more than 10 um): XCBU to XCI 0.5 um, XCI to XCBD 0.365 um, XCBU to XCCP
  0.5 um. Cause: the plates were placed by their islands and rails alone, and the sign-off's DRC run
  does not report this rule. Fix: XCBU at 21.85 um, XCI at 41.65 um and XCCP at x = 68.8 um (0.6,
  0.615 and 0.6 um), with the outline, islands and rail stacks unchanged.

## mmd and sdfd
- **Discriminator blind window.** The TSPC retiming flop did not regenerate, so a toggle edge inside its
  evaluation window left its output between the rails or at 0 for both parities (5 blind samples, 2 not
  at a rail, of 64 at tt). Fix: a sense-amplifier flop on ref, a set-reset latch and a static
  synchroniser that passes the sample on ref's fall (67 transistors; 0 blind samples at every corner).
- **First sense-amplifier try always decided one way** (its always-on short had its gate on sb) and drew
  57 uW with ten low; the bench read ones_density = 1. Fix: the short's gate goes to vdd.
- **Sampler inputs through two inverters.** One inverter of skew between them made both parities read
  the same value at one phase. Fix: the second input comes through a matched transmission gate.
- **Range extension by an OR on cell 2's modulus input gave a period of 8 on 16 -> 15.** Dropping p4
  made cell 2 see its modulus input high mid-period. Fix: the extension moved into cell 3, whose
  modulus output rises only at its end-of-cycle edge.
- **Forcing cell 3's state at once gave a period of 18 on 26 -> 10.** The force skipped a swallow under
  way. Fix: the force waits for a pending swallow; the swallow flop is disabled while p4 is low.
- **Latching p on fb's rising edge races cell 0's read of p0** at the same ck edge (one flop delay of
  margin). Fix: p is latched on fb's falling edge, 2-3 ck later.
- **Register aperture near ref's fall: fixed.** A change 0.10 ns before fb's fall split the word at tt
  (period 16 on 19 -> 20), and in test mode fb's fall comes within 0.1 ns of ref's fall. Fix: a capture
  latch per bit takes the word at fb's rise, half a reference period less the phase error from ref's
  fall, and the old latch passes it on while fb is high. capture_split_periods = 0 (19 <-> 12 swept
  over -0.5 to +0.5 ns in 0.1 ns steps about both fb edges) in make bench BENCH=mmd at tt, ss_hot and
  ff_cold on 2026-12-22.
- **Capture gates on fbn and fb split the word over 60 ps.** The N side closed on fbn's slow fall about
  60 ps before the P side on fb, so a change 70 to 130 ps ahead of fb's rise kept the falling bits old
  and made the rising bits new (scratch sweep at tt). Fix: the N side runs on fbcn, a sharp copy of fbn
  from two skewed inverters.
- **Split window left at the capture edge: not fixed.** Scratch sweeps in 2 to 5 ps steps still split
  the word in a window of up to 12 ps at tt, 16 ps at ss_hot and 4 ps at ff_cold, 45 to 85 ps ahead of
  fb's rise (about 98 ps at the crossing ss_cold_low). The logic keeps every test-mode word change at
  least 4.5 ns from that edge (row word_capture).
- **NMOS-only capture with a keeper** has no clock skew to match but passes a weak high. It split no
  word in 5 ps steps at tt but split them over 30 to 50 ps at ss_hot. Rejected.
- **Start-up period of N = 31 at ff_cold.** The transfer nodes can keep a mid level from the uic start,
  and pass 1 saw its fourth fb rise after 40 ns. Fix: pass 1 runs to 70 ns.
- **Fall sweep placed a ck early at odd N.** fb stays high 3 ck when N is odd (15, 19) and 2 ck when it
  is even. The first schedule assumed 2, and the placement check put six changes 0.8 ns off. Fix: the
  schedule uses 3 ck at odd N.
- **Bench errors.** In ngspice `.control`, `>` and `<` are redirects (use `gt`, `lt`); `meas ... avg
  par(...)` fails in control mode and a stale value then printed as a figure: the ck-load figure now
  comes from a charge integral; a -33 uV reading of q at ff_cold tripped a sentinel (now `< -0.5`).
  `compose` reads `-0.5 -0.4` as one difference, so negative values go in parentheses.
- **Not met: R1 latency.** A word launched at ref's fall takes effect from the second period after,
  not the next: cells 3 and 2 read p 7 and 3 ck edges before the fb edge that starts a period. The
  model must copy this latency.
- **The divider's first edge moves with the corner** (14.1 ns at tt, 22.6 ns at ss_hot), so the
  launch of the new word in the latency deck cannot be placed in advance. Fix: the two passes stay,
  and the first runs only to 40 ns.

## loop
- **lfbuf thresholds lost at `reset`.** Values made with `let` after a `tran` are dropped by `reset`.
  Fix: they are defined before the first analysis.
- **Filter preset slower with the real vpre:** 269 / 378 / 185 ns at tt / ss_hot / ff_cold with the
  bias block's vpre (about 1 kohm out), against 79 / 128 / 46 ns from an ideal source; under the 500 ns
  row. The loop bench now starts at the preset point, so its 0.25 us preset does not wait on it.
- **Block measurements with every ck load took 58 s a point** against 7.7 s for the ring alone, for a
  5 ppm change (the tap buffer shields the ring nodes). Fix: a 30 fF equivalent on ck in the tuning
  decks of bench blocks.
- **The divider deck at a forced 10 ps step took 78 s for 80 ns.** Fix: a 50 ps largest step, with step
  control refining the edges (47 s).
- **The pump changed under bench blocks:** the first parameter file had 14.4 uA at code 6. Fix: made
  again from the committed pump (`tests/cases/params_tt.cmd`).
- **Whole loop too slow with the first blocks.** 623 transistors cost ~12 us of CPU each per Newton
  iteration (PSP), about 1 s of CPU per simulated ns: a 6 us loop run would take ~2.5 h a corner.
  Fix: leaner blocks with every bench check kept (pfd 78 -> 40, mmd 238 -> 176, sdfd 60 -> 24), a
  40 ps largest step (the step control still refines every edge), and a run from preset codes of
  2.7 us: the band choice leaves the preset frequency within 1 % of 0.95 GHz at every corner.
- **mmd: merging each swallow flop into its modulus flop** (towards ~140 transistors) moves every p
  read one clock of that cell later, into fb's fall where the word changes. Rejected on paper; the
  swallow flops stay (176 transistors, aim was 140: not met).
- **mmd scratch check read N = 12 for N = 8 and 19 for N = 15.** The window held the first period
  after start-up, a /16. Fix: periods 5 to 7 are measured.
- **Scratch decks copied from a signoff run.sp ran at 1.14 V at tt.** signoff repeats `.param vdd=` at
  the end of run.sp. Fix: every figure reported comes from `signoff sim` itself.
- **Release before vpre had settled, then a slow phase tail.** The first whole-loop runs released the
  preset at 150 ns while C1 was still charging from vpre (vctrl 0.47 V against 0.54 V at ss_hot), and
  the released loop started from an arbitrary reference-divider phase (up to 10 ns): after the pull-in
  a phase error of 2-3 ns decayed with the filter zero's time constant (0.43 us at tt, 0.57 us at
  ss_hot), still 80-250 ps at 2.6 us, so no window of the 2.7 us run held every error under 150 ps.
  Fix: the release is at 0.3 us (vpre and the filter settled; their `.ic` at vdd/2 does not hold,
  the preset switches pull them to vpre from t = 0, doc/lock.png), and a preset-only run
  finds the divider's phase at the release so the reference starts in step with it (phase-aligned
  release); the locked window is 1.0-1.9 us after the release.
- **The whole-loop operating point does not converge** (gmin and source stepping fail, then a slow
  transient operating point). Fix: the loop deck starts with `uic` from zero, bias start-up simulated,
  vctrl and the C1 node set to about vpre and the ring kicked by `.ic`. Later replaced: with the analog
  blocks held at their preset point by `.ic`, source stepping alone converges in seconds, while gmin
  stepping first failed only after about 8 min of the run at tt, so the loop decks set `gminsteps=0`.
- **C1 preset too slow at ss_hot** (over 200 ns with 4/8 um switches). Fix: 10/20 um switches on the C1
  node (128 ns at ss_hot, bench lfbuf).
- **Discriminator bits stuck at 0 in integer lock at tt** (loop bench, CI run of 6958179: 0 ones
  in 30 periods; 15 at ss_hot, 11 at ff_cold). In lock the reference edge falls about 90 ps after a ck
  rising edge (fb comes 125 ps after ck and leads ref by 32 ps), inside the divide-by-2's transition,
  and the sampling flop resolves to 0 every period. Not fixed: in integer lock the discriminator
  carries no information (architecture, Self-test); in test mode the sampling phase walks. To be
  checked when the self-test is built.
- **Preset too short for a release with a phase error.** At 0.3 us the filter was still 4 mV (tt) and
  22 mV (ss_hot) below vpre, so the release carried a frequency error as large as the step (2 ns of
  phase at 0.5 us at ss_hot). Fix: the preset lasted 0.7 us, until the decks started at the preset
  point (below), where 0.25 us is enough.
- **`.ic` ignored under `uic`.** The run started in lock began at 0 V with the ring at 0.7 GHz, because
  the kit's cmim keeps its plate on an inner node behind 55 mohm that the .ic did not name. Fix: the
  filter's own preset switches take it to the lock voltage from a bench source, and the decks now start
  from the preset operating point (below).
- **The tuning decks read the ring 1 to 2 % slow.** The ring in the whole loop ran 0.9 % (tt) to 1.5 %
  (ff_cold) faster at the same vctrl than the curves that feed the band choice, the model and the fitted
  oscillator, so the model's release drifted the other way after the step (model_agreement 104.5 % at
  tt in CI), and at ss_hot the ten cycles on transistors started at the settling run's lock voltage
  counted 192 ck edges instead of 190. The decks started from an operating point with the ring held
  still and measured rises 3 to 9 (the first 10 ns), while the ring's bias node (the sum diode and about
  3 pF of header gates) settles to the oscillating current with a time constant of about 7 ns (band 4
  at tt: 0.9661 GHz from the start, 0.9823 GHz from 35 ns, 0.9826 GHz from 100 ns). Fix: benches osc,
  blocks and loop read every period from 35 ns on. The band's curve now gives the whole loop's lock
  voltage within 0.6 mV at tt (0.5688 against 0.5694 V in a bench loop run).
- **The pump's servo starts 0.8 us late from 0 V.** With the loop decks started from 0 V (uic) the
  servo's vctrl copy runs to 1.05 V and vbn stays near 0.1 V until about 0.8 us at ss_hot, so every DN
  pulse carries about a fifth of Icp. A 0.25 us preset then released the loop with weak DN legs, and
  the settling run's phase ran to -3.6 ns where the model gave -1.9 ns (model_agreement 116 %). The
  earlier 0.7 us preset had hidden most of it. Fix: the loop decks force the analog blocks' preset
  operating point (a separate op of bias, pump, filter, PFD and ring with pre high) as .ic, drop uic,
  and let ngspice find the rest by source stepping; a deck whose operating point needs ngspice's
  transient op stops the bench. In the product the logic's 1 us bias wait and 0.5 us preset cover it.
- **The sign of the step matters.** With the reference late the step's tail and the preset's frequency
  offset add (the model leaves 194 ps 1.2 us after the release at tt); with the divider late they
  partly cancel (46 ps). The bench releases with the divider late.
- **The test-mode count ended too early.** It stopped 4 cycles after the dither while the phase was still
  4 ns off (10 ones against 12). Fix: the count runs 16 cycles past the dither.
- **Whole-loop run over 25 min a corner.** Not fixed. With the release from a phase error, the settled
  window and the test-mode window the whole transistor run at tt took about 55 min (0.9 s of CPU per
  simulated ns; KLU instead of Sparse saved 3 %). The decks now start at the preset point (0.25 us of
  preset instead of 0.7), the settled window is 1.4 to 1.9 us after the release, and the test mode runs
  in a second transistor run started in lock beside it, so the whole run simulates 2.16 us (51 min on
  a shared machine). ss_hot and ff_cold use the specification's two runs.
- **The model's release at tt falls away faster than the transistors** (21.6 %, limit 20 %). Not fixed
  in CI. The tuning decks' fix took it from 104.5 to 22.2 %, and the preset point to 21.6 %, while the
  settling runs on the fitted oscillator agree within 5.1 % (ss_hot) and 4.2 % (ff_cold). In the whole
  loop the ring runs 0.4 % slower at vpre (0.9555 GHz at 0.5767 V from clk_out) than in the tuning deck
  (0.9593 GHz), so the model's phase falls about 60 ps a cycle faster after the release. The ring's
  loads are not the cause (the real pump on icp and the divider, discriminator and tap buffer on ck
  moved a scratch deck by under 0.03 %). The loop's 40 ps largest step is: the same scratch deck reads
  0.9563 GHz at 40 ps, 0.9593 at 20 ps and 0.9596 at 10 ps. With band 4's tuning curve measured at
  40 ps, the model's release agrees with the whole run's waveform within 5.7 % (scratch re-analysis of
  a bench loop run at tt). Next: the whole run at a 20 ps step (about twice its time), or the model
  fed with tuning decks at the loop's own step.
- **The static phase error's tail fit ran away.** With the window shortened to 0.5 us the fitted time
  constant went to the grid's end (2 us), and the fit extrapolated +165 ps from errors of -66 to -15 ps.
  Fix: the grid ends at the window's length.
- **No lock at tt in the window on the drawn ring.** In the CI run of cac4742 the whole run at tt
  still held 709 ps of error 1.4-1.9 us after the release (tail time constant 0.36 us), and at ss_hot
  the model's release slipped a reference cycle (model error 1361 %). The runs were released from
  vpre. With the drawn ring the band search leaves N x fref near the middle between two bands at vpre
  at tt and ss_hot (0.875 and 1.041 GHz at tt around 0.95 GHz), so the band locks 0.09 V (tt) and
  0.13 V (ss_hot) above vpre and the release started 8 to 9 % off frequency: a pull-in with cycle
  slips, not the phase step that review L3 asks the transistor run to show. Any N can sit there, since
  a band step is 17 to 19 %. Fix: every loop run (whole, settling and locked) starts with the filter's
  preset holding vctrl at the chosen band's tuned voltage from a bench source: the whole run uses a
  copy of pll_core that the bench makes with the filter's preset input on a port (every other line
  the core's own), the model's release takes the same preset voltage (`--preset-v`), and the band is
  still the one the search picks at vpre. The pull-in from vpre stays the model's (cold start in bench
  blocks, row lock_time). Bench loop alone on this change: tt locks 0.31 us after the release, largest
  error in the window 12 ps, spe 9.8 ps, model 3.4 %; ss_hot's settling run locks at 1.17 us, spe
  20.1 ps, model 3.3 %; ff_cold's at 0.71 us, spe 7.4 ps, model 4.8 %.
- **The spur's vctrl estimate used the band's gain at vpre.** With the lock 0.09-0.13 V above vpre
  the gain there is lower. Fix: the gain is taken around the tuned voltage, where the window runs.
- **The loop runs started at the answer (review S1).** The fix above held the filter's preset input
  at the band's tuned voltage from a bench source, on a copy of pll_core, so the transistor runs showed
  a phase step alone and never the pull-in from vpre, and the whole run kept `ten` low. Fix: every
  loop run presets through pll_core's own filter from the bias block's vpre at code 6 in the band
  nearest N x fref at vpre, and the whole run at tt keeps `ten` high. From vpre the whole run at tt
  starts 8.1 % slow and 1.49 ns late, its phase error peaks at 9.4 ns and stays under 150 ps from
  1.91 us after the release (scratch run of the deck on the bench's tt parameters), so the window is
  2.3-2.8 us.
- **Too few divider edges in the release-timing run.** It kept the divider edges after half its 100 ns
  run, and at the preset frequency (21.8 ns a divider period at tt) only two were left. Fix: edges
  after 30 ns, when the kicked ring has settled, in a 110 ns run.
- **The nearest divider edge jumped during the pull-in.** At ss_hot the phase error of the release
  from vpre passes half a reference period (12.6 ns on the fitted run), and pairing each reference
  edge with its nearest divider edge read -8.2 ns there, which put the model's agreement at 1361 %.
  Fix: divider edges are counted on from the pair at the release, as the PFD counts them (model
  agreement 4.1 % of the largest phase error at ss_hot).
- **The run started in lock lost lock on a short first divider period.** Started from the blocks'
  operating point with the ring kicked, the divider's first period at ss_hot was 11.6 ns, so the
  second comparison put fb 8.2 ns early, and the run counted 185 ck edges in 10 cycles. Fix: the run
  starts from the state of the loop's own deck with the filter's preset holding vctrl (every node,
  taken just after fb falls), so its next divider period is a whole one.
- **The PFD fired at the start of that run.** The first state was taken 1 ns after fb rose, and the
  armed DN side saw fb high at t = 0, so DN ran until the first reference edge. Fix: the state is
  taken 1 ns after fb falls.
- **Not fixed: the run started in lock begins about 2 mV above the closed loop's lock voltage at
  ss_hot.** The voltage where the ring runs at N x fref with the filter's preset holding vctrl (secant
  of two runs, 0.7005 V) is about 1.9 mV above where the closed loop settles (0.6986 V after 0.8 us),
  so the ring runs about 0.1 % faster in the closed loop than with vctrl held, and the last 20 cycles
  of the 40 still carry the start's transient (phase error -90 ps, where the fitted settling run
  gives +20 ps). The fixed current's filter node was not the cause (fn and fg stayed within 1 uV over
  six cycles of a scratch run), nor the ring's bias at the start (the situ runs from a running state
  read the same frequency as from the operating point). At tt the whole run settles 0.7 mV below the
  same estimate. Traced later to the switched-out bank plates of the ring's start (below).
- **Static phase error at tt of 48 ps with `ten` high.** The whole run from vpre with the discriminator
  running gives 47-48 ps from 2.6 us on, where the earlier run from the tuned voltage with `ten` low
  gave 9.8 ps. Traced later to the ref and fb edges at the PFD, not the discriminator (below).
- **The model lacks the pump's long-pulse charge.** On the release from vpre the pump's pulses reach
  9-12 ns, and the transistor loop corrects about 4-8 % more slowly than the model, whose pump delivers
  Icp x width in every pulse: the largest difference is 0.5 ns at ss_hot (the fitted run, whose ring
  is the model's own curve) and 0.7 ns at tt, 34 % and 27 % of the 1.5 ns start error but 4.0 % and
  4.3 % of the largest phase error. A 10 ns pulse's charge deficit is the pump's row cp_q10. Not fixed
  in the model; model_err_pct is taken against the largest phase error, because the step is a
  frequency and a phase step together, and model_err_start_pct prints the share of the start error.
- **The preset-band deck read no frequency at ss_hot.** Its first window was sized for band 7 at
  1.4 GHz (tt), and at ss_hot band 7 runs at 1.04 GHz at vpre, so the seventh rise fell after the end
  and bench loop stopped (CI run of f9e44a1). Fix: the first window is sized for 0.7 GHz.
- **The static phase error's tail fit extrapolated again.** With the whole run judged 2.1-2.6 us after
  the release at tt, the tail was still 99 to 47 ps, no cycle had a fitted tail under 10 ps, and the
  window's mean less the fitted tail gave 19.7 ps, where the run settles at 48 ps from 2.6 us on (CI
  run of f9e44a1). Fix: the window is 2.3-2.8 us (15 calm cycles, 48.1 ps), and a window without 8
  calm cycles now averages its last 8 cycles as they are.

- **Test-mode count 1 to 2 above the dither.** The window's count of ring cycles holds the ring's
  phase change across it as well as the dither, and the loop had not pulled the test-mode swing back
  by the window's end (fb 1.8 ns early there, CI run of 2884390's saved run), and q was read a quarter
  period after each ref edge, before the front end passes that edge's sample on ref's fall. Fix: q is
  read three quarters of a period on, and the expected count adds the phase change in ring cycles
  (15 ones against 13 + 2.00 in the CI run of e28ceb5).

- **The static phase error was read on a tail still falling.** At tt the whole run averaged the last
  8 cycles of a window 2.3-2.8 us after the release while its tail fell from 92 ps (2.3 us) to 31 ps
  (2.9 us), and at ss_hot the run started in lock gave 88.5 ps from a plateau. Fix: spe_ps is given
  only where the mean of the last 10 reference cycles is within 5 ps of the mean of the 10 before
  them, and is withheld otherwise. The bench prints both means, their change, the tolerance and the
  verdict for every run that gives the figure, and the whole run at tt now ends 3.2 us after the
  release (24.49 and 24.29 ps, change -0.20 ps, bench loop at tt on the working tree of d8badbb).
- **The run started in lock at ss_hot followed a ring that kept speeding up.** A bank element that is
  switched out keeps its plate on the ring node through the cmim, and the switch's junction clamps the
  plate when the node swings low. The kick started r2 high, so the plates under r2 swung down to
  -0.25 V (+0.03 V under r1) and then charged through the junction for microseconds. With vctrl held,
  the ring sped up by the equivalent of 1.4 mV of vctrl (0.07 %) in 0.8 us at ss_hot, so the secant
  over 10-70 ns read it slow and the closed loop tracked the drift at -91 ps (scratch runs of the held
  deck at ss_hot, band 6, where six of the seven elements are open). Fix: the held start kicks the
  ring with every node low, which starts every plate at its running level. The held ring then stays
  within 0.08 mV of vctrl from 50 ns to 0.45 us and runs 0.3 % faster than from the old start, and the
  secant voltage moves from 0.7006 to 0.6948 V (the fitted settling run locks at 0.6937 V). The whole
  run keeps its kick, because its pull-in from vpre covers the plates. The tuning decks of bench
  blocks and bench osc still start with r2 high and were not measured for this (`signoff/pending`:
  tuning_plate_start).
- **The planted error left its charge on C1.** From the new start with the divider 150 ps late, the
  run in lock at ss_hot raised C1 by 0.27 mV and ended 40 cycles later at 13 ps, while the same start
  with the edges aligned ended at 38 ps, both still moving with R1 C1 (0.7 us). Fix: the run with the
  divider late gives only the count and sign check from its first 10 cycles and lasts 11. A run from
  the same start with the edges aligned gives spe_ps, the spur and power_ten_mw from its last 20 of 60
  cycles, and the two run side by side.
- **Not fixed: the ring still drifts slowly at ss_hot.** Over the last 32 cycles of the aligned run the
  phase error holds at 38.2 ps while C1 rises by 0.36 mV/us with 0.25 mV across R1. That is 22.7 nA of
  net pump current, about 23 ps at the deck's charge slope below, so the figure is above what a fully
  settled ring would give. At ff_cold C1 had settled (0.006 mV across R1).
- **Not fixed: static phase error above the PFD's skew and the pump's mismatch.** These explain about
  8 ps. The rest was traced with a scratch deck of the PFD and the pump at code 6 (vctrl held at the
  corner's lock voltage, iref 10 uA, six periods at each offset), driven by copies of the ref and fb
  edges of the corner's own loop run, and again with ref's edge on both inputs. The offset of zero net
  charge is the static phase error the deck predicts (scratch runs on the working tree of d8badbb).

  | Corner | Lock vctrl | ref / fb edge (20-80 %) | ref's edge on both | Loop's edges | Edges' share | Loop run |
  |---|---|---|---|---|---|---|
  | tt | 0.669 V | 121 / 69 ps | 4.2 ps | 23.1 ps | 18.9 ps | 24.3 ps (whole) |
  | ss_hot | 0.699 V | 121 / 90 ps | 20.8 ps | 28.4 ps | 7.5 ps | 38.2 ps (aligned) |
  | ff_cold | 0.667 V | 121 / 51 ps | 8.3 ps | 33.1 ps | 24.7 ps | 19.8 ps (aligned) |

  The divider drives fb with a faster edge than the bench's 200 ps ramp through 200 ohm gives ref, and
  the slower ref edge fires the PFD earlier against its mid-rail crossing than fb's edge does. This is
  the largest share at tt and ff_cold. v(ref) is the PFD's own input node, because the 200 ohm lies
  outside pll_core, so the bench reads ref where the PFD sees it. At ss_hot the pump's net charge at
  zero offset moves with vctrl, +20.3 ps at 0.699 V against -2.2 ps at 0.57 V with 200 ps edges
  through 200 ohm on both inputs, and the fitted settling run agrees at 18.0 ps (its fb edge 150 ps,
  ref's 120 ps). The discriminator's load is not a cause: with ten high, ten low or no discriminator on
  ref the deck's offset stayed within 0.2 ps (ss_hot). Leakage into vctrl with the pump idle is 1.0 nA
  at ss_hot (about 1.3 ps) and under 0.15 nA at tt and ff_cold. The deck reads 13 ps above the aligned
  run at ff_cold and 15 ps above the fitted settling run there, so only the edges' share is taken from
  it, and the fitted run plus that share (17.4 ps) is within 2.4 ps of the aligned run. A fix would
  pass ref through the same gates as fb before the PFD, or give the bench's ref the edge of the
  reference buffer the product will have.
- **The static phase error at ss_hot was withheld on the drawn pump and PFD.** The run started in
  lock ran 60 reference cycles, 2.6 of the loop's slow time constants at ss_hot, from a start about
  0.5 mV off its lock point, so its two windows still moved (-27.7 then -18.6 ps); its spur and power
  were printed from the same window as if settled. Fix: the run lasts five slow time constants of the
  corner's own R1, C1, C2, Icp and Kvco before its judged cycles (131 cycles at ss_hot, 102 at
  ff_cold), and spur and power are withheld with the static phase error.
- **A fitted settled figure read low.** Fitting a constant and the linear loop's modes to the tt whole
  run from its lock entry gave 12.5 ps against a flat 15.6 ps window, because near lock the loop
  settles faster than its linear model. Fix: the fit was dropped; the bench prints the model's tail
  estimate beside the figure instead.
- **KLU lost the lock operating point at ff_cold (CI run of d14577d).** The loop bench's operating
  point with the PFD idle and vctrl held stopped gmin and source stepping on a singular matrix at the
  pump's idle DN source drain (`xcp.xg4_nd`) under KLU, and ngspice fell back to a transient operating
  point, which the bench refuses; the sparse solver converges on the same deck. Fix: the bench's
  operating-point decks name `.options sparse` after the header (an operating point costs seconds);
  the transient runs keep KLU. Bench loop at ff_cold on the working tree of d14577d then gave every
  figure (static phase error 15.39 ps, windows 16.05 / 15.39 ps, 102 cycles, C1 -0.0015 mV/us).

## noise bench
- **A misleading `.noise` error.** ngspice stopped with "Too many iterations without convergence" when
  the input source had no AC value. Fix: the noise input source carries `ac 1`.
- **No contribution per device.** The noise plot held only `onoise_spectrum` unless the sweep ends with
  a points-per-summary value. Fix: the sweep ends with `1e9 1`, and the bench checks that the devices'
  contributions add up to the output noise within 1 %.
- **The wrong plot written.** After `noise` the current plot is the integrated one. Fix: `setplot` to
  the spectrum plot before writing.
- **Kick phase against a fitted period.** Phase shifts measured against a period fitted before the kicks
  read a 44 ps error, because the ring's bias was still settling (1.5 % over 40 cycles). Fix: each kicked
  run is compared edge by edge with a run whose kicks have zero amplitude and the same breakpoints.
- **Noise bench stopped at its time-out in CI.** Beside the other benches its own block measurement
  took 29 min (15 min for the whole bench alone), and signoff stopped it at 30 min. Fix: 90 min.
- **Front end over its 4 ps share once the trim ended on the right code.** With the trim at code 14
  (2.04 MHz) instead of a saturated code 15 (2.17 MHz) at ss_hot, N = 19, the front end and bias give
  4.011 ps (CI runs of 4db9763 and e28ceb5). The bias's share (1.47 ps) was mostly the filter
  resistor's thermal noise (1.06 ps) and the output mirror's channel noise (0.65 ps). Fix: the
  fixed-current filter went from 300 kohm and 5.4 pF to 600 kohm and 10.8 pF (about 20 kHz), which
  gives 3.82 ps with the bias at 0.84 ps (bench noise at ss_hot on the working tree of a9dc368).
- **A larger filter capacitor outlasted the bypass window.** With 10.8 pF behind the 1:1 copy into
  fn, fg was about 8 mV short when the bypass opened at ff, 125 C (0.44 us after en), so ivco was
  still 3 % low at 3 us and recovered with a 7 us time constant. The bias bench read 0.99 us only
  because it settles against its own 2.8-3 us value. Fix: the copy into fn is doubled and the output
  ratio halved (x3), so the capacitor charges within the shortest window and ivco is unchanged.
- **The plate ties put the front end over its share again (CI run of d14577d).** Holding each
  switched-out bank plate on its node (design review U11) slowed the ring: at ss 125 C band 6 ends at
  0.965 GHz at 1.0 V, so the band search takes band 7 and the loop locks at vctrl 0.575 V instead of
  0.693 V on less ring current, trimmed to code 10 (1.96 MHz) instead of 14. The front end and bias
  give 4.80 ps against 3.77 ps before (ring front end 4.66 ps, bias 1.18 ps; largest the sum diode
  Xpd, 2.39 ps, and the nbn mirror, 2.11 and 1.62 ps). Not fixed yet (`signoff/pending`).

## logic
- **The trim walked away from the nearer code.** On crossing the target it stepped one code further
  instead of back (it ended on code 3 instead of 5 in a scratch loop). Fix: the step back goes against
  the direction of the last step.
- **pre, lock and busy decoded from the state register.** This risked glitches and left lock and
  lock_fail high together for one cycle. Fix: decoded from the next state and registered.
- **An N write during a band search** let the old search's done end the new one. Fix: every start
  restarts the search, and the sequencer ignores a done that arrives in the cycle of its own start.
- **A local variable in an asynchronously reset always_ff** made yosys warn of a missing load value.
  Fix: a continuous assignment.
- **Interpolation and referral multipliers cost 1600 cells.** Fix: shift-and-add interpolation and the
  referral as f3_test + f3_test / 2n (about 1000 cells fewer).
- **A stream that failed inside a later reading passed both validity tests** (abs(H(f1)) was read
  while it was healthy, and a dead stream's level falls like the loop's). Fix: every grid point checks
  the stimulus level and a ratio between -30 and +4 dB, the ratio must keep falling after the
  crossing, and the trim reads its final code again and needs the same f3 within 1/8. Logic bench: 48
  cases of stuck, dead and random streams from 0.2 and 0.7 of every reading at N = 10 and 19 all end
  with `meas_bad` and the fallback code (run of logicbench on tests/cases/params_tt.txt, 2026-12-21).
- **The restart count never cleared**, so four brief losses of lock, each relocked, set `lock_fail`.
  Fix: the count clears once lock has held for 4096 reference cycles (82 us).
- **A fixed fallback code 6 gave 1.03 MHz at ss_hot, N = 19**, and the (N + 1/2)/N referral left the
  reading 9.3 % low there, so the trim ran to code 15. Fix: `band_tables` gives a fallback code and the
  test-mode gain ratio for each band and N, and the walk starts from the fallback code.
- **The first table still tripped the abs(H(f1)) test at ss_hot, N = 19.** The walk started at code 6,
  whose loop has abs(H(f1)) = +0.48 dB in H(s), and after the entry ramp the reading came out at
  +0.54 dB (limit 0.5). Fix: the walk starts from the fallback code (+0.24 dB there).
- **The first fallback table held only the drawn ring's corners.** With the schematic ring at tt
  (5 % faster, so band 0 at N = 10 like ff_cold) code 3 gave 1.28 MHz. Fix: the table also takes that
  parameter set, and the code nearest 2 MHz over every set that takes a band at an N (1.52 MHz there).
- **Test-mode entry left fb 9.2 ns late at ss_hot, N = 11**, 0.83 ns from ref's fall where the word
  changes (make blocks at ss_hot, 2026-12-21): the step of the mean word from N to N + 1/2 at code 6.
  Fix: the stimulus ramps its mean over its first 1024 cycles before the tones start (least distance
  then 4.7 ns there).
- **The test ended as a step, and `busy` fell with the clock still 5 % off.** The exit had no twin
  of the entry ramp, and nothing told the SoC when `clk_out` had settled. Fix: an exit ramp of the
  stimulus' mean and the `ready` output 128 cycles after lock or after the ramp. On c8ef3e7's logic
  the model read 3.86 ns and 41,500 ppm after `busy` fell at N = 10 (logic bench, case
  trim_n10_ready, with lock and not busy standing for ready).
- **A lost reference left `lock` high.** Every flop stops with the reference. Fix: the reference
  check on `fb`, whose result clears `lock` and `ready` asynchronously.
- **The reference check's 1-bit toggle aliased.** Sampled by `fb` at about the reference's own rate,
  a toggle of the reference read unchanged for nine `fb` rises in a row where fb crossed the reference
  edge at the end of the entry ramp, and the model saw a false `ref_lost` 20 us into the self-test
  (tt, N = 10). Fix: a 3-bit Gray count of the reference, which reads unchanged only if `fb` runs
  below fref / 8.
- **FAIL was left only by reset or another N.** The sequencer acted on a changed N alone. Fix: any
  write of CTRL in FAIL restarts.
- **A new N kept the old code and the old reading.** Fix: the trim follows the fallback code of the
  present band and N while `pre` is high and clears F3, F3_TEST, H1 and the flags with it.
- **Two lost pulses 500 us apart dropped lock.** Fix: one count of drift is forgiven after 164 us
  without another.
- **The first slip case could not fail.** It lost the divider pulse at every load, and the loop made
  the cycle up within 0.24 us (the PFD paired each reference edge with the next divider edge until the
  ring had gained a cycle), so the count never drifted and the old logic passed it as well. Fix: the
  case loses the pulse at the logic's input alone, as a runt pulse would, and the divider-side loss is
  kept as a case of its own that must hold lock.
- **Not fixed: a fallback indexed by band and N misses off the corners.** The drawn tt ring scaled by
  0.6 to 1.4 with the tt pump takes bands that the corners reach with other pumps, and 10 of 51 such
  cases give 1.28 to 2.90 MHz (logic bench, `tests/known_misses`). Every case takes a band within two
  counts of the nearest, and the review's two ties hold the rows.

## model
- **Verilator flops start at 0,** so an asynchronous reset of a flop already at 0 never fired and p
  stayed 0. Fix: the driver clocks twice with rst_n high before asserting reset.
- **Register writes lost after reset.** Writes in the first edges after the release were dropped while
  the reset synchroniser still held `regs`. Fix: writes wait three rising edges.
- **Small lone tones read low.** A single small tone through the first-order sigma-delta, cic2 and bpf
  reads nonlinearly (3 MHz at amplitude 0.075 read about a third of linear) because the modulator's idle
  pattern is not dithered. The product always sends the 100 kHz tone with it, which dithers the
  modulator, so the chain test uses the two-tone form.
- **Not fixed: the bandpass peak sits above its nominal centre.** With the damping the centre is 25 kHz
  above 2 asin(k/2) at 4 MHz, more than the bandwidth. The ratio of the two streams cancels it, but the
  tone is read off the peak.
- **Not fixed: the trim's reach.** A corner whose code-6 f3 lies outside about 1 to 4 MHz gives
  `meas_bad` on the first reading (above the 4 MHz grid, or abs(H(f1)) more than 0.5 dB from 1), and the
  trim never walks. The pump's code law keeps code 6 near 2 MHz at every corner to stay inside it.
- **Larger reading error at N = 10.** In test mode vctrl rises to about 0.71 V, where band 0's gain is
  lower, and the (N + 1/2)/N referral does not include that change (4.3 % at tt against 2.6 % at N = 19).
  Fixed by the gain ratio of `band_tables` (see logic).

## tests
- **CI failed with both sign-offs in order.** In the CI run of dd4bc3b `signoff run
  signoff/javspecpll.toml` ended `SIGNOFF OPEN` and `signoff/ring.toml` ended `SIGNOFF PASS ring: 6
  passed; ...`, but tests/run.sh took the ring's line for a failure: its pattern wanted the bare
  words `SIGNOFF PASS`, while signoff prints the name and a summary after them. The CI run of 248c252
  printed the same ring line before its FAIL (its javspecpll verdict is not in the part of its output
  on record), and the CI run of cac4742 failed on its own causes as well. Fix: the pattern takes `SIGNOFF
  PASS` and `SIGNOFF OPEN` with or without the summary (checked on that run's two logs, and a
  `SIGNOFF FAIL` line and `SIGNOFF PASSED` are still refused).
- **CI took 58 min with cores idle.** With four sign-off jobs, two pool slots and the ring on two
  cores, the command benches' pool slots sat idle for the last 15 min while the block decks queued
  for the four jobs (CI run of f9e44a1: 3502 s wall, 297 min of CPU). Fix: the ring on one core (its
  DRC took 68 s there), two pool slots, five sign-off jobs, and the project's rows ordered with the
  slowest bench first (CI run of 2884390: 2999 s wall, 289 min of CPU).
- **CI failed on the drawn pump and PFD (CI run of 68902c2, 53 min).** Three items: (1) the fault run
  of c1_half_plates lost bench blocks at tt, because an operating point of the extracted pump took
  gmin stepping and ngspice's note on stderr landed on the line of `idn_10`, so the value was not
  read (the unfaulted run had the same notes and happened to keep its lines whole). Fix: benches
  blocks, loop and temperature-swing write ngspice's stderr to a file of their own and check both for
  errors. (2) signoff took `powerup_dev_mv` (0.003 mV against 1 mV) for a figure in other units. Fix:
  bench bias lists its two power-up figures as printed. (3) `static_phase_error` at ss_hot had no
  value: the aligned run in lock drifted 9.1 ps between its windows and the bench withheld it
  (`signoff/pending`: javspecpll:spec:static_phase_error).
- **A venv check that passed without venv.** `python3 -m venv --help` succeeds on Debian's python3
  without python3-venv. Fix: make and `.ci/run` import `venv` and `ensurepip`.
- **CI took 48.8 min, and the drawn blocks' sign-offs ran in series on one core for 46 min**
  (ring 2.6, mmd 5.7, sdfd 13.4, pfd 0.7, cp 23.5 min), as long as the whole main sign-off; the ten
  PFD mismatch samples ran the whole PFD bench for one skew each (14 min of CPU), the pump's ten
  ran the whole pump bench, and the fault ivco_bypass_on reran the bias bench's 3 us transients for
  an AC figure. Fix: the drawn blocks in two chains beside the main sign-off, short decks that
  measure only the sampled figure (`benches/pfd_skew.sp`, `benches/cp_match.sp`) or the faulted one
  (`benches/bias_filter.sp`), the front end's sign-off on its phase sweep alone
  (`benches/sdfd_blind.sp`), the flow's second core taken from the pool, and KLU as ngspice's solver
  (1.2 to 1.9 times faster on the loop, divider and front-end decks with the same printed figures).
- **CI took 63.5 min and 366 min of CPU (CI run of 38d67ca).** The runs of bench loop lengthened to
  five slow time constants hold three of the five sign-off jobs for 32-37 min on one run each, so the
  decks of the other benches queued behind osc, noise, blocks, the flow and mmd on the two jobs left
  and ended the spec at 53.8 min, while the pool's cores sat idle once the drawn chains had ended.
  Not fixed yet (`signoff/pending`: ci_time).
- **Benches flow and logic printed no processor time.** `times | tail` runs `times` in the pipeline's
  subshell, which has waited for no program, so both printed `cpu_s = 0` in the CI run of 38d67ca.
  Fix: `times` writes to a file from the bench's own shell (`make logic` then printed 89 s).

## flow
- **Yosys' own reader stopped on the logic.** It does not take a loop variable declared inside a
  function (`band_search.sv`). Fix: `SYNTH_HDL_FRONTEND = slang`.
- **Detailed routing took 16.5 min and the flow 28 min.** Speed mapping gave 12,705 cells with 1,391
  single buffers that 50 MHz does not need, and the Metal2 spacing faults cleared only on the fourth
  pass. Fix: `ABC_AREA = 1` (11,691 cells), 45 % utilisation and a placement density of 0.55, which
  brought the whole flow to about 19 min on two cores. Denser placement routed more slowly.
- **The kit's KLayout deck reports 13 density and coverage rules** on a block without fill of its
  own. They are judged on the chip after its fill, and the flow's fill has no Activ layer to clear
  them, so bench flow prints them apart (`klayout_density_violations`) and counts every other rule.
- **Two power figures of 5.0 and 11.7 mW** came from nearly equal netlists with switching activity set
  on the inputs alone. Fix: a global activity of 0.1 a reference cycle as well, which gives 5.3 to
  5.4 mW on both.
- **Run as installed, the flow would write into the ORFS folder.** Fix: `flow/run.sh` runs the stock
  Makefile from a work folder under `build/` with `WORK_HOME` there.
- **Not fixed: the logic's power.** 5.33 mW at 50 MHz against its 1.5 mW share, 4.7 mW of it in the
  clock tree and the clock pins of 810 flops, which run in every mode (`signoff/pending`: logic_power).
