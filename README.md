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
commit 764da61 (2026-12-20, 8 cores, `signoff run signoff/javspecpll.toml`), unless a row names
another run. Blocks are schematics with estimated wire loads; no block is drawn yet. Each figure says
where it comes from: the schematic (transistor benches), the model (bench `blocks`, C++ model with
block parameters measured in the same bench at that corner) or a fitted run (bench `loop` at ss_hot
and ff_cold, where the oscillator and divider are behavioural, fitted to that run's tuning decks).

### Rows of the specification

| Row (limit) | tt | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|
| osc_fmin, GHz (<= 0.5), at -40 / 125 C | 0.324 / 0.303 | 0.266 / 0.246 | 0.396 / 0.360 | schematic, bench osc | met |
| osc_fmax, GHz (>= 1.0), at -40 / 125 C | 1.978 / 1.847 | 1.442 / 1.332 | 2.684 / 2.505 | schematic, bench osc | met |
| band_overlap, % (>= 5), at -40 / 125 C | 46.6 / 26.2 | 31.4 / 21.2 | 52.7 / 23.8 | schematic, bench osc | met |
| static_phase_error, ps (<= 100) | 47.7 (see below) | 39.1 | 19.0 | tt whole loop; ss_hot, ff_cold fitted run | met |
| lock_start_error, ns (>= 1) | 1.503 | 1.494 | 1.491 | as above | met |
| lock_tt (= 1) | 1 | | | whole transistor loop | met |
| lock_every_corner (= 1) | 1 | 0 | 1 | tt whole loop; fitted settling run and ten cycles on transistors | missed at ss_hot (pending) |
| ref_spur, dBc (<= -33) | -61.7 | -81.7 | | tt whole loop; ss_hot fitted run (pump and filter on transistors) | met at ss_hot (the row's corner); extracted ring not drawn |
| power, mW (<= 14) | 1.93 (1.95 with ten high) | | | whole transistor loop, ten low | met |
| model_agreement, % (<= 20) | 104.5 | 9.3 | 4.1 | model against the tt whole loop, or the fitted run | missed at tt (pending) |
| bw_n10 / bw_n19, MHz (1.5-2.5) | 2.016 / 2.161 | 2.363 / 2.139 | 2.021 / 2.034 | model | met |
| peaking_n10 / peaking_n19, dB (<= 2) | 1.218 / 1.162 | 0.954 / 1.017 | 1.418 / 1.412 | model | met |
| selftest_n10 / selftest_n19, % (<= 15) | 6.11 / 2.93 | 12.65 / 4.21 | | model with the Verilated logic | met |
| selftest stretch, % (<= 8) | 6.11 / 2.93 | 12.65 / 4.21 | | as above | N = 10 at ss_hot missed (stretch) |
| lock_time, us (<= 20) | 14.91 | 13.47 | 14.91 | model with the Verilated logic | met |
| logic_bench, failures (0) | 0 | | | bench logic | met |
| logic_reset, unknown outputs (0) | 0 | | | bench logic (Icarus) | met |
| jitter, flow rows | | | | | not built (pending) |

Bench `loop` at tt runs every block on transistors: the preset (0.7 us, vctrl held at vpre, PFD held
in reset), a release with the divider 1.503 ns after the reference, a settled window 1.4-2.4 us after
the release (ten low, then high), and 20 reference cycles of test mode with p dithered between 19 and
20 by the logic's own stimulus (`pllmodel stim`), launched on ref's fall. Lock came 1.17 us after the
release, the largest error in the window was 79.6 ps and vctrl settled at 0.5695 V. The step's tail
still decays with 0.47 us there, so the static phase error is the window's mean less the fitted tail;
the 47.7 ps comes from the bench's analysis at commit 6aa159b re-run on that CI run's tt waveform
(the CI run itself printed no spe_ps at tt and missed the row). At ss_hot and ff_cold a whole run
would take over 30 min, so the specification's two runs serve there: a settling run with the PFD,
pump, filter and bias on transistors and the oscillator and divider fitted to the run's own tuning
decks, then ten reference cycles on transistors started at the settling run's lock voltage (ss_hot:
192 ck edges instead of 190, phase walking to -1.9 ns, lock_ok 0; ff_cold: 191 edges, nine of nine
corrections of the right sign, lock_ok 1). The spur row takes the larger of the period-sequence and
vctrl-ripple estimates (tt: -71.4 and -61.7 dBc; ss_hot, fitted run: -81.8 and -81.7 dBc). The
model's misses and the ten-cycle count at ss_hot share one cause, found after the run: the tuning
decks read the ring 1-2 % slow (`doc/failures.md`).

### Self-test and trim by corner and N (bench blocks, model)

| Corner, N | Band | Code 6: f3 (MHz) | Trimmed code | f3 after trim (MHz) | Peaking (dB) | Self-test reading (MHz) | Error (%) | Lock, worse N (us) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 | 0 | 2.02 | 6 | 2.02 | 1.22 | 1.893 | 6.1 | 14.91 |
| tt, 19 | 4 | 1.92 | 7 | 2.16 | 1.16 | 2.098 | 2.9 | 14.91 |
| ss_hot, 10 | 2 | 1.44 | 11 | 2.36 | 0.95 | 2.064 | 12.7 | 13.47 |
| ss_hot, 19 | 6 | 1.42 | 10 | 2.14 | 1.02 | 2.049 | 4.2 | 13.47 |
| ff_cold, 10 | 0 | 3.25 | 3 | 2.02 | 1.42 | 2.198 | 8.8 | 14.91 |
| ff_cold, 19 | 2 | 2.32 | 5 | 2.03 | 1.41 | 2.060 | 1.3 | 14.91 |

The model runs a whole cold start, lock, self-test and trim (three readings) in 3-4 s of CPU, about
0.2-0.3 s of CPU per simulated millisecond (`cpu_s_per_ms`).

### Project rows (bench, every corner)

| Row (limit) | tt | ss_hot | ff_cold | State |
|---|---|---|---|---|
| pfd_reset, ps (150-250) | 196.4 | 245.8 | 153.1 | met |
| pfd_deadzone, ps (<= 10, offset removed) | 5 | 5 | 5 | met |
| pfd_skew, ps (<= 20) | 5.1 | 6.7 | 3.8 | met |
| pfd_skew_mc, ps (within 20, 10 samples at tt) | -2.8 to 12.1 | | | met |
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

Sampled mismatch at tt (10 fixed-seed samples): the pump's worst UP/DN mismatch is 6.84 % (code 0,
where the fixed leg is alone) and the PFD's worst path skew 12.1 ps. At the 196 ps reset overlap of
tt the pump's worst sample implies about 13 ps of static phase error, and the skew adds at most
12.1 ps, inside the 20 ps budgets.

