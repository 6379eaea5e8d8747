# javspecpll

A wide-range transmit clock PLL for a multi-rate serial-link PHY on IHP SG13G2 1.2 V CMOS: an
integer-N charge-pump PLL with a banded three-stage ring giving 0.5 to 0.95 GHz (N = 10 to 19) from a
50 MHz reference, meant to carry an on-chip sigma-delta spectral self-test that measures and trims its
own loop bandwidth (Münker and Weigel, "Spectral PLL Built-In Self-Test for Integrated
RF-Transceivers", 2008). This release holds the eight analog blocks on transistors, their benches and
the whole transistor loop; the self-test logic, the loop model, the noise bench and the layout are not
built yet (`signoff/pending`).

```
 ref 50 MHz ──┬──────────►┌─────┐ up/upb  ┌───────────┐ vctrl ┌──────────────────────────┐ ck  ┌──────┐
              │       fb ┌►│ pfd │ dn/dnb  │ cp        ├──┬───►│ ring: V-to-I + ivco,     ├──┬─►│ obuf ├─► clk_out
              │          │ │ rst │────────►│ (code+4)x │  │    │ 3 starved stages,        │  │  └──────┘
              │          │ └──▲──┘         │ 3 uA      │  │    │ 8-band cmim bank (b2:0)  │  │
              │          │    │ pre        └─────▲─────┘  │    └──────────▲───────────────┘  │
              │          │    │              iref│  ┌─────┴──────┐ ivco   │                  │
              │          │    │          ┌───────┴──┤ bias        ├───────┘                  │
              │          │    │          │     vpre │ (const-gm)  │                          │
              │          │    │          │  ┌───────┴────┐        │                          │
              │          │    └──────────┼──┤ lf: R1 C1 C2│◄─ pre                            │
              │          │               │  │ preset sw   │                                  │
              │          │               │  └─────────────┘                                  │
              │          └───────────────┴─── mmd: TSPC 2/3 chain, N = p[4:0], latched ◄────┤
              │                                                                             │
              └──────────────────────────────────► sdfd: /2 toggle, retiming + sync ◄───────┘ (ten) ─► q
```

## Results

RESULTS_TABLE

## Commands

Main job, the whole transistor loop at the typical corner and its figures:

    make loop

Tests (the behavioural loop, then the whole sign-off, then the list of what is not met):

    make test

`.ci/run` installs what the project uses and runs `make test`. Sign-off is `signoff`, a tool this
project needs on the machine (`signoff help`); only a last line `SIGNOFF PASS` is signed off. Until
every row is built and met, `make test` ends on `SIGNOFF OPEN` and prints `signoff/pending`, the one
list of what is not met.

CI_TIME

## Layout of the repository

- `blocks/`: one hand-written SPICE subcircuit a block (`pfd`, `cp`, `lf`, `ring`, `mmd`, `bias`,
  `obuf`, `sdfd`) and `pll_core.spice` joining them; each header holds the block's measured figures
  and the run that made them.
- `benches/`: plain ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`),
  the loop bench `pll.py` (bench `loop`), the behavioural stand-ins (`behavioural.spice`) and the
  behavioural loop (`loop_behavioural.sp`), and `plots.py` (`make plots`).
- `signoff/`: the configuration (`javspecpll.toml`), the locked limits and `pending`.
- `docs/`: `failures.md` (each design failure, cause and fix), `review.md` (design review R1-R9 and
  the test answering each), plots; `doc/design_review.rst`: the second review's cases.
