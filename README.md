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

The analog blocks are hand-written SPICE on sg13_lv devices, rppd and cap_cmim, with estimated
wire loads until the ring is drawn. The logic is SystemVerilog (`rtl/`). The loop model (`model/`)
is an event-driven C++ simulation around the Verilated logic, with parameters measured by bench
`blocks` from the block netlists at the same corner (`doc/model.md`).

## Results

Every figure in this section comes from one whole sign-off run, `bash .ci/run` on a clean clone of
commit ff26721 (2026-12-20, 8 cores, `signoff run signoff/javspecpll.toml`), unless a row names
another run. Blocks are schematics with estimated wire loads; no block is drawn yet. Each figure says
where it comes from: the schematic (transistor benches), the model (bench `blocks`, C++ model with
block parameters measured in the same bench at that corner) or a fitted run (bench `loop` at ss_hot
and ff_cold, where the oscillator and divider are behavioural, fitted to that run's tuning decks).

### Rows of the specification

| Row (limit) | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|
| osc_fmin, GHz (<= 0.5), at -40 / 125 C | 0.332 / 0.313 | 0.269 / 0.250 | 0.414 / 0.378 | schematic, bench osc | met |
| osc_fmax, GHz (>= 1.0), at -40 / 125 C | 2.025 / 1.875 | 1.465 / 1.349 | 2.761 / 2.537 | schematic, bench osc | met |
| band_overlap, % (>= 5), at -40 / 125 C | 41.6 / 26.6 | 28.4 / 20.4 | 49.4 / 28.8 | schematic, bench osc | met |
| static_phase_error, ps (<= 100) | 15.4 | 1.6 | 6.6 | tt whole loop; ss_hot, ff_cold fitted run | met |
| lock_start_error, ns (>= 1) | 1.498 | 1.497 | 1.493 | as above | met |
| lock_tt (= 1) | 1 | | | whole transistor loop | met |
| lock_every_corner (= 1) | 1 | 1 | 1 | tt whole loop; fitted settling run and ten cycles on transistors | met |
| ref_spur, dBc (<= -33) | -57.4 | -68.2 | | tt whole loop; ss_hot fitted run (pump and filter on transistors) | met at ss_hot (the row's corner); extracted ring not drawn |
| power, mW (<= 14) | 1.96 (2.01 with the discriminator running) | | | whole transistor loop, ten low; test-mode run | met |
| model_agreement, % (<= 20) | 21.5 | 5.1 | 4.2 | model against the tt whole loop, or the fitted run | missed at tt (pending) |
| bw_n10 / bw_n19, MHz (1.5-2.5) | 2.058 / 1.999 | 2.219 / 2.009 | 1.998 / 2.099 | model | met |
| peaking_n10 / peaking_n19, dB (<= 2) | 1.201 / 1.225 | 0.993 / 1.060 | 1.430 / 1.380 | model | met |
| selftest_n10 / selftest_n19, % (<= 15) | 5.45 / 4.06 | 12.88 / 1.59 | | model with the Verilated logic | met |
| selftest stretch, % (<= 8) | 5.45 / 4.06 | 12.88 / 1.59 | | as above | N = 10 at ss_hot missed (stretch) |
| lock_time, us (<= 20) | 14.91 | 13.47 | 14.91 | model with the Verilated logic | met |
| logic_bench, failures (0) | 0 | | | bench logic | met |
| logic_reset, unknown outputs (0) | 0 | | | bench logic (Icarus) | met |
| jitter, flow rows | | | | | not built (pending) |

Bench `loop` at tt runs two transistor decks side by side. Both start at the analog blocks' preset
operating point (bias, pump, filter, PFD and ring solved with pre high and given to the loop deck as
initial conditions, the ring kicked), because from 0 V the pump's servo leaves the DN legs weak for
0.8 us. The whole run holds the preset for 0.26 us, releases the PFD with the divider 1.498 ns after
the reference and judges the window 1.4-1.9 us after the release with the discriminator off. Lock came
1.13 us after the release, the largest error in the window was 62.2 ps, and vctrl settled at 0.5702 V
(the tuning curve puts 0.95 GHz at 0.5688 V). The static phase error is the window's mean less its
fitted tail (time constant 0.48 us); the window's plain mean is -38.4 ps. The test-mode run starts in lock at 0.5688 V with the PFD
released 0.3 ns off, and from the fourth reference cycle p is dithered between 19 and 20 for 20 cycles
by the logic's own stimulus (`pllmodel stim`), launched on ref's fall. The discriminator counted 14
ones against the dither's 12 (row limit 2). The whole run took 48 min and the test-mode run 27 min.

At ss_hot and ff_cold a whole run would take over 30 min, so the specification's two runs serve
there: a settling run with the PFD, pump, filter and bias on transistors and the oscillator and
divider fitted to the run's own tuning decks, then ten reference cycles with every block on
transistors started at the settling run's lock voltage (190 ck edges and ten of ten corrections of the
right sign at both corners). The spur row takes the larger of the period-sequence and vctrl-ripple
estimates (tt: -60.5 and -57.4 dBc; ss_hot, fitted run: -68.2 and -69.7 dBc). At ss_hot the tail's
fitted time constant reaches the window's length (1.18 us), so its 1.6 ps is an extrapolation; the
window's plain mean there is -49.7 ps, within the row either way. The model misses its
agreement at tt by 1.5 points. The whole run's 40 ps largest step runs the ring 0.36 % slower than the
tuning decks that feed the model, and with band 4 measured at that step the model agrees within 5.7 %
(a scratch re-analysis of a bench loop run, `doc/failures.md`).

### Self-test and trim by corner and N (bench blocks, model)

| Corner, N | Band | Code 6: f3 (MHz) | Trimmed code | f3 after trim (MHz) | Peaking (dB) | Self-test reading (MHz) | Error (%) | Lock, worse N (us) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 | 0 | 2.06 | 6 | 2.06 | 1.20 | 1.946 | 5.5 | 14.91 |
| tt, 19 | 4 | 2.00 | 6 | 2.00 | 1.23 | 1.918 | 4.1 | 14.91 |
| ss_hot, 10 | 2 | 1.47 | 10 | 2.22 | 0.99 | 1.933 | 12.9 | 13.47 |
| ss_hot, 19 | 6 | 1.45 | 9 | 2.01 | 1.06 | 1.977 | 1.6 | 13.47 |
| ff_cold, 10 | 0 | 3.21 | 3 | 2.00 | 1.43 | 2.193 | 9.7 | 14.91 |
| ff_cold, 19 | 2 | 2.40 | 5 | 2.10 | 1.38 | 2.113 | 0.7 | 14.91 |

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
| cp_match_mc, % (<= 5, 10 samples at tt) | 6.84 worst | | | missed (pending) |
| cp_q10, % (<= 5) | 5.93 | 3.96 | 6.43 | missed at tt and ff_cold (pending) |
| cp_power, uW (<= 600) | 221 | 196 | 266 | met |
| bias_icp, uA (8-12, at -40 / 125 C) | 9.82 / 9.81 | 9.21 / 8.93 | 10.68 / 11.02 | met |
| bias_settle, us (<= 1) | 0.12 | 0.15 | 0.09 | met |
| mmd_div10 / 19 / 20 | 10.000 / 19.000 / 20.000 | the same | the same | met |
| mmd R1 checks, 15/16 alternation, latency (2) | 1, 1, 0, 2 | 1, 1, 0, 2 | 1, 1, 0, 2 | met |
| sdfd_density (0.45-0.55), sdfd_blind (0) | 0.500, 0 | 0.500, 0 | 0.500, 0 | met |
| sdfd_power, uW (<= 800) | 18.6 | 16.5 | 21.1 | met |
| lf_preset, ns (<= 500) | 269 | 377 | 185 | met |
| loop_testmode, ones (within 2 of the dither) | 13 against 12 | | | met |

Sampled mismatch at tt (10 fixed-seed samples): the pump's worst UP/DN mismatch is 6.84 % (code 0)
and the PFD's worst path skew 11.8 ps. At the 197 ps reset overlap of tt the pump's worst sample
implies about 13 ps of static phase error, and the skew adds at most 11.8 ps, inside the 20 ps
budgets. The mismatch comes mostly from the servo amplifier's offset across its 25 kohm replica
resistor, not from the fixed leg (`doc/failures.md`).

The crossings of the ranges (ss at -40 C and 1.14 V, ff at 125 C and 1.14 V, ss with bcs passives,
ff with wcs passives, sf, fs) were run once outside CI (`doc/results/crossings.md`). Every bench
meets its rows there except the pump's 10 ns pulse charge at four crossings (5.2-7.0 %, listed in
`signoff/pending`). The PFD missed its reset overlap at ss, -40 C (260 ps) until 0bb34be; its bench
at the six crossings after that gives 178-216 ps. The 2 MHz code lay at codes 4 to 12 over the
crossings, measured before the tuning decks read the settled ring.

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