The crossings of the ranges (ss at -40 C and 1.14 V, ff at 125 C and 1.14 V, ss with bcs passives,
ff with wcs passives, sf, fs) were run once outside CI (`doc/results/crossings.md`). Every bench
meets its rows there except the PFD's reset overlap at ss, -40 C (260 ps) and the pump's 10 ns pulse
charge at four crossings (5.2-7.0 %); both are listed in `signoff/pending`. The 2 MHz code lies at
codes 4 to 12 over the crossings.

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

`bash .ci/run` on a clean clone of 764da61 (2026-12-20, 8 cores, empty HOME) took 95 min 37 s of wall
time and 386 min of CPU. The tests before the sign-off passed (behavioural loop, model build, 71 C++
checks); the sign-off ended `SIGNOFF FAIL` on two rows that were then mended without a new simulation:
static_phase_error at tt (the bench printed no spe_ps while the step's tail was above 10 ps; the
analysis now removes the fitted tail, 47.7 ps on that run's waveform) and lock_every_corner at ss_hot
(now in `signoff/pending` with its cause). The faults check passed (both faults caught, 317 s). CI was
not run again on the commits after 764da61 (pending, the analysis above, eight decks side by side for
the loop's block measurement at tt, and documents). The loop bench at tt is the critical path (89 min,
`signoff/pending`: loop_runtime), so CI is over the project's 45 min aim; on a 2-core machine the
386 CPU-minutes would not fit the 120 min limit.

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
