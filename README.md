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
              │          └───────────────┴─── mmd: TSPC 2/3 chain, N = p[4:0], latched ◄──────┤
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
dd4bc3b (2026-12-21, 8 cores, empty HOME, 96 min), unless a row names another run. In that run
`signoff run signoff/javspecpll.toml` ended `SIGNOFF OPEN` (every failure on `signoff/pending`) and
`signoff run signoff/ring.toml` ended `SIGNOFF PASS`, but the test script refused the ring's verdict
line, so the run failed; f702314 mends the script (`doc/failures.md`, tests). Each
figure says where it comes from: the extracted ring with schematics of the other blocks (transistor
benches), the model (bench `blocks`, C++ model with block parameters measured in the same bench at
that corner), a fitted run (bench `loop` at ss_hot and ff_cold, where the oscillator and divider are
behavioural, fitted to that run's tuning decks) or an estimate (bench `noise`).

### Rows of the specification

| Row (limit) | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|
| osc_fmin, GHz (<= 0.5), at -40 / 125 C | 0.306 / 0.298 | 0.241 / 0.233 | 0.391 / 0.365 | extracted ring, bench osc | met |
| osc_fmax, GHz (>= 1.0), at -40 / 125 C | 1.789 / 1.682 | 1.292 / 1.212 | 2.443 / 2.272 | extracted ring, bench osc | met |
| band_overlap, % (>= 5), at -40 / 125 C | 38.0 / 22.2 | 28.8 / 19.3 | 40.0 / 19.6 | extracted ring, bench osc | met |
| static_phase_error, ps (<= 100) | 9.79 | 20.09 | 7.41 | tt whole loop; ss_hot, ff_cold fitted run | met |
| lock_start_error, ns (>= 1) | 1.498 | 1.497 | 1.493 | as above | met |
| lock_tt (= 1) | 1 (0.31 us after the release) | | | whole transistor loop | met |
| lock_every_corner (= 1) | 1 | 1 | 1 | tt whole loop; fitted settling run (1.17 / 0.71 us) and ten cycles on transistors | met |
| ref_spur, dBc (<= -33) | -65.9 | -72.2 | -88.2 | tt whole loop; ss_hot, ff_cold fitted run | met |
| power, mW (<= 14) | 3.00 (3.09 with the discriminator running) | | | whole transistor loop, ten low; test-mode run | met |
| model_agreement, % (<= 20) | 3.42 | 3.32 | 4.76 | model against the tt whole loop, or the fitted run, from the same preset voltage | met |
| jitter, ps rms (<= 15; stretch 10) | | 5.73 | | estimate, bench noise | met (stretch met) |
| bw_n10 / bw_n19, MHz (1.5-2.5) | 2.057 / 2.098 | 2.014 / 2.167 | 1.924 / 1.957 | model | met |
| peaking_n10 / peaking_n19, dB (<= 2) | 1.201 / 1.185 | 1.058 / 1.008 | 1.469 / 1.451 | model | met |
| selftest_n10 / selftest_n19, % (<= 15) | 0.6 / 3.9 | 3.53 / 9.33 | | model with the Verilated logic | met |
| selftest stretch, % (<= 8) | 0.6 / 3.9 | 3.53 / 9.33 | | as above | N = 19 at ss_hot missed (stretch) |
| lock_time, us (<= 20) | 14.91 | 13.47 | 14.91 | model with the Verilated logic | met |
| logic_bench, failures (0) | 0 | | | bench logic | met |
| logic_reset, unknown outputs (0) | 0 | | | bench logic (Icarus) | met |
| flow rows | | | | | not built (pending) |

Bench `loop` at tt runs two transistor decks side by side. Both start at the analog blocks' preset
operating point (bias, pump, filter, PFD and ring solved with pre high and given to the loop deck as
initial conditions, the ring kicked), with the filter's preset holding vctrl at the chosen band's
tuned voltage from a bench source (the whole run uses a copy of `pll_core` that the bench makes with
the filter's preset input on a port; every other line is the core's own). The band is the one the
search picks at vpre. So the runs show the loop's response to the phase step alone; the pull-in from
vpre, up to half a band step (17-19 %) away, is the model's (row lock_time, cold start). Released
from vpre, the whole run at tt on the drawn ring was still settling 1.4-1.9 us after the release
(709 ps, CI run of cac4742; `doc/failures.md`); from the tuned voltage it locks 0.31 us after the
release, with 12 ps the largest error in the window. The whole run holds the preset for 0.26 us,
releases the PFD with the divider about 1.5 ns after the reference and judges the window 1.4-1.9 us after the
release with the discriminator off. The test-mode run starts in lock and from the fourth reference
cycle p is dithered between 19 and 20 for 20 cycles by the logic's own stimulus (`pllmodel stim`),
launched on ref's fall; the discriminator's count of ones is held against the dither's. At tt the
model is given the band's curve measured at the whole run's own 40 ps largest step (0.3 % slower
than the tuning decks at 50 steps a cycle), and starts from the same preset voltage.

At ss_hot and ff_cold a whole run would take over 30 min, so the specification's two runs serve
there: a settling run with the PFD, pump, filter and bias on transistors and the oscillator and
divider fitted to the run's own tuning decks, then ten reference cycles with every block on
transistors started at the settling run's lock voltage. The spur row takes the larger of the
period-sequence and vctrl-ripple estimates, the latter with the band's gain at the tuned voltage.

### Self-test and trim by corner and N (bench blocks, model)

| Corner, N | Band | Code 6: f3 (MHz) | Trimmed code | f3 after trim (MHz) | Peaking (dB) | Self-test reading (MHz) | Error (%) | Lock, worse N (us) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 | 1 | 2.36 | 5 | 2.06 | 1.20 | 2.045 | 0.6 | 14.91 |
| tt, 19 | 4 | 1.53 | 9 | 2.10 | 1.19 | 2.016 | 3.9 | 14.91 |
| ss_hot, 10 | 3 | 1.78 | 7 | 2.01 | 1.06 | 1.943 | 3.5 | 13.47 |
| ss_hot, 19 | 6 | 1.03 | 15 (trim_sat) | 2.17 | 1.01 | 1.965 | 9.3 | 13.47 |
| ff_cold, 10 | 0 | 3.08 | 3 | 1.92 | 1.47 | 2.031 | 5.6 | 14.91 |
| ff_cold, 19 | 2 | 1.96 | 6 | 1.96 | 1.45 | 1.909 | 2.5 | 14.91 |

At ss_hot and N = 19 the trim reaches code 15 and sets `trim_sat`, with f3 2.17 MHz inside the row.
The drawn ring's flatter curve at the lock voltage (0.69 V) leaves no code of margin there.

The model runs a whole cold start, lock, self-test and trim (three readings) in 3-4 s of CPU, about
0.2-0.3 s of CPU per simulated millisecond (`cpu_s_per_ms`).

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
| sdfd_density (0.45-0.55), sdfd_blind (0) | 0.500, 0 | 0.500, 0 | 0.500, 0 | met |
| sdfd_power, uW (<= 800) | 18.6 | 16.5 | 21.1 | met |
| lf_preset, ns (<= 500) | 269 | 377 | 185 | met |
| noise_front_end, ps (<= 4) | | 3.88 | | met |
| loop_testmode, ones (within 2 of the dither) | 14 against 12 | | | met |

Sampled mismatch at tt (10 fixed-seed samples): the pump's worst UP/DN mismatch is 6.05 % (sample
8), and sample 4 stopped with "timestep too small" on the pump's supply after printing 3.69 %. The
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