Main job, the whole transistor loop at the typical corner with its block parameters and the model
beside it:

    make loop

Tests (the behavioural loop, the model's build and C++ tests, then the whole sign-off and the list
of what is not met):

    make test

Quick commands:

| Command | What it runs |
|---|---|
| `make behavioural` | the first closed loop, on behavioural blocks |
| `make bench BENCH=osc CORNER=ss_hot` | one bench at one corner, in `build/run/` |
| `make blocks CORNER=tt` | block parameters and the model's bandwidth, self-test and lock figures |
| `make logic` | the logic's self-checking bench around the model and its reset test |
| `make model`, `make model-test` | the model and its C++ tests |
| `signoff sim benches/crossings.toml BENCH --corner sf` | a block bench at a crossing of the ranges (outside CI) |

`.ci/run` installs what the project uses (Debian packages by name where missing, Python packages
pinned in `requirements.txt` into a venv) and runs `make test`. Sign-off is `signoff`, a tool the
project needs on the machine (`signoff help`); only a last line `SIGNOFF PASS` is signed off. Until
every row is built and met, `make test` ends on `SIGNOFF OPEN` and prints `signoff/pending`, the one
list of what is not met.

Tools used: ngspice-45, the IHP SG13G2 0.3.0 PDK under `$PDK_ROOT`, Verilator 5.046, Icarus Verilog
13.0, Yosys with read_slang, g++ 12 (C++17, no `-march=native`), Python 3.11 with the packages of
`requirements.txt`.

