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

RESULTS_SECTION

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

CI_SECTION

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
