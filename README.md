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
   pll_logic (50 MHz): sequencer, band search, lock detector, reference check on fb, registers,
   stimulus, self-test chain (decoder, CIC, bandpass, envelope), bandwidth trim ─► p, b, c, pre, en, ten
                                                      status ─► lock, ready, ref_lost, lock_fail
```

The analog blocks are hand-written SPICE on sg13_lv devices, rppd and cap_cmim. Five blocks are
drawn: the ring, the divider, the discriminator front end, the PFD and the charge pump
(`layout/ring.py`, `layout/mmd.py`, `layout/sdfd.py`, `layout/pfd.py`, `layout/cp.py`), and every
bench simulates their extractions. The filter, bias and output buffer are schematics with estimated
wire loads. The logic is SystemVerilog (`rtl/`). The loop model (`model/`)
is an event-driven C++ simulation around the Verilated logic, with parameters measured by bench
`blocks` from the block netlists at the same corner (`doc/model.md`).

## Results

Every table in this section is written by `benches/datasheet_rows.py` from one whole CI run, `bash
.ci/run` on a clean clone of commit bc3a126 (2026-12-23, 8 cores, empty HOME), and names it. Each figure says where it comes
from: the extracted ring, divider, front end, PFD and pump with schematics of the other blocks (transistor benches), the model (bench
`blocks`, the C++ model around the Verilated logic with block parameters measured in the same bench
at that corner), a fitted run (bench `loop`'s settling run at ss_hot and ff_cold, whose oscillator and
divider are behavioural, fitted to that run's tuning decks) or an estimate (bench `noise`). The
verdicts of that run are in the CI section below.

### Rows of the specification

<!-- rows: begin -->
Every figure below comes from the CI run of bc3a126 (written by `benches/datasheet_rows.py`).

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| osc_fmin | <= 0.5 GHz | 0.3056 / 0.2975 | 0.241 / 0.2329 | 0.3907 / 0.365 | 0.1093 | extracted ring |
| osc_fmax | >= 1 GHz | 1.789 / 1.682 | 1.292 / 1.212 | 2.442 / 2.271 | 0.2121 | extracted ring |
| band_overlap | >= 5 % | 37.98 / 22.17 | 28.83 / 19.33 | 40.04 / 19.58 | 14.33 | extracted ring |
| static_phase_error | <= 100 ps | 14.48 | withheld | 13.78 | 85.52 | transistors, drawn blocks extracted |
| lock_start_error | >= 1 ns | 1.493 | 1.497 | 1.492 | 0.492 | transistors, drawn blocks extracted |
| lock_tt | >= 1 | 1 |  |  | 0 | transistors, drawn blocks extracted |
| lock_every_corner | >= 1 | 1 | 1 | 1 | 0 | transistors, drawn blocks extracted |
| ref_spur | <= -33 dBc |  | -62.89 |  | 29.89 | transistors, drawn blocks extracted |
| power | <= 14 mW | 3.267 |  |  | 10.73 | transistors, drawn blocks extracted |
| model_agreement | <= 20 % | 2.973 | 3.96 | 2.433 | 16.04 | transistors, drawn blocks extracted |
| jitter | <= 15 ps |  | 5.705 |  | 9.295 | estimate, extracted ring |
| jitter_stretch (stretch) | <= 10 ps |  | 5.705 |  | 4.295 | estimate, extracted ring |
| bw_n10 | 1.5 to 2.5 MHz | 2.06 | 2.068 | 1.907 | 0.4066 | model |
| bw_n19 | 1.5 to 2.5 MHz | 1.912 | 2.103 | 1.945 | 0.3974 | model |
| peaking_n10 | <= 2 dB | 1.2 | 1.04 | 1.479 | 0.521 | model |
| peaking_n19 | <= 2 dB | 1.263 | 1.029 | 1.458 | 0.542 | model |
| selftest_n10 | <= 15 % | 1 | 2.64 |  | 12.36 | model |
| selftest_n19 | <= 15 % | 1.14 | 3.64 |  | 11.36 | model |
| selftest_n10_stretch (stretch) | <= 8 % | 1 | 2.64 |  | 5.36 | model |
| selftest_n19_stretch (stretch) | <= 8 % | 1.14 | 3.64 |  | 4.36 | model |
| lock_time | <= 20 us | 14.91 | 13.47 | 14.91 | 5.09 | model |
| logic_bench | <= 0 | 0 |  |  | 0 | RTL |
| logic_reset | <= 0 | 0 |  |  | 0 | RTL |
| flow_violations | <= 0 | 0 |  |  | 0 | flow |
| flow_setup_slack | >= 0 ns | 4.963 |  |  | 4.963 | flow |
| flow_hold_slack | >= 0 ns | 0.0647 |  |  | 0.0647 | flow |

Two figures in one cell are the ends of the temperature range (-40 and 125 C). The margin is the least distance to the limit in the row's unit, negative where the row is missed. The sources: the drawn ring's extraction alone (bench osc); the drawn divider's and front end's extractions alone (benches mmd and sdfd); the drawn PFD and pump extracted (bench pfd), the pump extracted with the bias and filter schematics (benches cp, cp_pulse and bias); the other blocks' schematics alone; transistors with the drawn blocks (ring, divider, front end, PFD, pump) extracted and the others as schematics (bench loop: the whole run at tt, and at ss_hot and ff_cold the run started in lock for the static phase error, spur and power and the settling run for lock and the model); an estimate from the extracted ring's sensitivities and device noise (bench noise); the model with block parameters measured at that corner (bench blocks); the RTL (bench logic); the stock flow (bench flow).
<!-- rows: end -->

### Project rows

The block budgets of the architecture, the design-review tests and the mode changes, every row at
every corner unless it names one. A row that misses stands in `signoff/pending` with its reason.

<!-- project rows: begin -->
The project's own rows in the CI run of bc3a126 (written by `benches/datasheet_rows.py`).

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| mmd_div19 | 18.99 to 19.01 | 19 | 19 | 19 | 0.009822 | extracted |
| mmd_div20 | 19.99 to 20.01 | 20 | 20 | 20 | 0.00996 | extracted |
| mmd_div10 | 9.99 to 10.01 | 10 | 10 | 10 | 0.009882 | extracted |
| mmd_r1_near_fb | >= 1 | 1 | 1 | 1 | 0 | extracted |
| mmd_r1_at_ref_fall | >= 1 | 1 | 1 | 1 | 0 | extracted |
| mmd_capture_split | <= 0 | 0 | 0 | 0 | 0 | extracted |
| mmd_alt1516 | <= 0 | 0 | 0 | 0 | 0 | extracted |
| mmd_latency | 2 to 2 | 2 | 2 | 2 | 0 | extracted |
| sdfd_density | 0.45 to 0.55 | 0.5 | 0.5 | 0.5 | 0.05 | extracted |
| sdfd_blind | <= 0 | 0 | 0 | 0 | 0 | extracted |
| sdfd_power | <= 800 uW | 56.24 | 50.36 | 62.34 | 737.7 | extracted |
| cp_match | <= 5 % | 0.6878 | 1.931 | 0.6693 | 3.069 | extracted, bias schematic |
| cp_q10 | <= 5 % | 2.75 | 4.454 | 2.814 | 0.5455 | extracted, bias schematic |
| cp_power | <= 600 uW | 282.4 | 237.1 | 339.1 | 260.9 | extracted, bias schematic |
| cp_match_mc | <= 5 % | 0.606 to 3.568 |  |  | 1.432 | extracted, bias schematic |
| pfd_skew_mc | -20 to 20 ps | 0.861 to 11.45 |  |  | 8.548 | extracted |
| pfd_reset | 150 to 250 ps | 197 | 225.5 | 171.2 | 21.18 | extracted |
| pfd_deadzone | <= 10 ps | 5 | 5 | 5 | 5 | extracted |
| pfd_skew | <= 20 ps | 4.755 | 6.845 | 3.475 | 13.16 | extracted |
| lf_preset | <= 500 ns | 269.1 | 377.5 | 185.1 | 122.5 | schematic |
| bias_settle | <= 1 us | 0.1011 | 0.1245 | 0.07874 | 0.8755 | schematic, pump extracted |
| bias_ivco_settle | <= 1 us | 0.2345 / 0.342 | 0.5727 / 0.44 | 0.1805 / 0.2899 | 0.4273 | schematic, pump extracted |
| bias_ivco_filter | >= 12 dB | 33.33 | 35.03 | 31.59 | 19.59 | schematic, pump extracted |
| bias_powerup | <= 1 mV | 0.002995 / 7.508e-05 | 0.002037 / 0.001347 | 5.978e-05 / 4.06e-05 | 0.997 | schematic, pump extracted |
| bias_powerup_icp | <= 1 % | 0.002949 / 2.532e-05 | 0.004591 / 0.0005689 | 4.583e-05 / 0.0004863 | 0.9954 | schematic, pump extracted |
| bias_icp | 8 to 12 uA | 9.866 / 9.866 | 9.268 / 8.993 | 10.72 / 11.06 | 0.9415 | schematic, pump extracted |
| loop_testmode | <= 2 | 0.02611 |  |  | 1.974 | transistors, drawn blocks extracted |
| selftest_every_n | <= 15 % | 2.22 | 3.75 |  | 11.25 | model |
| trim_margin | >= 1 | 5 | 1 | 3 | 0 | model |
| selftest_flags | <= 0 | 0 | 0 | 0 | 0 | model |
| fallback_bw_low | >= 1.5 MHz | 1.534 | 1.563 | 1.795 | 0.0344 | model |
| fallback_bw_high | <= 2.5 MHz | 2.365 | 1.83 | 2.436 | 0.0644 | model |
| word_capture | >= 1 ns | 5.184 | 4.978 | 4.829 | 3.829 | model |
| ready_phase_error | <= 150 ps | 4.33 | 23.92 | 41.14 | 108.9 | model |
| ready_frequency_error | <= 100 ppm | 1.47 | 5.27 | 0.06 | 94.73 | model |
| bw_cal_auto_clear_low | >= 1.5 MHz | 1.534 | 1.563 | 1.795 | 0.0344 | model |
| bw_cal_auto_clear_high | <= 2.5 MHz | 2.365 | 1.83 | 2.436 | 0.0644 | model |
| peaking_cal_auto_clear | <= 2 dB | 1.476 | 1.255 | 1.545 | 0.455 | model |
| ref_lost_lock_low | <= 2 us | 0.273 | 0.286 | 0.279 | 1.714 | model |
| ref_return_relock | <= 20 us | 13.96 | 12.52 | 13.96 | 6.04 | model |
| ref_lost_flag | <= 0 | 0 | 0 | 0 | 0 | model |
| noise_front_end | <= 4 ps |  | 3.769 |  | 0.2308 | estimate, extracted ring |
<!-- project rows: end -->

### Loop runs (bench loop)

<!-- loop: begin -->
From bench `loop` of the CI run of bc3a126 (written by `benches/datasheet_rows.py`). At tt the whole run on transistors; at ss_hot and ff_cold the fitted settling run and the runs started in lock.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vpre (V) | 4, 0.577 | 6, 0.559 | 2, 0.607 |
| release: ring frequency error, divider late (ns) | -8.12 %, 1.493 | -8.09 %, 1.497 | -6.53 %, 1.492 |
| largest phase error (ns) | 9.28 | 12.36 (fitted) | 6.07 |
| under 150 ps from (us after the release) | 1.83 | 2.11 (fitted) | 1.45 |
| static phase error (ps) | 14.5 (whole run) | withheld, 34.8 (fitted) | 13.8 (whole run) |
| its two windows, earlier / later (ps), within 5 ps | -14.3 / -14.5, agree | -27.7 / -18.6, differ | 11.3 / 13.8, agree |
| spur (dBc) | -62.3 | -62.9 | -67.5 |
| power (mW, ten high) | 3.27 | 2.58 | 4.19 |
| model: share of the largest / of the start error (%) | 2.97 / 18.5 | 3.96 / 32.7 | 2.43 / 9.9 |
| run started in lock: ck edges in 10 cycles, right signs | test mode: 15 ones against 13 + 1.97 ring cycles of phase | 190, 8 of 8 | 190, 6 of 6 |
| wall time: whole or fitted run, runs in lock, bench (min) | 34.5, 9.2, 36.3 | 6.0, 2.1, 12.4, 22.3 | 6.1, 2.7, 13.8, 32.2 |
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
phase error is judged only where two successive 10-cycle windows of the run agree within 5 ps and
begin at least five of the loop's slow time constants after the release (the loop's time constants
come from this corner's own R1, C1, C2, Icp and Kvco), and the spur and power of that window are
withheld with it. The bench prints both tests, C1's drift over the window and the net pump current
it implies. The power is measured with the discriminator running, so it bounds the self-test-idle
power from above. Beside it a second transistor run starts in lock and dithers p in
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
the phase error's sign in every cycle whose error passes 50 ps. A second run from the same start with
the edges aligned lasts five of the corner's slow time constants and then the 20 judged cycles, and
the static phase error, the spur and the power come from those. The spur row takes the larger of the period-sequence and
vctrl-ripple estimates. The model is compared with the settling run.

The model's agreement (row model_agreement) is the largest difference of the per-cycle phase error as
a share of the transistor run's largest phase error, because the step from vpre is a frequency step
and a phase step together; `model_err_start_pct` gives the same difference as a share of the 1.5 ns
start error alone. The model's pump delivers Icp x width in every pulse, while the transistor pump
delivers a little less in the long pulses of a pull-in (row cp_q10), so the model corrects a few
percent faster.

### Mode changes (bench blocks, model)

<!-- modes: begin -->
From bench `blocks` of the CI run of bc3a126: the model with the Verilated logic and the corner's block parameters (written by `benches/datasheet_rows.py`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset released to `lock`, cold start with the band search, worst of N = 10 and 19 | 14.91 us | 13.47 us | 14.91 us |
| `lock` to `ready` with `cal_auto` clear | 2.56 us | 2.56 us | 2.56 us |
| `lock` to the last reference cycle outside 150 ps or 100 ppm, worst of every N | 0.00 us | 0.00 us | 0.00 us |
| `busy` falling (exit ramp over) to `ready` | 2.56 us | 2.56 us | 2.56 us |
| `busy` falling to the last reference cycle outside 150 ps or 100 ppm, worst of every N | 0.76 us | 0.86 us | 0.40 us |
| largest phase error from the first cycle after `ready` rises, worst of every N (after lock, after a self-test, after a lost reference's return) | 4.3 ps | 23.9 ps | 41.1 ps |
| largest frequency error over a reference period in the same windows | 1.5 ppm | 5.3 ppm | 0.1 ppm |
| bandwidth at the code a search leaves (`cal_auto` clear), least of every N | 1.534 MHz | 1.563 MHz | 1.795 MHz |
| the same, largest of every N | 2.365 MHz | 1.830 MHz | 2.436 MHz |
| last reference edge to `lock` and `ready` low, worst of every N | 0.273 us | 0.286 us | 0.279 us |
| the reference's first edge back to `lock`, worst of every N | 13.96 us | 12.52 us | 13.96 us |
| the same to `ready` | 16.52 us | 15.08 us | 16.52 us |
| highest rate of `fb` at the logic, in every session of every N | 87.6 MHz | 67.2 MHz | 125.8 MHz |
<!-- modes: end -->

What `lock` and `ready` do at each change of mode, and the sequencer's timing, are in the datasheet.

### Self-test and trim at every N (bench blocks, model)

<!-- every n: begin -->
From bench `blocks` of the CI run of bc3a126: the model with the Verilated logic and the corner's block parameters. Each cell gives the band, the trimmed code, the self-test's reading in MHz and its error against the model's f3 in percent (written by `benches/datasheet_rows.py`).

| N | Output (GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 10 | 0.50 | 1, 5, 2.081 (1.00 %) | 3, 7, 2.013 (2.64 %) | 0, 3, 2.017 (5.79 %) |
| 11 | 0.55 | 1, 6, 2.000 (1.16 %) | 3, 9, 1.941 (3.75 %) | 0, 3, 1.855 (5.92 %) |
| 12 | 0.60 | 2, 5, 1.993 (1.79 %) | 4, 7, 1.916 (0.65 %) | 0, 4, 1.960 (1.26 %) |
| 13 | 0.65 | 2, 6, 1.932 (1.64 %) | 4, 10, 2.054 (2.67 %) | 0, 5, 2.062 (3.39 %) |
| 14 | 0.70 | 3, 5, 1.957 (2.22 %) | 5, 8, 2.031 (1.48 %) | 1, 4, 1.931 (0.57 %) |
| 15 | 0.75 | 3, 6, 1.945 (1.62 %) | 5, 9, 2.005 (1.79 %) | 1, 5, 2.000 (0.36 %) |
| 16 | 0.80 | 3, 8, 2.075 (0.49 %) | 5, 12, 1.938 (3.34 %) | 1, 6, 2.058 (0.45 %) |
| 17 | 0.85 | 4, 6, 2.045 (1.51 %) | 6, 9, 2.057 (0.04 %) | 2, 4, 1.830 (1.94 %) |
| 18 | 0.90 | 4, 7, 1.994 (1.09 %) | 6, 10, 1.954 (1.45 %) | 2, 5, 1.913 (1.58 %) |
| 19 | 0.95 | 4, 8, 1.934 (1.14 %) | 6, 14, 2.026 (3.64 %) | 2, 6, 1.976 (1.59 %) |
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
d43e056) and meet every row there, benches mmd and sdfd on the drawn divider and front end (clean
clones of 53eeae2 and d822d3a), and benches pfd, cp, cp_pulse and bias on the drawn PFD and pump
(clean clones of f9570e9 and 5566e85), where no bench fell back to ngspice's transient start. The
pump's 10 ns charge at ff_hot_low and ss_bcs (8.19 and 8.56 % against 5 %), the divider's capture
aperture (at ff_hot_low and fs on its extraction) and the fallback code at ff_wcs, N = 16 stand in
`signoff/pending`.

### Drawn ring (`signoff/ring.toml`, bench osc on `benches/osc_fmax.sp`)

`layout/ring.py` is a KLayout script run in batch that draws the ring from IHP's PCells, reading the
device sizes from `blocks/ring.spice`. The devices sit in an NMOS row and two PMOS rows, each stage
with its bank right below it (the fixed cmim and seven elements on a shared Metal5 plate, each switch
above its capacitor). Every net has its own Metal4 track in one channel between the rows, reached by
Metal3 stubs, and each ring node has a short local track and a short input track joined on
TopMetal2, so the three nodes see the same wiring. The placement and the tracks are written for this
cell. The GDS is built into `build/` by `make layout` and never committed.

| Figure (CI run of 0930ef7, `signoff run signoff/ring.toml` on one core) | Value |
|---|---|
| DRC, the kit's KLayout deck | 0 violations (13 s) |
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

### Drawn divider and front end (`signoff/mmd.toml`, `signoff/sdfd.toml`)

`layout/mmd.py` and `layout/sdfd.py` draw the two blocks of the speed path in the same manner, with
the device-level drawing they share with nothing else in `layout/draw.py`. The divider's schematic is
a set of small subcircuits: the TSPC flop's tail, its first stages by function, the 2/3 cell (cells 1
and 2 are one cell, in true form, with the mod input inverted inside), the end cell with the range
extension, and the word bit. The script draws the 2/3 cell once and places it twice, and the word
bit once and places it five times, in five strips of an NMOS row, a channel and a PMOS row; nets
that join strips rise on Metal5. ck enters cell 0 between its two flops and the retiming flop, and
the fast nets have short tracks kept apart from one another. The front end is one strip: the toggle
(a copy of the divider's first state flop) with the sampler's buffer and input pair beside it, the
sense amplifier's pair symmetric about its axis, then the latch and the synchroniser.

| Figure (CI run of 0930ef7, one core) | Divider (`signoff/mmd.toml`) | Front end (`signoff/sdfd.toml`) |
|---|---|---|
| DRC, the kit's KLayout deck | 0 violations | 0 violations |
| LVS, netgen | match, 206 devices | match, 65 devices (the tail drawn as two halves) |
| Area | 2433 um2 (51.5 x 47.2 um) | 763 um2 (77.7 x 9.8 um) |
| Wiring capacitance (signoff's wiring_fF) | 409 fF | 145 fF |
| Locked row, worst of tt, ss_hot, ff_cold | mmd_div20_extracted 20.000 | sdfd_blind_extracted 0 |
| Fault caught by LVS | mmd_riser_via_missing | sdfd_stub_via_missing |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

On the extractions every divider and front-end row of `signoff/javspecpll.toml` is met at the three
corners in the same run, and the loop, self-test and jitter rows with them (the tables above). The
wiring costs the divider speed and both blocks power:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Divider power, extracted / schematic (uW) | 136.5 / 65.7 | 122.7 / 58.3 | 152.1 / 74.8 |
| fb delay from ck, extracted / schematic (ps) | 239 / 120 | 348 / 168 | 175 / 90 |
| Front-end power with ten high, extracted / schematic (uW) | 56.2 / 19.1 | 50.4 / 17.1 | 62.3 / 21.6 |
| Front-end power, extracted to schematic | 2.94 | 2.95 | 2.88 |

Extracted figures are from benches mmd and sdfd of the CI run of 0930ef7; schematic figures from
`signoff sim signoff/javspecpll.toml BENCH --corner C --schematic` on 07259b0, whose schematics the
drawing has not changed. At ss_hot the extracted divider's highest input frequency is 1.850 GHz
against the schematic's 2.950 GHz at N = 20, a ratio of 0.63 (`make mmd-fmax`,
`doc/results/mmd_fmax.md`); the limit is the mod path from q10 through cell 1's mod flop back to
cell 0's swallow flop, with 20 and 8 fF of wiring on q10 and m1. Every corner and crossing still
divides 19 correctly at 1.3 GHz.

### Drawn PFD and pump (`signoff/pfd.toml`, `signoff/cp.toml`)

`layout/pfd.py` and `layout/cp.py` draw the two blocks in the manner of the divider, with the
device-level drawing of `layout/draw.py`. The PFD is two mirrored strips of one flop side each
about a reset strip, whose delay resistor XRD lies in four stacked pieces. The pump is sixteen rows
about two well edges: the NMOS sink array at the bottom, the steering switches, cascodes and code
bits beside the first well edge, the PMOS source array, and the followers and servo about the second.
Both arrays are common-centroid (each leg's and the replica's cells about the array's centre, a
dummy at each row end), A2's pairs are split in halves about their axis, the steering switches open
the two rows about the channel that vctrl and the switch drives enter from the left edge, and the
drives keep a free track from sp, sn and vctrl. The eight MIM capacitors lie over the rows on plates of their own supply.

| Figure (CI run of bc3a126, one core) | PFD (`signoff/pfd.toml`) | Pump (`signoff/cp.toml`) |
|---|---|---|
| DRC, the kit's KLayout deck | 0 violations | 0 violations |
| LVS, netgen | match | match (dummies dropped) |
| Area | 1132 um2 (37.7 x 30.1 um) | 7058 um2 (87.7 x 80.5 um) |
| Wiring capacitance (signoff's wiring_fF) | 151 fF | 1521 fF |
| Locked row, worst of tt, ss_hot, ff_cold | pfd_reset_extracted 227.9 ps (150-250) | cp_q10_extracted 1.94 % (at most 5) |
| Fault caught by LVS | pfd_tap_riser_short | cp_dump_cap_island_missing |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

The drawn blocks against their schematics, at tt / ss_hot / ff_cold:

| Figure | Extracted | Schematic |
|---|---|---|
| PFD reset overlap, `benches/pfd_reset.sp` (ps) | 198.7 / 227.9 / 172.4 | 160.7 / 176.4 / 145.2 |
| PFD reset overlap with the pump, bench pfd (ps) | 197.0 / 225.5 / 171.2 | 160.8 / 176.6 / 145.2 |
| Pump's 10 ns charge at 0.45, 0.6 and 0.75 V held, `benches/cp_q10.sp` (%) | 1.27 / 1.94 / 1.19 | 1.14 / 1.42 / 0.69 |
| Pump's 10 ns charge into the filter at 0.45 V, vpre, 0.75 V, bench cp_pulse (%) | 2.75 / 4.45 / 2.81 | 2.01 / 3.22 / 2.46 |
| Pump's UP/DN match over codes and 0.3-0.9 V, bench cp (%) | 0.69 / 1.93 / 0.67 | 0.44 / 2.21 / 0.37 |
| Pump power, bench cp (uW) | 282 / 237 / 339 | 258 / 226 / 318 |

Extracted figures are from the CI run of bc3a126; schematic figures from `signoff sim CONFIG BENCH
--corner C --schematic` in a clean clone of 5566e85, whose pump and PFD are the ones drawn. The
PFD's reset delay XRD was cut from 60u to 51u for the drawn loop's wiring, so its schematic now reads
145 ps at ff_cold, under the row, and the row is judged on the extraction. The wiring moves the
pump's held charge error by 0.1 to 0.5 points and its charge into the filter by 0.4 to 1.2 points;
at ss_hot from 0.75 V the extracted pump is 0.55 points inside the row. At the two 125 C crossings
with bcs passives it misses (D8 in the review, `signoff/pending`: crossing_cp_q10), and at ss_hot
the static phase error was withheld on these extractions (`signoff/pending`:
javspecpll:spec:static_phase_error).

### Jitter estimate (bench noise, ss_hot)

Bench `noise` estimates the integrated jitter at 0.95 GHz (N = 19) from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis. Charge kicks spread over one cycle give
each ring node's impulse sensitivity, `.noise` at twelve bias points over the cycle gives the
inverters' noise, and `.noise` at ivco and nbn gives the current front end and the bias block, referred
through the ring's measured gain to each net. The pump, R1 and the reference path (its node noise at
the PFD inputs through the edge slope) are shaped by the model's closed-loop H(f) at the trimmed code,
and the ring's sources by 1 - H(f).

<!-- noise: begin -->
From bench `noise` at ss_hot of the CI run of bc3a126, an estimate on the extracted ring: the loop in band 6 at vctrl 0.693 V with the trimmed code 14 (f3 2.10 MHz). Written by `benches/datasheet_rows.py`.

| Source | Jitter, ps rms |
|---|---|
| Ring inverters | 3.80 |
| Ring current front end (V-to-I, sum diode, mirrors, headers, footers) | 3.68 |
| Bias block through ivco | 0.83 |
| Front end and bias together (row noise_front_end) | 3.77 |
| Pump | 1.43 |
| R1 | 1.36 |
| Reference path | 0.10 |
| Total (row jitter) | 5.70 |
<!-- noise: end -->

The front end and the bias stay near the architecture's 4 ps share (row noise_front_end). The headers
and footers sit in triode, and their own thermal noise is the floor of this topology
(`doc/failures.md`). Before the repair the same bench gave 15.6 ps at ss_hot on the schematic ring, of
which the front end 13.5 ps and the bias through ivco 6.5 ps.

![phase noise by source](doc/phase_noise.png)
![ring layout](doc/layout_ring.png)
![divider layout](doc/layout_mmd.png)
![front-end layout](doc/layout_sdfd.png)
![PFD layout](doc/layout_pfd.png)
![pump layout](doc/layout_cp.png)

The tuning curves (bench osc, extracted ring), the lock transient (bench loop at tt, the whole run
from the preset at vpre against the model's release) and the self-test's readings against the
model's abs(H) (bench blocks at tt) are drawn by `benches/plots.py` (`make plots`), and the phase
noise by `benches/noise.py --copy-plot`, all from the CI run of bc3a126; the layouts by their
scripts (`make layout-plots`).

![tuning curves](doc/tuning.png)
![lock transient](doc/lock.png)
![self-test readings](doc/selftest.png)

## Registers and pins

The pins of `pll_core` and `pll_logic`, the connection that joins them, the registers, the modes and
the status bits are in the datasheet (`doc/datasheet.md`). Reset leaves N = 19 and `cal_auto` set,
so the PLL locks and trims itself after reset, and `ready` tells the SoC when `clk_out` may be used.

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
loop` and `make test` are the bench loop at tt (36 min) and the whole CI run (59 min) of bc3a126, and
the times marked "in CI" are the benches' own in the CI run of 0930ef7 unless named.