## CI

`bash .ci/run` on a clean clone of ff26721 (2026-12-20, 8 cores, empty HOME) took 82 min of wall
time (CPU time was not measured). The tests before the sign-off passed (behavioural loop, model build,
71 C++ checks), and the sign-off ended `SIGNOFF OPEN`: every failing row is in `signoff/pending`. The
faults check passed (both faults caught). The loop bench at tt is the critical path (68 min: the
block measurement, the preset run that places the release, and the 48 min whole run), so CI is over
the project's 45 min aim (`signoff/pending`: loop_runtime). Later commits change documents, plots,
the pending texts and two comments in `benches/pll.py`, and solve the loop deck's preset point once
for each kind instead of twice (the same .ic lines; not rerun through CI).

## Repository

- `blocks/`: one SPICE subcircuit a block and `pll_core.spice` joining them.
- `benches/`: ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`), the
  command benches `blocks.py`, `pll.py` (bench `loop`) and `logic.sh`, the Icarus benches of the
  logic, the behavioural stand-ins and loop, `crossings.toml` and `plots.py`.
- `rtl/`: the logic, one module a file (`files.f` lists them).
- `model/`: the loop model, its logic bench and its C++ tests.
- `signoff/`: the configuration, the locked limits and `pending`.
- `tests/`: the test command, the cases the project writes (`cases/`) and the faults' patches.
- `doc/`: design failures (`failures.md`), the review table (`design_review.rst`), the model's note,
  results of runs made outside CI (`results/`) and plots.
