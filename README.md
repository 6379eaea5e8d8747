# javspecpll

javspecpll is a wide-range transmit clock PLL for a multi-rate serial-link PHY on IHP SG13G2 1.2 V
CMOS. It is an integer-N charge-pump PLL with a banded three-stage ring, giving 0.5 to 0.95 GHz
(N = 10 to 19) from a 50 MHz reference. An on-chip sigma-delta spectral self-test measures the
closed-loop bandwidth and trims the pump current to 2 MHz (Münker and Weigel, "Spectral PLL Built-In
Self-Test for Integrated RF-Transceivers", 2008, sections on the two-tone stimulus, the frequency
discriminator and the analyser chain).

```
 ref 50 MHz ──┬──────────►┌─────┐ up/upb  ┌────────────┐ vctrl ┌──────────────────────────┐ ck  ┌──────┐
              │       fb ┌►│ pfd │ dn/dnb  │ cp         ├──┬───►│ ring: V-to-I + ivco,     ├──┬─►│ obuf ├─► clk_out
              │          │ │ rst │────────►│ (code + 2) │  │    │ 3 starved stages,        │  │  └──────┘
              │          │ └──▲──┘         │ x 2.1 uA   │  │    │ 8-band cmim bank (b2:0)  │  │
              │          │    │ pre        └─────▲──────┘  │    └──────────▲───────────────┘  │
              │          │    │              iref│  ┌──────┴──────┐ ivco   │                  │
              │          │    │          ┌───────┴──┤ bias        ├────────┘                  │
              │          │    │          │     vpre │             │                           │
              │          │    │          │  ┌───────┴─────┐       │                           │
              │          │    └──────────┼──┤ lf: R1 C1 C2 │◄─ pre                            │
              │          │               │  │ preset sw    │                                  │
              │          │               │  └──────────────┘                                  │
              │          └───────────────┴─── mmd: TSPC 2/3 chain, N = p[4:0] at fb's rise ◄──┤
              │                                                                              │
              ├──────────────────────────────────► sdfd: /2 toggle, sense-amplifier  ◄───────┘
              │                                    retiming, synchroniser (ten) ─► q
              ▼
   pll_logic (50 MHz): sequencer, band search, lock detector, registers, stimulus,
   self-test chain (decoder, CIC, bandpass, envelope), bandwidth trim ─► p, b, c, pre, en, ten
```

The analog blocks are hand-written SPICE on sg13_lv devices, rppd and cap_cmim. The ring is drawn
(`layout/ring.py`) and every bench simulates its extraction. The other blocks are schematics with
estimated wire loads. The logic is SystemVerilog (`rtl/`). The loop model (`model/`)
is an event-driven C++ simulation around the Verilated logic, with parameters measured by bench
`blocks` from the block netlists at the same corner (`doc/model.md`).

## Results