### Drawn ring (`signoff/ring.toml`, bench osc)

`layout/ring.py` is a KLayout script run in batch that draws the ring from IHP's PCells, reading the
device sizes from `blocks/ring.spice`. The devices sit in an NMOS row and two PMOS rows, each stage
with its bank right below it (the fixed cmim and seven elements on a shared Metal5 plate, each switch
above its capacitor). Every net has its own Metal4 track in one channel between the rows, reached by
Metal3 stubs, and each ring node has a short local track and a short input track joined on
TopMetal2, so the three nodes see the same wiring. The placement and the tracks are written for this
cell. The GDS is built into `build/` by `make layout` and never committed.

| Figure (CI run of dd4bc3b, `signoff run signoff/ring.toml`) | Value |
|---|---|
| DRC, the kit's KLayout deck | 0 violations |
| LVS, netgen | match |
| Area | 12358 um2 (351.5 x 35.2 um) |
| ring_fmax_extracted, GHz (>= 1.0, worst) | 1.212 (ss_hot, 125 C) |
| Faults | bank_via_missing caught by LVS |
| Verdict | SIGNOFF PASS |

The extraction is capacitance only. Magic writes each finger of a multi-finger device as its own
instance, which simulated 4.5 times slower than the schematic, so `layout/merge_fingers.py` merges
fingers with the same terminals, w and l into one instance with m and the mean diffusion geometry
(414 MOS instances into 87; on the first drawing the merged and the flat netlist gave the same
fmin and fmax to five digits at ss_hot). Both configurations simulate the merged netlist. Wiring adds 51 to 53 fF to each
ring node (the layout helper's extraction before the bank was re-centred), so the bank no longer
dominates the fast bands as review R8 assumed. The first drawing ran the top band at 0.69 of the
schematic at ss_hot (1.026 GHz at 125 C against the row's 1.0), so the fixed cmim of each node was
cut from 25 to about 7 fF. The ratio of extracted to schematic frequency with the re-centred bank
(the ring unchanged since cac4742, whose CI run gave the extracted figures; the CI run of dd4bc3b
printed the same osc rows; schematic without wire loads):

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
and the ring's sources by 1 - H(f). The figures below are from the CI run of dd4bc3b
(the bench took 37 min there; the same figures came from it alone on b565e31). The loop sits in
band 6 at vctrl 0.693 V with the trimmed code 15 (f3 2.17 MHz).

| Source | Jitter, ps rms |
|---|---|
| Ring inverters | 3.72 |
| Ring current front end (V-to-I, sum diode, mirrors, headers, footers) | 3.61 |
| Bias block through ivco | 1.40 |
| Front end and bias together (row noise_front_end) | 3.88 |
| Pump | 1.46 |
| R1 | 1.34 |
| Reference path | 0.16 |
| Total (row jitter) | 5.73 |

The impulse sensitivity is alike on the three nodes (Gamma_rms 1.411 to 1.432, Gamma_dc -0.247), and
the ring's gain from ivco is 0.83 MHz/uA.

The front end and the bias meet the architecture's 4 ps share by a small margin. The headers and
footers sit in triode, and their own thermal noise is the floor of this topology (`doc/failures.md`).
Before the repair the same bench gave 15.6 ps at ss_hot on the schematic ring, of which the front end
13.5 ps and the bias through ivco 6.5 ps.

![phase noise by source](doc/phase_noise.png)
![ring layout](doc/layout.png)

The tuning curves (bench osc, extracted ring) and the lock transient (bench loop at tt, the whole
run from the tuned voltage against the model's release) are drawn by `benches/plots.py` from the CI
run of dd4bc3b; the phase noise by `benches/noise.py --copy-plot` from bench noise alone on b565e31,
whose figures the CI run repeated; the layout by `layout/ring.py`.

![tuning curves](doc/tuning.png)
![lock transient](doc/lock.png)

## Registers

The logic's register port is synchronous to ref. Reset leaves N = 19, the preset code 6 and
`cal_auto` set, so the PLL locks and trims itself after reset.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | [4:0] N (10 to 19, reset 19); [5] cal_auto (reset 1), a self-test and trim after every lock; [6] cal_go, write 1 for a self-test and trim now |
| 1 | OVR | rw | [0] band_ovr, [3:1] band; [4] code_ovr, [8:5] code |
| 2 | STATUS | ro | [0] lock, [1] lock_fail, [2] trim_sat, [3] meas_bad, [4] busy, [7:5] band, [11:8] code, [13:12] restarts |
| 3 | F3 | ro | last self-test reading referred to normal mode, kHz |
| 4 | F3_TEST | ro | the same reading in test mode, kHz |
| 5 | H1 | ro | abs(H(f1)) of the last reading, Q1.15 |

A write that changes N clears `lock` and the restart count and runs preset and band search again.
After three restarts `lock_fail` is set and the search stops with the preset held. A reading is
valid only if abs(H(f1)) is within 0.5 dB of 1 and abs(H) falls across the grid; otherwise
`meas_bad` is set and the trim keeps code 6. The trim sets `trim_sat` when it reaches code 0 or 15
without bracketing 2 MHz.

## Commands

On a fresh machine two commands do all the set-up. The main job, the whole transistor loop at the
typical corner with its block parameters and the model beside it, takes about 45 min:

    make loop

The tests (the behavioural loop, the model's build and C++ tests, the ring's layout, then both
sign-offs and the list of what is not met) take about 60 min on 8 cores:

    make test

Both first check that make, ngspice, g++, verilator, iverilog, yosys, klayout, magic, netgen,
signoff and python3 (able to make a venv) are on PATH and that `$PDK_ROOT/ihp-sg13g2` exists. They
stop before any build or simulation with the names of what is missing. They then make a Python venv
in `build/venv` from `requirements.txt`, again only when that file is newer, and put it first on PATH
for every command they run. Every other target that runs a bench goes through the same check, and
`make setup` runs the check and the venv alone. The benches simulate the ring's extraction, so
`make bench` and the targets built on it draw the layout first.

A bare `make` prints the quick commands and runs nothing. The times below were measured in a fresh
clone on 8 cores with other simulations running beside them, after `make model` except for the
model's own rows. The first target that needs the venv takes about 20 s longer. `make blocks` was
timed with two simulations at a time (`SIGNOFF_BLOCKS_JOBS=2`, where the bench's default is 4).

| Command | What it runs | Time |
|---|---|---|
| `make behavioural` | the first closed loop, on behavioural blocks | 10 s |
| `make model` | the model and the logic's bench, built with Verilator | 20 s |
| `make model-test` | the model's C++ tests | 35 s (15 s after `make model`) |
| `make layout` | the ring's GDS and its merged extraction, in `build/` | 6 s |
| `make logic` | the logic's self-checking bench around the model and its reset test | 15 s |
| `make bench BENCH=osc CORNER=tt` | one bench at one corner, in `build/run/osc-tt` | 4 min |
| `make blocks CORNER=tt` | block parameters and the model's bandwidth, self-test and lock figures | 9 min |
| `make bench BENCH=noise CORNER=ss_hot` | the jitter estimate with each source's share and a phase-noise plot in the run folder | 37 min in CI |
| `python3 benches/noise.py --copy-plot RUN` | copies a noise run's plot to `doc/phase_noise.png` | not timed |
| `signoff run signoff/ring.toml` | the drawn ring's DRC, LVS, extraction and its row | not timed |
| `signoff sim benches/crossings.toml BENCH --corner sf` | a block bench at a crossing of the ranges (outside CI) | not timed |

`.ci/run` installs any Debian package that is missing, by name, and runs `make test`, which draws
the ring and runs both configurations (`signoff/javspecpll.toml`, and `signoff/ring.toml` on two
cores beside it). It ends with CI's wall time and CPU time (user and system, children included), also
when a test fails. Magic has no Debian package and Debian's netgen is another program, so both must
come with the machine image. Sign-off is `signoff`, a tool the project needs on the machine
(`signoff help`), and only a last line `SIGNOFF PASS` is signed off. Until every row is built and
met, `make test` ends on `SIGNOFF OPEN` and prints `signoff/pending`, the one list of what is not
met.

Tools used: ngspice-45, the IHP SG13G2 0.3.0 PDK under `$PDK_ROOT`, Verilator 5.046, Icarus Verilog
13.0, Yosys with read_slang, g++ 12 (C++17, no `-march=native`), KLayout 0.30.8 (the layout, and the
kit's DRC deck through signoff), Magic 8.3 and Netgen 1.5 (through signoff's extraction and LVS),
Python 3.11 with the packages of `requirements.txt`.

## CI

`bash .ci/run` on a clean clone of dd4bc3b (2026-12-21, 8 cores, empty HOME) took 96 min of wall time
(07:54 to 09:29; CPU time was not measured). The tests before the sign-off passed (behavioural loop,
model build, C++ checks, the ring's layout and extraction). `signoff run signoff/ring.toml` ended
`SIGNOFF PASS`: DRC, LVS, the extraction, row ring_fmax_extracted at three corners and both
temperature ends, and the fault bank_via_missing caught. `signoff run signoff/javspecpll.toml` ended
`SIGNOFF OPEN`: spec 43 of 48 items passed, the five failures (flow rows, cp_q10, cp_match_mc) on
`signoff/pending`, and the faults check passed (three of three caught, 932 s). The test step
signoff_run still failed, because tests/run.sh took only a bare `SIGNOFF PASS` line as a pass and the
ring's line carries its name and summary; the CI runs of cac4742 and 248c252 printed the same ring
line. f702314 mends the pattern; the CI run of f702314 on a clean clone (8 cores, empty HOME,
99 min) passed, tests 5 of 5, with the same two verdicts. The loop bench at tt is the critical path (79 min: the block
measurement, the preset run that places the release, and the 53 min whole run), so CI is over the
project's aim (`signoff/pending`: loop_runtime).

## Repository

- `blocks/`: one SPICE subcircuit a block and `pll_core.spice` joining them.
- `benches/`: ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`), the
  command benches `blocks.py`, `pll.py` (bench `loop`) and `logic.sh`, the Icarus benches of the
  logic, the behavioural stand-ins and loop, `crossings.toml` and `plots.py`.
- `rtl/`: the logic, one module a file (`files.f` lists them).
- `model/`: the loop model, its logic bench and its C++ tests.
- `layout/`: the ring's KLayout script and the finger merge of its extraction.
- `signoff/`: the two configurations, the locked limits and `pending`.
- `tests/`: the test command, the cases the project writes (`cases/`) and the faults' patches.
- `doc/`: design failures (`failures.md`), the review table (`design_review.rst`), the model's note,
  results of runs made outside CI (`results/`) and plots.