| Command | What it runs | Time |
|---|---|---|
| `make behavioural` | the first closed loop, on behavioural blocks; needs ngspice alone (no kit, venv or other tool) | 10 s |
| `make model` | the model and the logic's bench, built with Verilator | 20 s |
| `make model-test` | the model's C++ tests | 35 s (15 s after `make model`) |
| `make layout` | every drawn block's GDS and merged extraction (ring, divider, front end, PFD, pump), in `build/` | 25 s |
| `make layout-plots` | the layout plots `doc/layout_ring.png`, `doc/layout_mmd.png`, `doc/layout_sdfd.png`, `doc/layout_pfd.png`, `doc/layout_cp.png` | not timed |
| `make mmd-fmax` | the divider's highest input frequency at ss_hot, extracted and schematic, into `doc/results/mmd_fmax.md` | 6 min on 2 cores |
| `make logic` | the logic's self-checking bench around the model and its reset test | 1.5 min |
| `make bench BENCH=osc CORNER=tt` | one bench at one corner, in `build/run/osc-tt` | 2 min |
| `make blocks CORNER=tt` | block parameters and the model's bandwidth, self-test, lock and mode-change figures at every N | 7 min in CI |
| `make flow` | the logic through the stock OpenROAD flow on two cores, judged at slow and fast in `build/run/flow` | 19 min in CI |
| `make sweep-n` | bench `blocks` at every corner afresh, then the model at N = 10 to 19, into `doc/results/sweep_n.csv` | 14 min on 3 cores |
| `make sweep-n-transistor` | bench loop at N = 10, 14 and 19 at tt, into `doc/results/sweep_n_transistor.csv` | 48 min on 3 cores |
| `make temperature-swing` | the drawn ring and its bias over -40 to 125 C at a fixed band, into `doc/results/temperature_swing.csv` | 28 min on one core (131d8ee) |
| `make plots` | tuning, lock and self-test plots from the last `make test` | not timed |
| `make bench BENCH=noise CORNER=ss_hot` | the jitter estimate with each source's share and a phase-noise plot in the run folder | 10 min in CI |
| `python3 benches/noise.py --copy-plot RUN` | copies a noise run's plot to `doc/phase_noise.png` | not timed |
| `signoff run signoff/ring.toml` | the drawn ring's DRC, LVS, extraction and its row (likewise `mmd.toml`, `sdfd.toml`, `pfd.toml`, `cp.toml`) | about 2, 3 and 8 min on one core; pfd 1 min and cp 26 min on one core in the CI run of bc3a126 |
| `signoff sim benches/crossings.toml BENCH --corner sf` | a block bench at a crossing of the ranges (outside CI) | not timed |

