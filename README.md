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

Every table in this section is written by `benches/datasheet_rows.py` from one whole CI run, `bash
.ci/run` on a clean clone (CIRUN, 8 cores, empty HOME), and names it. Each figure says where it comes
from: the extracted ring with schematics of the other blocks (transistor benches), the model (bench
`blocks`, the C++ model around the Verilated logic with block parameters measured in the same bench
at that corner), a fitted run (bench `loop`'s settling run at ss_hot and ff_cold, whose oscillator and
divider are behavioural, fitted to that run's tuning decks) or an estimate (bench `noise`). The
verdicts of that run are in the CI section below.

### Rows of the specification

<!-- rows: begin -->
<!-- rows: end -->

### Project rows

The block budgets of the architecture, the design-review tests and the mode changes, every row at
every corner unless it names one. A row that misses stands in `signoff/pending` with its reason.

<!-- project rows: begin -->
<!-- project rows: end -->

### Loop runs (bench loop)

<!-- loop: begin -->
<!-- loop: end -->

Bench `loop` at tt runs the whole IP on transistors (`pll_core` with the extracted ring) from its own
preset: the analog blocks start at their preset operating point (bias, pump, filter, PFD and ring
solved with `pre` high and given to the deck as initial conditions, the ring kicked), the filter holds
vctrl at the bias block's vpre, the pump is at code 6, `ten` is high throughout, and the band is the
one nearest N x fref at vpre, as the search counts it, from a deck of the run's own. A short run of
the same deck finds the divider's phase, and the PFD is released 150 ns after the start with the
divider 1.5 ns behind the reference. The ring then starts about 8 % slow, so the release is a
frequency step and a phase step together. Locked means every reference cycle's phase error in the
judged window under 150 ps and vctrl's mean over its first and last fifths within 10 mV. The static
phase error is judged only where two successive windows of the run agree (the test is printed with
the figure), and the power is measured with the discriminator running, so it bounds the
self-test-idle power from above. Beside it a second transistor run starts in lock and dithers p in
test mode for 20 reference cycles with the logic's own stimulus (`pllmodel stim`, after its
1024-cycle entry ramp), launched on ref's fall. The discriminator's count of ones, read after each
ref fall where the front end passes its sample, is held against the dither's plus the ring's phase
change across the window in ring cycles. The model's release from vpre with the same band, code and
start error is compared cycle by cycle with the whole run, the model given the band's curve measured
at the run's own 40 ps largest step.

At ss_hot and ff_cold a whole run would take over 30 min, so the specification's two runs serve
there. The settling run has the PFD, pump, filter and bias on transistors and the oscillator and
divider fitted to the run's own tuning decks, and is released from vpre exactly as the whole run. The
run started in lock has every block on transistors with the extracted ring and `ten` high. It starts
from the state of every node of the loop's own deck with the filter's preset holding vctrl where the
ring runs at N x fref, taken just after fb falls, so the PFD is armed and the divider's next period
is whole. Its first 10 cycles must hold 190 ck edges, one divider edge a cycle and a filter charge of
the phase error's sign in every cycle whose error passes 50 ps. The static phase error, the spur and
the power come from its last cycles. The spur row takes the larger of the period-sequence and
vctrl-ripple estimates. The model is compared with the settling run.

The model's agreement (row model_agreement) is the largest difference of the per-cycle phase error as
a share of the transistor run's largest phase error, because the step from vpre is a frequency step
and a phase step together; `model_err_start_pct` gives the same difference as a share of the 1.5 ns
start error alone. The model's pump delivers Icp x width in every pulse, while the transistor pump
delivers a little less in the long pulses of a pull-in (row cp_q10), so the model corrects a few
percent faster.

### Mode changes (bench blocks, model)

<!-- modes: begin -->
<!-- modes: end -->

What `lock` and `ready` do at each change of mode, and the sequencer's timing, are in the datasheet.

### Self-test and trim at every N (bench blocks, model)

<!-- every n: begin -->
<!-- every n: end -->

`doc/results/selftest.md` holds the whole table with the fallback codes, peaking, gain referral and
self-test time (written by `benches/selftest_table.py`). The error is taken against the model's
continuous-time H(s), which the bandwidth rows use too. The tables of `rtl/band_tables.sv` were made
from these corners' own parameters (and the crossings'), so the rows check them at the points they
were made from (`doc/model.md`).

### Crossings of the ranges

The crossings (ss at -40 C and 1.14 V, ff at 125 C and 1.14 V, ss with bcs passives, ff with wcs
passives, sf, fs) were run outside CI (`doc/results/crossings.md`). Every block bench met its rows
there on the schematic ring except the pump's 10 ns pulse charge at four crossings, since repaired. Benches
osc and bias ran again at the six crossings on the drawn ring and the repaired bias (a clean clone of
d43e056) and meet every row there. The pump's DC sweeps at ss_cold_low, the divider's capture
aperture at ss_cold_low and the fallback code at ff_wcs, N = 16 stand in `signoff/pending`.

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
and the ring's sources by 1 - H(f).

<!-- noise: begin -->
<!-- noise: end -->

The front end and the bias stay near the architecture's 4 ps share (row noise_front_end). The headers
and footers sit in triode, and their own thermal noise is the floor of this topology
(`doc/failures.md`). Before the repair the same bench gave 15.6 ps at ss_hot on the schematic ring, of
which the front end 13.5 ps and the bias through ivco 6.5 ps.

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
