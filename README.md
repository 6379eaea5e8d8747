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

Every figure below is from one whole sign-off run: `bash .ci/run` on a clean clone of commit 6958179,
2026-12-20, 8 cores (`signoff run signoff/javspecpll.toml`, schematic netlists with wire-load
capacitors; no block is drawn yet). "Bench" is the signoff bench that printed it; the corner is in the
column. Locked rows of the specification first, then the project's own rows.

| Row (limit) | tt | ss_hot | ff_cold | Bench | State |
|---|---|---|---|---|---|
| osc_fmin, GHz (<= 0.5) | 0.324 / 0.303 | 0.266 / 0.246 | 0.396 / 0.360 | osc, at -40 / 125 C | met |
| osc_fmax, GHz (>= 1.0) | 1.978 / 1.847 | 1.442 / 1.332 | 2.684 / 2.505 | osc, at -40 / 125 C | met |
| band_overlap, % (>= 5) | 46.6 / 26.2 | 31.4 / 21.2 | 52.7 / 23.8 | osc, at -40 / 125 C | met |
| static_phase_error, ps (<= 100) | 32.0 | 37.4 | 45.1 | loop | met |
| power, mW (<= 14, tt) | 1.84 (`ten` low; 1.85 with `ten` high) | | | loop | met |
| ref_spur, dBc (<= -33, ss_hot) | | -67.4 (schematic ring) | | loop | met on the schematic; the extracted ring is not drawn yet |
| model_agreement, % (<= 20) | | | | loop | not built (no model) |
| jitter, jitter_stretch | | | | noise | not built |
| bw_n10, bw_n19, peaking_n10, peaking_n19 | | | | blocks | not built |
| selftest_n10, selftest_n19 (and stretch) | | | | blocks | not built |
| lock_time | | | | blocks | not built |
| pfd_reset, ps (150-250) | 193.8 | 242.0 | 152.0 | pfd | met |
| pfd_deadzone, ps (<= 10, offset removed) | 5 | 5 | 5 | pfd | met |
| pfd_skew, ps (<= 20) | 4.5 | 6.0 | 3.4 | pfd | met |
| cp_match, % (<= 5) | 1.58 | 1.61 | 1.73 | cp | met |
| mmd_div10 / div19 / div20 (at 1.2 GHz) | 10.000 / 19.000 / 20.000 | 10.000 / 19.000 / 20.000 | 10.000 / 19.000 / 20.000 | mmd | met |
| mmd_r1_near_fb, mmd_r1_at_ref_fall (= 1) | 1, 1 | 1, 1 | 1, 1 | mmd | met |
| mmd_alt1516, wrong periods (0) | 0 | 0 | 0 | mmd | met |
| sdfd_density (0.45-0.55) | 0.500 | 0.500 | 0.500 | sdfd | met |
| bias_settle, us (<= 1) | 0.027 | 0.034 | 0.023 | bias | met |
| lf_preset, ns (<= 500) | 79 | 128 | 46 | lfbuf | met |

Block power from the same run (budget in brackets): ring 1.04 / 0.99 mW at tt -40 / 125 C in the band
nearest 0.95 GHz (4 mW, bench osc), pump 128 uW at code 15 (0.6 mW, cp), PFD 17.5 uW (0.3 mW, pfd),
divider 69 uW at 0.95 GHz / 19 (1.5 mW, mmd), discriminator 12.6 uW with `ten` high (0.8 mW, sdfd),
bias 162 uW (0.3 mW, bias), output buffer 485 uW into 200 fF (1.5 mW, lfbuf), all at tt.

Ring gain per band at tt (bench osc, MHz/V from 0.3 and 0.9 V, at -40 / 125 C): b0 530 / 450,
b1 616 / 522, b2 715 / 603, b3 827 / 690, b4 951 / 778, b5 1087 / 862, b6 1232 / 939, b7 1381 / 1011.
That is Kvco/f of 0.6-1.1 /V, up to twice the plan's 0.6 /V (docs/failures.md); the pump's trim is to
absorb it once the bandwidth rows are built.

The loop bench (`benches/pll.py`, bench `loop`) at N = 19, pump code 6, from preset codes: its own
short ring run picks the band whose frequency at vpre is nearest 0.95 GHz (tt: band 4 at 0.943 GHz;
ss_hot: band 6 at 0.951; ff_cold: band 2 at 0.955), a preset-only run finds the divider's phase at the
release (0.3 us) and the reference is started in step with it, then the whole transistor core runs
2.2 us with the discriminator front end running until 1.9 us. Locked at every corner: every
|t_fb - t_ref| of the window 1.3-2.2 us under 150 ps, static phase error its mean (largest 37 / 76 / 106 ps at tt / ss_hot /
ff_cold), vctrl 0.570 / 0.542 / 0.592 V, lock reached 0.27 / 0.68 / 0.88 us after the release,
clk_out 0.9500 / 0.9501 / 0.9499 GHz. Power is the supply's mean over 1.9-2.2 us with `ten` low
(self-test idle): 1.84 / 1.44 / 2.41 mW. spur_dbc comes from the period sequence of clk_out (its
edge-time residual at fref, narrowband FM); from vctrl's ripple and the measured gain it reads
-65.7 / -54.5 / -51.7 dBc. The discriminator's bits sampled on ref's falling edges over 30 locked
periods: 0 / 15 / 11 ones (at tt the reference samples the divide-by-2 during its transition in
integer lock and q stays 0, docs/failures.md; in integer lock the discriminator carries no
information, its test-mode use is not built yet). Loop run wall time (one thread, three corners side
by side with the other benches): 30 / 24 / 33 min, over the project's 25 min (`signoff/pending`).

![tuning curves](docs/tuning.png)
![lock transient](docs/lock.png)

## Commands

Main job, the whole transistor loop at the typical corner and its figures:

    make loop

Tests (the behavioural loop, then the whole sign-off, then the list of what is not met):

    make test

`.ci/run` installs what the project uses and runs `make test`. Sign-off is `signoff`, a tool this
project needs on the machine (`signoff help`); only a last line `SIGNOFF PASS` is signed off. Until
every row is built and met, `make test` ends on `SIGNOFF OPEN` and prints `signoff/pending`, the one
list of what is not met.

CI: `bash .ci/run` on a clean clone of 6958179 took 44 min 55 s of wall time on 8 cores (160 min of
CPU), 2026-12-20, and ended `tests: 2 passed, 0 failed` with `SIGNOFF OPEN` (every failing row is in
`signoff/pending`). The three loop runs take 24-33 min each and the block benches 1-8 min each; on a
2-core machine the same CPU time would need about 80-90 min, which was not run.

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