`.ci/run` installs any Debian package that is missing, by name, and runs `make test`, which draws
every drawn block and runs every configuration (`signoff/javspecpll.toml`, and `signoff/ring.toml`,
`signoff/mmd.toml`, `signoff/sdfd.toml`, `signoff/pfd.toml` and `signoff/cp.toml` one after another on
one core beside it). It ends with CI's wall time and CPU time (user and system, children included), also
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

`bash .ci/run` on a clean clone of bc3a126 (2026-12-23, 8 cores, empty HOME) took 59 min of wall
time (3540 s) and 364 min of CPU (21618 s user, 212 s system, children included), as it printed at
its end: within the 60 min limit, with one minute to spare, and well over the 30 min aim. The tests
passed, 5 of 5. `signoff run signoff/javspecpll.toml` ended `SIGNOFF OPEN` (spec 64 of 65 items,
3013 s; faults 3 of 3, 452 s): the one open item is `static_phase_error`, withheld at ss_hot on the
extracted pump and PFD (`signoff/pending`). `signoff/ring.toml`, `signoff/mmd.toml`,
`signoff/sdfd.toml`, `signoff/pfd.toml` and `signoff/cp.toml`, run one after another on one core
beside it, each ended `SIGNOFF PASS` with its fault caught; the pump's took 26 min there (DRC 372 s,
its bench at three corners 1156 s). The loop bench at tt is the longest path (36 min, 30 min on the
schematic pump and PFD in the CI run of 0930ef7). The commits after bc3a126 change documents,
generated tables and the document generator `benches/datasheet_rows.py` only.