Every figure in this section comes from one whole CI run, `bash .ci/run` on a clean clone of commit
e28ceb5 (2026-12-22, 8 cores, empty HOME, 43 min), unless a row names another run. In that run
`signoff run signoff/javspecpll.toml` ended `SIGNOFF OPEN` (every failure on `signoff/pending`) and
`signoff run signoff/ring.toml` ended `SIGNOFF PASS`, and the tests passed, 5 of 5. Each figure says
where it comes from: the extracted ring with schematics of the other blocks (transistor benches), the
model (bench `blocks`, C++ model with block parameters measured in the same bench at that corner), a
fitted run (bench `loop`'s settling run at ss_hot and ff_cold, where the oscillator and divider are
behavioural, fitted to that run's tuning decks) or an estimate (bench `noise`).

### Rows of the specification

| Row (limit) | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|
| osc_fmin, GHz (<= 0.5), at -40 / 125 C | 0.306 / 0.298 | 0.241 / 0.233 | 0.391 / 0.366 | extracted ring, bench osc | met |
| osc_fmax, GHz (>= 1.0), at -40 / 125 C | 1.789 / 1.682 | 1.292 / 1.212 | 2.442 / 2.271 | extracted ring, bench osc | met |
| band_overlap, % (>= 5), at -40 / 125 C | 37.9 / 22.1 | 28.8 / 19.3 | 40.0 / 19.5 | extracted ring, bench osc | met |
| static_phase_error, ps (<= 100) | 47.2 | 78 | 15 | tt whole run; ss_hot, ff_cold run started in lock (last 20 cycles) | met |
| lock_start_error, ns (>= 1) | 1.494 | 1.497 | 1.493 | tt whole run; ss_hot, ff_cold fitted run | met |
| lock_tt (= 1) | 1 (under 150 ps from 1.93 us after the release) | | | whole run | met |
| lock_every_corner (= 1) | 1 | 1 | 1 | tt whole run; fitted run (2.19 / 1.43 us) and the run started in lock | met |
| ref_spur, dBc (<= -33) | -68.6 | -56.8 | -58.5 | tt whole run; ss_hot, ff_cold run started in lock | met |
| power, mW (<= 14) | 3.02 (ten high) | | | whole run | met |
| model_agreement, % (<= 20) | 4.34 | 4.05 | 3.18 | model against the tt whole run, or the fitted run, on the same release from vpre | met |
| jitter, ps rms (<= 15; stretch 10) | | 5.93 | | estimate, bench noise | met (stretch met) |
| bw_n10 / bw_n19, MHz (1.5-2.5) | 2.060 / 1.907 | 2.014 / 2.036 | 1.923 / 1.955 | model | met |
| peaking_n10 / peaking_n19, dB (<= 2) | 1.200 / 1.265 | 1.058 / 1.050 | 1.470 / 1.452 | model | met |
| selftest_n10 / selftest_n19, % (<= 15) | 1.52 / 0.50 | 2.80 / 2.74 | | model with the Verilated logic | met |
| selftest stretch, % (<= 8) | 1.52 / 0.50 | 2.80 / 2.74 | | as above | met (stretch) |
| lock_time, us (<= 20) | 14.91 | 13.47 | 14.91 | model with the Verilated logic | met |
| logic_bench, failures (0) | 0 | | | bench logic | met |
| logic_reset, unknown outputs (0) | 0 | | | bench logic (Icarus) | met |
| flow rows | | | | | not built (pending) |

The loop runs of that CI run, by corner:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vpre (V) | 4, 0.577 | 6, 0.559 | 2, 0.607 |
| release: ring frequency error, divider late (ns) | -8.09 %, 1.494 | -8.08 %, 1.497 | -6.49 %, 1.493 |
| largest phase error (ns) | 9.42 | 12.65 (fitted) | 6.05 (fitted) |
| under 150 ps from (us after the release) | 1.93 | 2.19 (fitted) | 1.43 (fitted) |
| static phase error (ps) | 47.2 (whole run) | 78 (in lock), 20.0 (fitted) | 15 (in lock), 10.1 (fitted) |
| spur (dBc) | -68.6 | -56.8 | -58.5 |
| power (mW, ten high) | 3.02 | 2.38 (in lock) | 3.92 (in lock) |
| model: share of the largest / of the start error (%) | 4.34 / 27.3 | 4.05 / 34.2 | 3.18 / 12.9 |
| run started in lock: ck edges in 10 cycles, right signs | test mode: 15 ones against 13 + 2.00 ring cycles of phase | 190, 10 of 10 | 190, 6 of 6 |
| wall time: whole or fitted run, run in lock, bench (min) | 26, 8.0, 28 | 4.6, 5.8, 13 | 4.8, 7.8, 20 |

At ss_hot the run started in lock begins about 1.9 mV above the voltage where the closed loop settles,
so its last 20 cycles still carry the start's transient (78 ps, where the fitted run gives 20 ps);
the cause is not found (`doc/failures.md`, `signoff/pending`: locked_start_voltage). The static
phase error at tt (47 ps with the discriminator running) was 9.8 ps in the earlier run from the tuned
voltage with `ten` low; that difference is not traced either.

Bench `loop` at tt runs the whole IP on transistors (`pll_core` with the extracted ring) from its own
preset: the analog blocks start at their preset operating point (bias, pump, filter, PFD and ring
solved with `pre` high and given to the deck as initial conditions, the ring kicked), the filter holds
vctrl at the bias block's vpre, the pump is at code 6, `ten` is high throughout, and the band is the
one nearest N x fref at vpre, as the search counts it, from a deck of the run's own. A short run of
the same deck finds the divider's phase, and the PFD is released 150 ns after the start with the
divider 1.5 ns behind the reference. The ring then starts about 8 % slow, so the release is a
frequency step and a phase step together. The run is judged 2.3 to 2.8 us after the release: locked
means every reference cycle's phase error in that window under 150 ps and vctrl's mean over its first
and last fifths within 10 mV. The static phase error is the mean over the window's cycles where the
fitted tail has fallen under 10 ps (with fewer than 8 such cycles, over the window's last 8), and the
power is measured in the window with the discriminator
running, so it bounds the self-test-idle power from above. Beside it a second transistor run starts in
lock and dithers p in test mode for 20 reference cycles with the logic's own stimulus (`pllmodel
stim`, after its 1024-cycle entry ramp), launched on ref's fall. The discriminator's count of ones,
read after each ref fall where the front end passes its sample, is held against the dither's plus the
ring's phase change across the window in ring cycles, which the loop has not pulled back by then. The
model's release from vpre with the same band, code and start error is compared cycle by cycle with
the whole run; the model is given the band's curve measured at the run's own 40 ps largest step.

At ss_hot and ff_cold a whole run would take over 30 min, so the specification's two runs serve
there. The settling run has the PFD, pump, filter and bias on transistors and the oscillator and
divider fitted to the run's own tuning decks, and is released from vpre exactly as the whole run and
judged 3 to 4 us after the release. The run started in lock has every block on transistors with the
extracted ring and `ten` high and lasts 40 reference cycles. It starts from the state of every node of
the loop's own deck with the filter's preset holding vctrl at the voltage where the ring there runs at
N x fref (a secant through two such runs), taken just after fb falls, so the PFD is armed and the
divider's next period is whole. Its first 10 cycles must hold 190 ck edges, one divider edge a cycle
and a filter charge of the phase error's sign in every cycle whose error passes 50 ps. The static
phase error, the spur and the power come from its last 20 cycles. The spur row takes the larger of
the period-sequence and vctrl-ripple estimates. The model is compared with the settling run.

The model's agreement (row model_agreement) is the largest difference of the per-cycle phase error as
a share of the transistor run's largest phase error, because the step from vpre is a frequency step
and a phase step together; `model_err_start_pct` gives the same difference as a share of the 1.5 ns
start error alone (13 to 34 %). The model's pump delivers Icp x width in every pulse, while the
transistor pump delivers less in the long pulses of a pull-in (row cp_q10), so the model corrects
a few percent faster (`signoff/pending`: model_long_pulse).

### Self-test and trim by corner and N (bench blocks, model)

Bench `blocks` runs the model's cold start, lock, self-test and trim at every N from 10 to 19 at each
corner. `doc/results/selftest.md` holds the whole table (written by `benches/selftest_table.py` from
the CI run of e28ceb5); at N = 10 and 19:

| Corner, N | Band | Fallback code, f3 (MHz) | Trimmed code | f3 after trim (MHz) | Peaking (dB) | Self-test reading (MHz) | Error (%) | Word to fb rise (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 | 1 | 5, 2.06 | 5 | 2.06 | 1.20 | 2.091 | 1.52 | 5.24 |
| tt, 19 | 4 | 6, 1.53 | 8 | 1.91 | 1.26 | 1.916 | 0.50 | 7.15 |
| ss_hot, 10 | 3 | 6, 1.78 | 7 | 2.01 | 1.06 | 1.958 | 2.80 | 4.99 |
| ss_hot, 19 | 6 | 10, 1.52 | 14 | 2.04 | 1.05 | 1.980 | 2.74 | 7.02 |
| ff_cold, 10 | 0 | 4, 2.30 | 3 | 1.92 | 1.47 | 2.046 | 6.42 | 4.91 |
| ff_cold, 19 | 2 | 6, 1.95 | 6 | 1.95 | 1.45 | 1.993 | 1.95 | 7.42 |

Over every N the self-test error is at most 1.52 / 2.99 / 6.42 % at tt / ss_hot / ff_cold, the
trimmed code keeps 5 / 1 / 3 codes from either end, the fallback gives 1.53-2.06 / 1.52-1.80 /
1.81-2.45 MHz and every test-mode word change stays at least 5.24 / 4.95 / 4.91 ns from fb's rise. The
error is taken against the model's continuous-time H(s), which the bandwidth rows use too. The tables
of `rtl/band_tables.sv` were made from these corners' own parameters (and the crossings'), so the
rows check them at the points they were made from (`doc/model.md`). A self-test and trim takes 12.8
to 29.9 ms.

### Project rows (bench, every corner)

| Row (limit) | tt | ss_hot | ff_cold | State |
|---|---|---|---|---|
| pfd_reset, ps (150-250) | 197.5 | 218.1 | 178.3 | met |
| pfd_deadzone, ps (<= 10, offset removed) | 5 | 5 | 5 | met |
| pfd_skew, ps (<= 20) | 4.0 | 5.6 | 2.7 | met |
| pfd_skew_mc, ps (within 20, 10 samples at tt) | -7.4 to 11.8 | | | met |
| cp_match, % (<= 5) | 1.56 | 2.09 | 1.33 | met |
| cp_match_mc, % (<= 5, 10 samples at tt) | 6.05 worst; sample 4 stopped | | | missed (pending) |
| cp_q10, % (<= 5) | 5.94 | 3.99 | 6.43 | missed at tt and ff_cold (pending) |
| cp_power, uW (<= 600) | 222 | 198 | 267 | met |
| bias_icp, uA (8-12, at -40 / 125 C) | 9.87 / 9.87 | 9.27 / 9.00 | 10.72 / 11.06 | met |
| bias_settle, us (<= 1) | 0.12 | 0.15 | 0.09 | met |
| bias_ivco_settle, us (<= 1, at -40 / 125 C) | 0.23 / 0.36 | 0.42 / 0.42 | 0.19 / 0.31 | met |
| bias_ivco_filter, dB (>= 12) | 22.4 | 24.0 | 20.8 | met |
| mmd_div10 / 19 / 20 | 10.000 / 19.000 / 20.000 | the same | the same | met |
| mmd R1 checks, 15/16 alternation, latency (2) | 1, 1, 0, 2 | 1, 1, 0, 2 | 1, 1, 0, 2 | met |
| mmd_capture_split, periods (0) | 0 | 0 | 0 | met |
| sdfd_density (0.45-0.55), sdfd_blind (0) | 0.500, 0 | 0.500, 0 | 0.500, 0 | met |
| sdfd_power, uW (<= 800) | 18.6 | 16.5 | 21.1 | met |
| lf_preset, ns (<= 500) | 269 | 377 | 185 | met |
| noise_front_end, ps (<= 4) | | 4.01 | | missed (pending) |
| loop_testmode, ones against the dither's and the phase change (within 2) | 0.004 (15 against 13 + 2.00) | | | met |
| selftest_every_n, % (<= 15, tt and ss_hot) | 1.52 | 2.99 | | met |
| trim_margin, codes (>= 1) | 5 | 1 | 3 | met |
| selftest_flags (0) | 0 | 0 | 0 | met |
| fallback_bw_low / high, MHz (>= 1.5 / <= 2.5) | 1.53 / 2.06 | 1.52 / 1.80 | 1.81 / 2.45 | met |
| word_capture, ns (>= 1) | 5.24 | 4.95 | 4.91 | met |

Sampled mismatch at tt (10 fixed-seed samples): the pump's worst UP/DN mismatch is 6.05 % (sample
8), and sample 4 stopped with "timestep too small" on the pump's supply after printing 3.69 %, as in
the CI run of cac4742. The
PFD's worst path skew is 11.8 ps. At the 197 ps reset overlap of tt the pump's worst sample implies
about 12 ps of static phase error, and the skew adds at most 11.8 ps, inside the 20 ps budgets. The mismatch comes mostly from the servo amplifier's offset across its 25 kohm replica
resistor, not from the fixed leg (`doc/failures.md`).

The crossings of the ranges (ss at -40 C and 1.14 V, ff at 125 C and 1.14 V, ss with bcs passives,
ff with wcs passives, sf, fs) were run once outside CI (`doc/results/crossings.md`) on the schematic
ring before its noise repair and drawing. Every bench met its rows there except the pump's 10 ns
pulse charge at four crossings (5.2-7.0 %, listed in `signoff/pending`). The PFD missed its reset
overlap at ss, -40 C (260 ps) until 0bb34be; its bench at the six crossings after that gives
178-216 ps. Benches osc and bias ran again at the six crossings on the drawn ring and the repaired
bias (a clean clone of d43e056) and meet every row there: fmin 0.241-0.368 GHz, fmax 1.274-2.290 GHz,
overlap at least 14.6 %, icp 8.48-11.70 uA. The other benches were not run again at the crossings.

### Drawn ring (`signoff/ring.toml`, bench osc on `benches/osc_fmax.sp`)

`layout/ring.py` is a KLayout script run in batch that draws the ring from IHP's PCells, reading the
device sizes from `blocks/ring.spice`. The devices sit in an NMOS row and two PMOS rows, each stage
with its bank right below it (the fixed cmim and seven elements on a shared Metal5 plate, each switch
above its capacitor). Every net has its own Metal4 track in one channel between the rows, reached by
Metal3 stubs, and each ring node has a short local track and a short input track joined on
TopMetal2, so the three nodes see the same wiring. The placement and the tracks are written for this
cell. The GDS is built into `build/` by `make layout` and never committed.

| Figure (CI run of 2884390, `signoff run signoff/ring.toml` on one core) | Value |
|---|---|
| DRC, the kit's KLayout deck | 0 violations (68 s) |
| LVS, netgen | match |
| Area | 12358 um2 (351.5 x 35.2 um) |
| ring_fmax_extracted, GHz (>= 1.0, worst) | 1.212 (ss_hot, 125 C) |
| Faults | bank_via_missing caught by LVS |
| Verdict | SIGNOFF PASS |

The ring's own row is judged on a one-point deck (band 7, which switches no bank element in, at
0.9 V), which reads the same fmax as the full osc deck within 0.005 %.

The extraction is capacitance only. Magic writes each finger of a multi-finger device as its own
instance, which simulated 4.5 times slower than the schematic, so `layout/merge_fingers.py` merges
fingers with the same terminals, w and l into one instance with m and the mean diffusion geometry
(414 MOS instances into 87; on the first drawing the merged and the flat netlist gave the same
fmin and fmax to five digits at ss_hot). Both configurations simulate the merged netlist. Wiring adds 51 to 53 fF to each
ring node (the extraction of the first drawing, before the bank was re-centred), so the bank no longer
dominates the fast bands as review R8 assumed. The first drawing ran the top band at 0.69 of the
schematic at ss_hot (1.026 GHz at 125 C against the row's 1.0), so the fixed cmim of each node was
cut from 25 to about 7 fF. The ratio of extracted to schematic frequency with the re-centred bank
(the ring unchanged since cac4742, whose CI run gave the extracted figures; the CI run of 2884390
printed the same osc rows within 0.05 %; schematic without wire loads):

| Band | tt, 0.3 / 0.9 V | ss_hot, 0.3 / 0.9 V | ff_cold, 0.3 / 0.9 V |
|---|---|---|---|
| b0 | 0.880 / 0.865 | 0.878 / 0.867 | 0.881 / 0.859 |
| b1 | 0.855 / 0.843 | 0.856 / 0.847 | 0.852 / 0.835 |
| b2 | 0.824 / 0.819 | 0.830 / 0.824 | 0.815 / 0.809 |
| b3 | 0.788 / 0.791 | 0.799 / 0.798 | 0.765 / 0.781 |
| b4 | 0.745 / 0.760 | 0.761 / 0.767 | 0.710 / 0.749 |
| b5 | 0.702 / 0.725 | 0.718 / 0.732 | 0.681 / 0.717 |
| b6 | 0.664 / 0.687 | 0.672 / 0.691 | 0.669 / 0.685 |
| b7 | 0.633 / 0.652 | 0.628 / 0.650 | 0.656 / 0.658 |

The table is at 125 C; at -40 C every ratio lies within 0.03 of it. Extracted figures are from the
CI run's bench osc, schematic figures from `signoff sim signoff/javspecpll.toml osc --corner C
--schematic` on the same ring.

### Jitter estimate (bench noise, ss_hot)

Bench `noise` estimates the integrated jitter at 0.95 GHz (N = 19) from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis. Charge kicks spread over one cycle give
each ring node's impulse sensitivity, `.noise` at twelve bias points over the cycle gives the
inverters' noise, and `.noise` at ivco and nbn gives the current front end and the bias block, referred
through the ring's measured gain to each net. The pump, R1 and the reference path (its node noise at
the PFD inputs through the edge slope) are shaped by the model's closed-loop H(f) at the trimmed code,
and the ring's sources by 1 - H(f). The figures below are from the CI run of e28ceb5. The loop sits in
band 6 at vctrl 0.693 V with the trimmed code 14 (f3 2.04 MHz).

| Source | Jitter, ps rms |
|---|---|
| Ring inverters | 3.88 |
| Ring current front end (V-to-I, sum diode, mirrors, headers, footers) | 3.73 |
| Bias block through ivco | 1.47 |
| Front end and bias together (row noise_front_end) | 4.01 |
| Pump | 1.43 |
| R1 | 1.38 |
| Reference path | 0.16 |
| Total (row jitter) | 5.93 |

The impulse sensitivity is alike on the three nodes (Gamma_rms 1.411 to 1.432, Gamma_dc -0.247), and
the ring's gain from ivco is 0.83 MHz/uA.

The front end and the bias miss the architecture's 4 ps share by 0.3 %. They met it at 3.88 ps while
the trim ran to code 15 (2.17 MHz) at N = 19 on a reading 9 % low; the trim now ends on code 14
(2.04 MHz), the code nearest 2 MHz, and the lower bandwidth passes a little more of the ring's noise
(`signoff/pending`: noise_front_end). The headers and
footers sit in triode, and their own thermal noise is the floor of this topology (`doc/failures.md`).
Before the repair the same bench gave 15.6 ps at ss_hot on the schematic ring, of which the front end
13.5 ps and the bias through ivco 6.5 ps.

![phase noise by source](doc/phase_noise.png)
![ring layout](doc/layout.png)

The tuning curves (bench osc, extracted ring) and the lock transient (bench loop at tt, the whole
run from the preset at vpre against the model's release) are drawn by `benches/plots.py` from the CI
run of 2884390; the phase noise by `benches/noise.py --copy-plot` from bench noise alone on b565e31,
whose figures that CI run repeated; the layout by `layout/ring.py`.

![tuning curves](doc/tuning.png)
![lock transient](doc/lock.png)

## Registers and pins

The pins of `pll_core` and `pll_logic`, the connection that joins them, the registers, the modes and
the status bits are in the datasheet (`doc/datasheet.md`). Reset leaves N = 19, the preset code 6 and
`cal_auto` set, so the PLL locks and trims itself after reset.

## Commands

On a fresh machine two commands do all the set-up. The main job, the whole transistor loop at the
typical corner with its block parameters and the model beside it, takes about 40 min:

    make loop

The tests (the behavioural loop, the model's build and C++ tests, the ring's layout, then both
sign-offs and the list of what is not met) take about 50 min on 8 cores:

    make test

Both first check that make, ngspice, g++, verilator, iverilog, yosys, klayout, magic, netgen,
signoff and python3 (able to make a venv) are on PATH and that `$PDK_ROOT/ihp-sg13g2` exists. They
stop before any build or simulation with the names of what is missing. They then make a Python venv
in `build/venv` from `requirements.txt`, again only when that file is newer, and put it first on PATH
for every command they run. Every other target that runs a bench goes through the same check, and
`make setup` runs the check and the venv alone. The benches simulate the ring's extraction, so
`make bench` and the targets built on it draw the layout first.

A bare `make` prints the quick commands and runs nothing. The times below were measured on 8 cores,
after `make model` except for the model's own rows; the first target that needs the venv takes about
20 s longer. Run by hand, a bench runs as many simulations at once as the machine has cores. `make
loop` and `make test` are the bench loop at tt (28 min) and the whole CI run (43 min) of e28ceb5, and
bench noise is its time in that CI run.

| Command | What it runs | Time |
|---|---|---|
| `make behavioural` | the first closed loop, on behavioural blocks; needs ngspice alone (no kit, venv or other tool) | 10 s |
| `make model` | the model and the logic's bench, built with Verilator | 20 s |
| `make model-test` | the model's C++ tests | 35 s (15 s after `make model`) |
| `make layout` | the ring's GDS and its merged extraction, in `build/` | 6 s |
| `make logic` | the logic's self-checking bench around the model and its reset test | 2.5 min |
| `make bench BENCH=osc CORNER=tt` | one bench at one corner, in `build/run/osc-tt` | 2 min |
| `make blocks CORNER=tt` | block parameters and the model's bandwidth, self-test and lock figures at every N | 2 min |
| `make flow` | the logic through the stock OpenROAD flow on two cores, judged at slow and fast in `build/run/flow` | 19 min |
| `make sweep-n` | bench `blocks` at every corner afresh, then the model at N = 10 to 19, into `doc/results/sweep_n.csv` | 14 min on 3 cores |
| `make sweep-n-transistor` | bench loop at N = 10, 14 and 19 at tt, into `doc/results/sweep_n_transistor.csv` | 48 min on 3 cores |
| `make temperature-swing` | the drawn ring and its bias over -40 to 125 C at a fixed band, into `doc/results/temperature_swing.csv` | 28 min on one core (131d8ee) |
| `make plots` | tuning, lock and self-test plots from the last `make test` | not timed |
| `make bench BENCH=noise CORNER=ss_hot` | the jitter estimate with each source's share and a phase-noise plot in the run folder | 13 min in CI |
| `python3 benches/noise.py --copy-plot RUN` | copies a noise run's plot to `doc/phase_noise.png` | not timed |
| `signoff run signoff/ring.toml` | the drawn ring's DRC, LVS, extraction and its row | not timed |
| `signoff sim benches/crossings.toml BENCH --corner sf` | a block bench at a crossing of the ranges (outside CI) | not timed |

`.ci/run` installs any Debian package that is missing, by name, and runs `make test`, which draws
the ring and runs both configurations (`signoff/javspecpll.toml`, and `signoff/ring.toml` on one
core beside it). It ends with CI's wall time and CPU time (user and system, children included), also
when a test fails. Magic has no Debian package and Debian's netgen is another program, so both must
come with the machine image. Sign-off is `signoff`, a tool the project needs on the machine
(`signoff help`), and only a last line `SIGNOFF PASS` is signed off. Until every row is built and
met, `make test` ends on `SIGNOFF OPEN` and prints `signoff/pending`, the one list of what is not
met.

Tools used: ngspice-45, the IHP SG13G2 0.3.0 PDK under `$PDK_ROOT`, Verilator 5.046, Icarus Verilog
13.0, Yosys with read_slang, g++ 12 (C++17, no `-march=native`), KLayout 0.30.8 (the layout, and the
kit's DRC deck through signoff), Magic 8.3 and Netgen 1.5 (through signoff's extraction and LVS),
OpenROAD 26Q2 with OpenROAD-flow-scripts (bench `flow`, whose flow folder `FLOW_HOME` must name, with
the platform ihp-sg13g2 in it), Python 3.11 with the packages of `requirements.txt`.

## CI

`bash .ci/run` on a clean clone of 13b3722 (2026-12-22, 8 cores, empty HOME) took 53 min of wall
time (3180 s) and 309 min of CPU (18359 s user, 178 s system, children included), as it printed at its
end. The tests passed. `signoff run signoff/javspecpll.toml` ended `SIGNOFF PASS` (spec 55 of 55 items,
2680 s; faults 3 of 3, 434 s) and `signoff run signoff/ring.toml` ended `SIGNOFF PASS`. In that run:
jitter 5.77 ps at ss_hot with the front end and bias at 3.80 ps; cp_q10 0.92 / 1.14 / 1.59 % and
cp_match_mc 4.29 % worst; static phase error 31.9 / 88.5 / 13.7 ps; model agreement 2.7 / 2.1 / 1.6 %;
flow: 0 violations, setup slack 5.27 ns and hold slack 0.063 ns (worst of slow and fast), 11,777
cells, 0.144 mm2, 5.33 mW. The flow bench runs two openroad threads in one sign-off job, so for its
19 min nine threads can run at once. The tables above this section still give the CI run of e28ceb5
and were not brought up to this run; the datasheet's tables (`doc/datasheet.md`) come from it.
`signoff run --release` was not run. Only a last line `SIGNOFF PASS` is signed off; what is not met is
on `signoff/pending`.

## Repository

- `blocks/`: one SPICE subcircuit a block and `pll_core.spice` joining them.
- `benches/`: ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`) and
  `osc_fmax.sp` for the drawn ring's row, the command benches `blocks.py`, `pll.py` (bench `loop`),
  `noise.py` and `logic.sh`, the core-slot pool they share (`slots.py`), the Icarus benches of the
  logic, the behavioural stand-ins and loop, `crossings.toml` and `plots.py`; the sweeps
  (`sweep_n.py`, `sweep_n_transistor.py`, `temperature_swing.py`) and the generators of documents
  (`selftest_table.py`, `datasheet_rows.py`, `device_area.py`).
- `rtl/`: the logic, one module a file (`files.f` lists them).
- `flow/`: the logic's stock OpenROAD flow: its configuration, constraints and the script `run.sh`
  that bench `flow` runs.
- `model/`: the loop model, its logic bench and its C++ tests.
- `layout/`: the ring's KLayout script and the finger merge of its extraction.
- `signoff/`: the two configurations, the locked limits and `pending`.
- `tests/`: the test command, the cases the project writes (`cases/`) and the faults' patches.
- `doc/`: the datasheet (`datasheet.md`), design failures (`failures.md`), the review table
  (`design_review.rst`), the model's note, results of runs made outside CI (`results/`) and plots.