The CI run of 68902c2 before it (53 min) failed on three items, mended in bc3a126 (`doc/failures.md`,
tests). `signoff run --release` was not run on this change: the release bars need an empty pending
list, and javspecpll's configuration is open. The last release runs, on 0930ef7, ended `SIGNOFF PASS`
on ring, mmd, sdfd and javspecpll.

The rows of `signoff/pending` without a colon in their key are the project's own and are not judged
by either kind of run.

Only a last line `SIGNOFF PASS` is signed off; what is not met is on `signoff/pending`.

## Repository

- `blocks/`: one SPICE subcircuit a block and `pll_core.spice` joining them.
- `benches/`: ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`), the
  pump's pulse bench `cp_pulse.sp`, and `osc_fmax.sp`, `mmd_div20.sp`, `pfd_reset.sp` and `cp_q10.sp`
  for the drawn blocks' own rows, the command benches `blocks.py`, `pll.py` (bench `loop`),
  `noise.py` and `logic.sh`, the core-slot pool they share (`slots.py`), the Icarus benches of the
  logic, the behavioural stand-ins and loop, `crossings.toml` and `plots.py`; the sweeps
  (`sweep_n.py`, `sweep_n_transistor.py`, `temperature_swing.py`) and the generators of documents
  (`selftest_table.py`, `datasheet_rows.py`, `device_area.py`, `mmd_fmax.py`, `crossings_table.py`).
- `rtl/`: the logic, one module a file (`files.f` lists them).
- `flow/`: the logic's stock OpenROAD flow: its configuration, constraints and the script `run.sh`
  that bench `flow` runs.
- `model/`: the loop model, its logic bench and its C++ tests.
- `layout/`: the KLayout script of each drawn block (`ring.py`, `mmd.py`, `sdfd.py`, `pfd.py`,
  `cp.py`), the device-level drawing that all but the ring's script share (`draw.py`) and the finger
  merge of the extractions.
- `signoff/`: the configurations (`javspecpll.toml` and one for each drawn block), the locked limits
  and `pending`.
- `tests/`: the test command, the cases the project writes (`cases/`) and the faults' patches.
- `doc/`: the datasheet (`datasheet.md`), design failures (`failures.md`), the review table
  (`design_review.rst`), the model's note, results of runs made outside CI (`results/`) and plots.
