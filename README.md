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
.ci/run` on a clean clone of commit 38d67ca (2026-12-23, 8 cores, empty HOME), and names it. Each figure says where it comes
from: the extracted ring, divider, front end, PFD and pump with schematics of the other blocks (transistor benches), the model (bench
`blocks`, the C++ model around the Verilated logic with block parameters measured in the same bench
at that corner), a fitted run (bench `loop`'s settling run at ss_hot and ff_cold, whose oscillator and
divider are behavioural, fitted to that run's tuning decks) or an estimate (bench `noise`). The
verdicts of that run are in the CI section below.

### Rows of the specification

<!-- rows: begin -->
Every figure below comes from the CI run of 38d67ca (written by `benches/datasheet_rows.py`).

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| osc_fmin | <= 0.5 GHz | 0.2942 / 0.286 | 0.2328 / 0.2248 | 0.3742 / 0.349 | 0.1258 | extracted ring |
| osc_fmax | >= 1 GHz | 1.623 / 1.52 | 1.176 / 1.1 | 2.208 / 2.046 | 0.0998 | extracted ring |
| band_overlap | >= 5 % | 42.38 / 26.33 | 32.37 / 22.7 | 45.09 / 24.18 | 17.7 | extracted ring |
| static_phase_error | <= 100 ps | 27.26 | 37.45 | 15.39 | 62.55 | transistors, drawn blocks extracted |
| lock_start_error | >= 1 ns | 1.497 | 1.497 | 1.492 | 0.492 | transistors, drawn blocks extracted |
| lock_tt | >= 1 | 1 |  |  | 0 | transistors, drawn blocks extracted |
| lock_every_corner | >= 1 | 1 | 1 | 1 | 0 | transistors, drawn blocks extracted |
| ref_spur | <= -33 dBc |  | -62.45 |  | 29.45 | transistors, drawn blocks extracted |
| power | <= 14 mW | 3.049 |  |  | 10.95 | transistors, drawn blocks extracted |
| model_agreement | <= 20 % | 6.388 | 5.935 | 1.641 | 13.61 | transistors, drawn blocks extracted |
| jitter | <= 15 ps |  | 6.462 |  | 8.538 | estimate, extracted ring |
| jitter_stretch (stretch) | <= 10 ps |  | 6.462 |  | 3.538 | estimate, extracted ring |
| bw_n10 | 1.5 to 2.5 MHz | 1.93 | 2.069 | 1.855 | 0.3547 | model |
| bw_n19 | 1.5 to 2.5 MHz | 1.863 | 1.965 | 2.003 | 0.3627 | model |
| peaking_n10 | <= 2 dB | 1.255 | 1.039 | 1.509 | 0.491 | model |
| peaking_n19 | <= 2 dB | 1.286 | 1.075 | 1.427 | 0.573 | model |
| selftest_n10 | <= 15 % | 1.66 | 0.54 |  | 13.34 | model |
| selftest_n19 | <= 15 % | 3.13 | 0.3 |  | 11.87 | model |
| selftest_n10_stretch (stretch) | <= 8 % | 1.66 | 0.54 |  | 6.34 | model |
| selftest_n19_stretch (stretch) | <= 8 % | 3.13 | 0.3 |  | 4.87 | model |
| lock_time | <= 20 us | 13.47 | 13.47 | 14.91 | 5.09 | model |
| logic_bench | <= 0 | 0 |  |  | 0 | RTL |
| logic_reset | <= 0 | 0 |  |  | 0 | RTL |
| flow_violations | <= 0 | 0 |  |  | 0 | flow |
| flow_setup_slack | >= 0 ns | 4.845 |  |  | 4.845 | flow |
| flow_hold_slack | >= 0 ns | 0.0679 |  |  | 0.0679 | flow |

Two figures in one cell are the ends of the temperature range (-40 and 125 C). The margin is the least distance to the limit in the row's unit, negative where the row is missed. The sources: the drawn ring's extraction alone (bench osc); the drawn divider's and front end's extractions alone (benches mmd and sdfd); the drawn PFD and pump extracted (bench pfd), the pump extracted with the bias and filter schematics (benches cp, cp_pulse and bias); the other blocks' schematics alone; transistors with the drawn blocks (ring, divider, front end, PFD, pump) extracted and the others as schematics (bench loop: the whole run at tt, and at ss_hot and ff_cold the run started in lock for the static phase error, spur and power and the settling run for lock and the model); an estimate from the extracted ring's sensitivities and device noise (bench noise); the model with block parameters measured at that corner (bench blocks); the RTL (bench logic); the stock flow (bench flow).
<!-- rows: end -->

### Project rows

The block budgets of the architecture, the design-review tests and the mode changes, every row at
every corner unless it names one. A row that misses stands in `signoff/pending` with its reason.

<!-- project rows: begin -->
The project's own rows in the CI run of 38d67ca (written by `benches/datasheet_rows.py`).

| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| mmd_div19 | 18.99 to 19.01 | 19 | 19 | 19 | 0.009834 | extracted |
| mmd_div20 | 19.99 to 20.01 | 20 | 20 | 20 | 0.00999 | extracted |
| mmd_div10 | 9.99 to 10.01 | 10 | 10 | 10 | 0.009873 | extracted |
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
| pfd_skew_mc | -20 to 20 ps | -10.41 to 10.09 |  |  | 9.594 | extracted |
| pfd_reset | 150 to 250 ps | 191.1 | 217.1 | 167.1 | 17.1 | extracted |
| pfd_deadzone | <= 10 ps | 5 | 5 | 5 | 5 | extracted |
| pfd_skew | -20 to 20 ps | -0.769 | -0.652 | -1.733 | 18.27 | extracted |
| ring_hold_drift | <= 10 ppm | 0.3063 | 0.927 | 0.1024 | 9.073 | extracted ring |
| lf_preset | <= 500 ns | 269.1 | 377.5 | 185.1 | 122.5 | schematic |
| bias_settle | <= 1 us | 0.1011 | 0.1245 | 0.07874 | 0.8755 | schematic, pump extracted |
| bias_ivco_settle | <= 1 us | 0.2345 / 0.342 | 0.5727 / 0.44 | 0.1805 / 0.2899 | 0.4273 | schematic, pump extracted |
| bias_ivco_filter | >= 12 dB | 33.33 | 35.03 | 31.59 | 19.59 | schematic, pump extracted |
| bias_powerup | <= 1 mV | 0.002995 / 7.502e-05 | 0.002037 / 0.001347 | 5.989e-05 / 4.095e-05 | 0.997 | schematic, pump extracted |
| bias_powerup_icp | <= 1 % | 0.002949 / 2.53e-05 | 0.004591 / 0.0005689 | 4.583e-05 / 0.0004863 | 0.9954 | schematic, pump extracted |
| bias_icp | 8 to 12 uA | 9.866 / 9.866 | 9.268 / 8.993 | 10.72 / 11.06 | 0.9415 | schematic, pump extracted |
| loop_testmode | <= 2 | 0.1265 |  |  | 1.873 | transistors, drawn blocks extracted |
| selftest_every_n | <= 15 % | 3.57 | 4.06 |  | 10.94 | model |
| trim_margin | >= 1 | 5 | 3 | 3 | 2 | model |
| selftest_flags | <= 0 | 0 | 0 | 0 | 0 | model |
| fallback_bw_low | >= 1.5 MHz | 1.657 | 1.595 | 1.814 | 0.0948 | model |
| fallback_bw_high | <= 2.5 MHz | 2.357 | 1.782 | 2.38 | 0.1197 | model |
| word_capture | >= 1 ns | 4.859 | 4.607 | 5.508 | 3.607 | model |
| ready_phase_error | <= 150 ps | 8.18 | 21.48 | 31.54 | 118.5 | model |
| ready_frequency_error | <= 100 ppm | 2.28 | 4.27 | 0.36 | 95.73 | model |
| bw_cal_auto_clear_low | >= 1.5 MHz | 1.657 | 1.595 | 1.814 | 0.0948 | model |
| bw_cal_auto_clear_high | <= 2.5 MHz | 2.357 | 1.782 | 2.38 | 0.1197 | model |
| peaking_cal_auto_clear | <= 2 dB | 1.396 | 1.237 | 1.534 | 0.466 | model |
| ref_lost_lock_low | <= 2 us | 0.271 | 0.285 | 0.279 | 1.715 | model |
| ref_return_relock | <= 20 us | 13.96 | 12.52 | 13.96 | 6.04 | model |
| ref_lost_flag | <= 0 | 0 | 0 | 0 | 0 | model |
| noise_front_end | <= 4 ps |  | 4.802 |  | -0.8021 | estimate, extracted ring |
<!-- project rows: end -->

### Loop runs (bench loop)

<!-- loop: begin -->
From bench `loop` of the CI run of 38d67ca (written by `benches/datasheet_rows.py`). At tt the whole run on transistors; at ss_hot and ff_cold the fitted settling run and the runs started in lock.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vpre (V) | 5, 0.577 | 7, 0.559 | 3, 0.607 |
| release: ring frequency error, divider late (ns) | 0.67 %, 1.497 | -1.17 %, 1.497 | 4.05 %, 1.492 |
| largest phase error (ns) | 1.50 | 1.84 (fitted) | -3.49 (fitted) |
| under 150 ps from (us after the release) | 1.25 | 1.41 (fitted) | 1.37 (fitted) |
| static phase error (ps) | 27.3 (whole run) | 37.5 (in lock), 29.4 (fitted) | 15.4 (in lock), 15.0 (fitted) |
| its two windows, earlier / later (ps), within 5 ps | -27.7 / -27.3, agree | -37.7 / -37.5, agree | 16.1 / 15.4, agree |
| slow time constant (cycles), time constants from the step to the windows, C1 drift (mV/us) | 20.4, 6.9, -0.0254 | 22.1, 5.0, -0.0086 | 16.3, 5.0, -0.0015 |
| spur (dBc) | -73.3 | -62.5 | -66.4 |
| power (mW, ten high) | 3.05 | 2.42 | 3.89 |
| model: share of the largest / of the start error (%) | 6.39 / 6.4 | 5.93 / 7.3 | 1.64 / 3.8 |
| run started in lock: ck edges in 10 cycles, right signs | test mode: 15 ones against 13 + 1.87 ring cycles of phase | 190, 7 of 7 | 190, 5 of 5 |
| wall time: whole or fitted run, runs in lock, bench (min) | 29.1, 8.0, 32.3 | 5.4, 3.9, 19.0, 34.7 | 5.6, 2.7, 19.9, 37.2 |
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
From bench `blocks` of the CI run of 38d67ca: the model with the Verilated logic and the corner's block parameters (written by `benches/datasheet_rows.py`).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset released to `lock`, cold start with the band search, worst of N = 10 and 19 | 13.47 us | 13.47 us | 14.91 us |
| `lock` to `ready` with `cal_auto` clear | 2.56 us | 2.56 us | 2.56 us |
| `lock` to the last reference cycle outside 150 ps or 100 ppm, worst of every N | 0.00 us | 0.00 us | 0.00 us |
| `busy` falling (exit ramp over) to `ready` | 2.56 us | 2.56 us | 2.56 us |
| `busy` falling to the last reference cycle outside 150 ps or 100 ppm, worst of every N | 0.90 us | 0.72 us | 0.82 us |
| largest phase error from the first cycle after `ready` rises, worst of every N (after lock, after a self-test, after a lost reference's return) | 8.2 ps | 21.5 ps | 31.5 ps |
| largest frequency error over a reference period in the same windows | 2.3 ppm | 4.3 ppm | 0.4 ppm |
| bandwidth at the code a search leaves (`cal_auto` clear), least of every N | 1.657 MHz | 1.595 MHz | 1.814 MHz |
| the same, largest of every N | 2.357 MHz | 1.782 MHz | 2.380 MHz |
| last reference edge to `lock` and `ready` low, worst of every N | 0.271 us | 0.285 us | 0.279 us |
| the reference's first edge back to `lock`, worst of every N | 13.96 us | 12.52 us | 13.96 us |
| the same to `ready` | 16.52 us | 15.08 us | 16.52 us |
| highest rate of `fb` at the logic, in every session of every N | 81.5 MHz | 66.6 MHz | 116.3 MHz |
<!-- modes: end -->

What `lock` and `ready` do at each change of mode, and the sequencer's timing, are in the datasheet.

### Self-test and trim at every N (bench blocks, model)

<!-- every n: begin -->
From bench `blocks` of the CI run of 38d67ca: the model with the Verilated logic and the corner's block parameters. Each cell gives the band, the trimmed code, the self-test's reading in MHz and its error against the model's f3 in percent (written by `benches/datasheet_rows.py`).

| N | Output (GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 10 | 0.50 | 1, 5, 1.962 (1.66 %) | 3, 8, 2.080 (0.54 %) | 0, 3, 1.957 (5.52 %) |
| 11 | 0.55 | 2, 5, 2.094 (2.00 %) | 4, 7, 1.964 (2.46 %) | 0, 3, 1.870 (9.07 %) |
| 12 | 0.60 | 2, 6, 2.054 (1.16 %) | 4, 9, 2.039 (0.36 %) | 0, 4, 1.844 (1.66 %) |
| 13 | 0.65 | 3, 5, 1.997 (1.52 %) | 5, 8, 2.074 (1.71 %) | 0, 5, 1.915 (1.84 %) |
| 14 | 0.70 | 3, 6, 2.039 (2.22 %) | 5, 9, 1.987 (1.29 %) | 1, 5, 2.092 (0.89 %) |
| 15 | 0.75 | 3, 7, 1.922 (0.32 %) | 6, 8, 2.057 (1.00 %) | 1, 5, 1.904 (1.61 %) |
| 16 | 0.80 | 4, 6, 2.073 (2.47 %) | 6, 9, 1.997 (0.47 %) | 2, 4, 1.862 (1.99 %) |
| 17 | 0.85 | 4, 7, 2.036 (3.57 %) | 6, 12, 2.033 (4.06 %) | 2, 5, 1.938 (1.50 %) |
| 18 | 0.90 | 5, 6, 2.078 (3.04 %) | 7, 9, 1.956 (2.53 %) | 2, 6, 2.015 (2.56 %) |
| 19 | 0.95 | 5, 6, 1.921 (3.13 %) | 7, 10, 1.959 (0.30 %) | 3, 5, 2.074 (3.56 %) |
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
(clean clones of f9570e9 and 5566e85), where no bench fell back to ngspice's transient start. With
the plates tied (design review U11) bench osc met every row again at the six crossings (fmax 1.157 to
2.064 GHz, overlap at least 17.2 %), and with the PFD timed on `upb` and `dn` (U2) its skew lay
between -3.8 and +1.4 ps and its overlap between 174 and 205 ps there (runs on the working trees
committed as d9bb147 and 8e90c2a). The pump's 10 ns charge at ff_hot_low and ss_bcs (8.19 and 8.56 %
against 5 %), the divider's capture aperture (at ff_hot_low and fs on its extraction) and the
fallback code at ff_wcs, N = 15 stand in `signoff/pending`.

### Drawn ring (`signoff/ring.toml`, bench osc on `benches/osc_fmax.sp`)

`layout/ring.py` is a KLayout script run in batch that draws the ring from IHP's PCells, reading the
device sizes from `blocks/ring.spice`. The devices sit in an NMOS row and two PMOS rows, each stage
with its bank right below it (the fixed cmim and seven elements on a shared Metal5 plate, each switch
above its capacitor). Every net has its own Metal4 track in one channel between the rows, reached by
Metal3 stubs, and each ring node has a short local track and a short input track joined on
TopMetal2, so the three nodes see the same wiring. The placement and the tracks are written for this
cell. The GDS is built into `build/` by `make layout` and never committed.

| Figure (CI run of 38d67ca, `signoff run signoff/ring.toml` on one core) | Value |
|---|---|
| DRC, the kit's KLayout deck | 0 violations (43 s) |
| LVS, netgen | match |
| Area | 14866 um2 (384.6 x 38.7 um) |
| ring_fmax_extracted, GHz (>= 1.0, worst) | 1.100 (ss_hot, 125 C) |
| Faults | bank_via_missing caught by LVS |
| Verdict | SIGNOFF PASS |

The ring's own row is judged on a one-point deck (band 7, which switches no bank element in, at
0.9 V), which reads the same fmax as the full osc deck within 0.005 %.

Each bank element's plate lies behind its switch. While the element is out, a 0.3u NMOS driven by the
element's complement (seven small inverters beside the band decoder) ties the plate to its ring node,
so the plate holds no charge of its own (design review U11). Before the ties the open plates charged
through the switches' junctions for microseconds: held at a fixed vctrl, the ring moved 29.6 / 210 /
9.0 ppm between the first and last 100 ns of a microsecond (bench ring_hold at tt / ss_hot / ff_cold
on the ring of 472af11), and C1 rose 0.33 mV/us in lock. With the ties it moves 0.31 / 0.93 /
0.10 ppm (row ring_hold_drift, 10 ppm) and C1 drifts -0.025 / -0.009 / -0.0015 mV/us over the loop's
judged windows (CI run of 38d67ca). The tuning decks start with every ring node low, as the runs
started in lock do. The ties load every node: fmax at ss_hot, 125 C fell from 1.212 to 1.100 GHz, so
the loop at ss_hot moved from band 6 to band 7, where it locks at vctrl 0.575 V on less ring current
and the front end's jitter is over its 4 ps share (row noise_front_end, `signoff/pending`); the
drawing grew from 12358 to 14866 um2.

The extraction is capacitance only. Magic writes each finger of a multi-finger device as its own
instance, which simulated 4.5 times slower than the schematic, so `layout/merge_fingers.py` merges
fingers with the same terminals, w and l into one instance with m and the mean diffusion geometry
(449 MOS instances into 122 with the ties; on the first drawing the merged and the flat netlist gave the same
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
--schematic` on the same ring. It is the ring before the plate ties and was not measured again.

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

| Figure (CI run of 38d67ca, one core) | Divider (`signoff/mmd.toml`) | Front end (`signoff/sdfd.toml`) |
|---|---|---|
| DRC, the kit's KLayout deck | 0 violations | 0 violations |
| LVS, netgen | match, 206 devices | match, 65 devices (the tail drawn as two halves) |
| Area | 2433 um2 (51.5 x 47.2 um) | 763 um2 (77.7 x 9.8 um) |
| Wiring capacitance (signoff's wiring_fF) | 409 fF | 145 fF |
| Locked row, worst of tt, ss_hot, ff_cold | mmd_div20_extracted 20.000 | sdfd_blind_extracted 0 |
| Fault caught by LVS | mmd_riser_via_missing | sdfd_stub_via_missing |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

On the extractions every divider and front-end row of `signoff/javspecpll.toml` is met at the three
corners in the CI run of 38d67ca, and the loop, self-test and jitter rows with them (the tables
above). The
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
drives keep a free track from sp, sn and vctrl. The eight MIM capacitors lie over the rows on plates
of their own supply, at least 0.6 um apart where two face each other (the kit's Metal5 rule M5.f).

| Figure (CI run of 38d67ca, one core each) | PFD (`signoff/pfd.toml`) | Pump (`signoff/cp.toml`) |
|---|---|---|
| DRC, the kit's KLayout deck | 0 violations (22 s) | 0 violations (378 s) |
| LVS, netgen | match | match (dummies dropped) |
| Area | 1132 um2 (37.7 x 30.1 um) | 7058 um2 (87.7 x 80.5 um) |
| Wiring capacitance (signoff's wiring_fF) | 156 fF | 1521 fF |
| Locked row at tt, ss_hot, ff_cold | pfd_reset_extracted 191.7 / 217.3 / 168.7 ps (150-250) | cp_q10_extracted 1.27 / 1.94 / 1.19 % (at most 5) |
| Fault caught by LVS | pfd_tap_riser_short | cp_dump_cap_island_missing |
| Verdict | SIGNOFF PASS | SIGNOFF PASS |

UP current reaches vctrl through the switch that `upb` gates, and DN through the one that `dn` gates,
so every PFD row, the pump's charge deck and the model's overlap time UP from `upb`'s fall to its rise
and DN from `dn`'s rise to its fall (design review U2). Timed there, the first drawing's `upb` came
later than `dn` by 32.4 / 45.2 / 21.7 ps (tt / ss_hot / ff_cold, extracted, row 20 ps): `upb` is q
through two inverters and `dn` is q through a transmission gate and one inverter, and the first
inverter's PMOS XPB1 (1u) raised its node slowly on the set edge. XPB1 went to 1.6u, so `upb` falls
as `dn` rises, and the flop's clocked NMOS XNQ1 from 2u to 4u, whose threshold on the reference's slow
edge had led the skew under mismatch; the drawing kept its outline. Bench pfd
prints beside the skew the PFD-and-pump zero-charge offset (the reference-to-divider offset at which
the pump's net charge is zero).

The drawn blocks against their schematics, at tt / ss_hot / ff_cold:

| Figure | Extracted | Schematic |
|---|---|---|
| PFD reset overlap on `upb`/`dn`, `benches/pfd_reset.sp` (ps) | 191.7 / 217.3 / 168.7 | 160.6 at tt |
| PFD reset overlap on `upb`/`dn` with the pump, bench pfd (ps) | 191.1 / 217.1 / 167.1 | not run |
| PFD skew on `upb`/`dn`, bench pfd (ps, row 20) | -0.77 / -0.65 / -1.73 | 10.9 at tt |
| PFD-and-pump zero-charge offset, bench pfd (ps) | -1.7 / -17.5 / +12.8 | not run |
| Pump's 10 ns charge at 0.45, 0.6 and 0.75 V held, `benches/cp_q10.sp` (%) | 1.27 / 1.94 / 1.19 | 1.14 / 1.42 / 0.69 |
| Pump's 10 ns charge into the filter at 0.45 V, vpre, 0.75 V, bench cp_pulse (%) | 2.75 / 4.45 / 2.81 | 2.01 / 3.22 / 2.46 |
| Pump's UP/DN match over codes and 0.3-0.9 V, bench cp (%) | 0.69 / 1.93 / 0.67 | 0.44 / 2.21 / 0.37 |
| Pump power, bench cp (uW) | 282 / 237 / 339 | 258 / 226 / 318 |

Extracted figures are from the CI run of 38d67ca; the pump's schematic figures from `signoff sim
CONFIG BENCH --corner C --schematic` in a clean clone of 5566e85, whose pump is the one drawn, and the
PFD's at tt on the working tree committed as 8e90c2a (its resized schematic). The
PFD's reset delay XRD was cut from 60u to 51u for the drawn loop's wiring, so its schematic now reads
145 ps at ff_cold, under the row, and the row is judged on the extraction. The wiring moves the
pump's held charge error by 0.1 to 0.5 points and its charge into the filter by 0.4 to 1.2 points;
at ss_hot from 0.75 V the extracted pump is 0.55 points inside the row. At the two 125 C crossings
with bcs passives it misses (D8 in the review, `signoff/pending`: crossing_cp_q10). The static phase
error on these extractions is 27.3 / 37.5 / 15.4 ps (bench loop, CI run of 38d67ca).

### Jitter estimate (bench noise, ss_hot)

Bench `noise` estimates the integrated jitter at 0.95 GHz (N = 19) from simulated sensitivities and
device noise, because ngspice has no periodic noise analysis. Charge kicks spread over one cycle give
each ring node's impulse sensitivity, `.noise` at twelve bias points over the cycle gives the
inverters' noise, and `.noise` at ivco and nbn gives the current front end and the bias block, referred
through the ring's measured gain to each net. The pump, R1 and the reference path (its node noise at
the PFD inputs through the edge slope) are shaped by the model's closed-loop H(f) at the trimmed code,
and the ring's sources by 1 - H(f).

<!-- noise: begin -->
From bench `noise` at ss_hot of the CI run of 38d67ca, an estimate on the extracted ring: the loop in band 7 at vctrl 0.575 V with the trimmed code 10 (f3 1.96 MHz). Written by `benches/datasheet_rows.py`.

| Source | Jitter, ps rms |
|---|---|
| Ring inverters | 3.69 |
| Ring current front end (V-to-I, sum diode, mirrors, headers, footers) | 4.66 |
| Bias block through ivco | 1.18 |
| Front end and bias together (row noise_front_end) | 4.80 |
| Pump | 1.40 |
| R1 | 1.76 |
| Reference path | 0.09 |
| Total (row jitter) | 6.46 |
<!-- noise: end -->

The front end and the bias are over the architecture's 4 ps share (row noise_front_end, 4.80 ps,
`signoff/pending`): since the plate ties slowed the ring, the loop at ss_hot locks in band 7 at vctrl
0.575 V on less ring current and trims to a lower bandwidth, where the same bench gave 3.77 ps in band
6 at 0.693 V before (CI run of bc3a126). The largest sources are the sum diode (2.39 ps), the footer
mirror (2.11 and 1.62 ps) and the six headers and footers (about 1.15 ps each, `jitter_by_device.txt`
in the run folder). The headers and footers sit in triode, and their own thermal noise is the floor
of this topology (`doc/failures.md`). Before the repair the same bench gave 15.6 ps at ss_hot on the schematic ring, of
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
noise by `benches/noise.py --copy-plot`, all from the CI run of 38d67ca; the layouts by their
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
typical corner with its block parameters and the model beside it, takes about 35 min:

    make loop

The tests (the behavioural loop, the model's build and C++ tests, the ring's layout, then both
sign-offs and the list of what is not met) take about 64 min on 8 cores:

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
loop` and `make test` are the bench loop at tt (32 min) and the whole CI run (64 min) of 38d67ca, and
the times marked "in CI" are the benches' own in that run.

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
| `make blocks CORNER=tt` | block parameters and the model's bandwidth, self-test, lock and mode-change figures at every N | 9 min in CI |
| `make flow` | the logic through the stock OpenROAD flow on two cores, judged at slow and fast in `build/run/flow` | 18 min in CI |
| `make sweep-n` | bench `blocks` at every corner afresh, then the model at N = 10 to 19, into `doc/results/sweep_n.csv` | 14 min on 3 cores |
| `make sweep-n-transistor` | bench loop at N = 10, 14 and 19 at tt, into `doc/results/sweep_n_transistor.csv` | 48 min on 3 cores |
| `make temperature-swing` | the drawn ring and its bias over -40 to 125 C at a fixed band, into `doc/results/temperature_swing.csv` | 28 min on one core (131d8ee) |
| `make plots` | tuning, lock and self-test plots from the last `make test` | not timed |
| `make bench BENCH=noise CORNER=ss_hot` | the jitter estimate with each source's share and a phase-noise plot in the run folder | 14 min in CI, 3 min alone (d14577d) |
| `python3 benches/noise.py --copy-plot RUN` | copies a noise run's plot to `doc/phase_noise.png` | not timed |
| `signoff run signoff/ring.toml` | the drawn ring's DRC, LVS, extraction and its row (likewise `mmd.toml`, `sdfd.toml`, `pfd.toml`, `cp.toml`) | 1.8, 4.0, 6.0, 0.5 and 18.2 min on one core in CI |
| `signoff sim benches/crossings.toml BENCH --corner sf` | a block bench at a crossing of the ranges (outside CI) | not timed |

`.ci/run` installs any Debian package that is missing, by name, and runs `make test`, which draws
every drawn block and runs every configuration (`signoff/javspecpll.toml`, and `signoff/ring.toml`,
`signoff/mmd.toml`, `signoff/sdfd.toml`, `signoff/pfd.toml` and `signoff/cp.toml` beside it in two
chains, the pump's alone and the other four one after another, on one core each; `tests/run.sh` sizes
the core-slot pool so that the sign-off jobs and the pool never outnumber the cores). It ends with CI's wall time and CPU time (user and system, children included), also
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

`bash .ci/run` on a clean clone of 38d67ca (2026-12-23, 8 cores, empty HOME) took 63.5 min of wall
time (3807 s) and 366 min of CPU (21726 s user, 208 s system, children included), as it printed at
its end. The tests passed, 6 of 6. This is over the 40 min and 260 min that CI must stay within, and
far over the 30 min and 200 min aim (`signoff/pending`: ci_time). `signoff run
signoff/javspecpll.toml` ended `SIGNOFF OPEN` (spec 65 of 66 items, 3225 s; faults 3 of 3, 507 s):
the one open item is noise_front_end at ss_hot (`signoff/pending`). `signoff/ring.toml`,
`signoff/mmd.toml`, `signoff/sdfd.toml`, `signoff/pfd.toml` and `signoff/cp.toml` each ended
`SIGNOFF PASS` with its fault caught, in two chains on one core each beside the main sign-off: the
pump's in 18.2 min, the other four in 12.2 min. `signoff run --release` was not run: the release
bars need an empty pending list.

Where the time went (minutes after the main sign-off's start, from the run folders): the three loop
benches held three of the five sign-off jobs from 2.2 to 34.5 (tt), 37.2 (ss_hot) and 39.9 (ff_cold),
each mostly on one single-thread run (the whole run at tt, 29.1 min; the run started in lock at
ss_hot and ff_cold, 131 and 102 cycles, 19.0 and 19.9 min). The other two jobs ran osc, noise,
blocks, logic, the flow (17.5 min) and mmd one after another, so the decks of the other block
benches waited until 34 to 43 min, and ring_hold at ff_cold (10.8 min) and the nine bias runs ended
the spec at 53.8 min. The faults then reran bench blocks at three corners for c1_half_plates. The CI
run of d14577d before it took 67.6 min and 381 min of CPU on the landing machine and failed on the
lock operating point at ff_cold and on noise_front_end (`doc/failures.md`).

<!-- cpu: begin -->
Processor time of every bench run in the CI run of 38d67ca, written by `benches/cpu_table.py` from its sign-off folders. A command bench prints its simulations' own processor time (`cpu_s`), a deck is one single-thread ngspice run timed from its log's creation to its last write, and a layout check gives its wall time.

| Configuration | Processor time (min) |
|---|---|
| javspecpll | 301.0 |
| cp | 24.1 |
| sdfd | 7.8 |
| mmd | 4.1 |
| ring | 2.2 |
| pfd | 0.5 |
| all | 339.7 |

| Configuration | Bench or check | Runs | Processor time (min) |
|---|---|---|---|
| javspecpll | loop | 3 | 129.8 |
| javspecpll | blocks | 6 | 53.8 |
| javspecpll | ring_hold | 3 | 24.2 |
| javspecpll | mmd | 3 | 18.5 |
| cp | cp | 3 | 17.7 |
| javspecpll | bias | 9 | 16.7 |
| javspecpll | osc | 6 | 15.8 |
| javspecpll | noise | 1 | 14.8 |
| javspecpll | cp_pulse | 3 | 9.3 |
| cp | drc | 1 | 6.3 |
| sdfd | sdfd | 3 | 5.6 |
| javspecpll | sdfd_blind | 3 | 5.1 |
| javspecpll | sdfd | 3 | 4.0 |
| javspecpll | pfd | 3 | 3.8 |
| mmd | mmd | 3 | 3.6 |
| javspecpll | lfbuf | 3 | 2.7 |
| sdfd | drc | 1 | 2.1 |
| ring | osc | 6 | 1.5 |
| javspecpll | cp | 3 | 0.9 |
| javspecpll | cp_match | 13 | 0.9 |
| ring | drc | 1 | 0.7 |
| javspecpll | pfd_skew | 10 | 0.6 |
| pfd | drc | 1 | 0.4 |
| mmd | drc | 1 | 0.3 |
| javspecpll | bias_filter | 6 | 0.2 |
| pfd | pfd | 3 | 0.1 |
| mmd | lvs | 1 | 0.1 |
| mmd | pex | 1 | 0.1 |
| cp | lvs | 1 | 0.0 |
| cp | pex | 1 | 0.0 |
| ring | lvs | 1 | 0.0 |
| ring | pex | 1 | 0.0 |
| sdfd | lvs | 1 | 0.0 |
| sdfd | pex | 1 | 0.0 |
| pfd | lvs | 1 | 0.0 |
| pfd | pex | 1 | 0.0 |
| javspecpll | flow | 1 | 0.0 |
| javspecpll | logic | 2 | 0.0 |

The 12 largest runs:

| Configuration | Bench | Corner or sample | Processor time (min) |
|---|---|---|---|
| javspecpll | loop | tt | 51.4 |
| javspecpll | loop | ff_cold | 41.0 |
| javspecpll | loop | ss_hot | 37.5 |
| javspecpll | noise | ss_hot | 14.8 |
| javspecpll | ring_hold | ff_cold | 10.8 |
| javspecpll | blocks | ff_cold | 10.4 |
| javspecpll | blocks (fault c1_half_plates) | ff_cold | 9.3 |
| javspecpll | blocks | tt | 9.3 |
| javspecpll | blocks (fault c1_half_plates) | tt | 9.0 |
| javspecpll | blocks (fault c1_half_plates) | ss_hot | 8.2 |
| javspecpll | ring_hold | tt | 7.7 |
| javspecpll | blocks | ss_hot | 7.7 |
<!-- cpu: end -->

Benches flow and logic printed `cpu_s = 0` in that run: their shell read `times` in a pipeline's
subshell, which has waited for nothing. Mended after it, `make flow` printed 2113 s (35 min, on two
cores) and `make logic` 85 s on the working tree of 5fe6f7f. A deck's figure in the table is the span
of its single-thread run, which reads a little high while the cores are shared, so the table's total
and the CPU time that CI printed do not add up exactly.

The commits after 38d67ca change documents, the plots and the shell benches' processor-time print
only (`make logic` and `make flow` were run on them). The rows of `signoff/pending` without a colon
in their key are the project's own and are not judged by either kind of run.

Only a last line `SIGNOFF PASS` is signed off; what is not met is on `signoff/pending`.

## Repository

- `blocks/`: one SPICE subcircuit a block and `pll_core.spice` joining them.
- `benches/`: ngspice decks, one a block (`osc`, `bias`, `pfd`, `cp`, `mmd`, `sdfd`, `lfbuf`), the
  pump's pulse bench `cp_pulse.sp`, the held ring `ring_hold.sp`, short decks that measure one sampled
  or faulted figure (`pfd_skew.sp`, `cp_match.sp`, `bias_filter.sp`, `sdfd_blind.sp`) with the pump
  drive and fixtures they share (`cp_drive.spice`, `cp_dc.spice`, `sdfd_dut.spice`), and `osc_fmax.sp`,
  `mmd_div20.sp`, `pfd_reset.sp` and `cp_q10.sp` for the drawn blocks' own rows, the command benches
  `blocks.py`, `pll.py` (bench `loop`), `noise.py` and `logic.sh`, the core-slot pool they share
  (`slots.py`), the shell benches' processor-time print (`cpu_s.sh`), the Icarus benches of the logic,
  the behavioural stand-ins and loop, `crossings.toml` and `plots.py`; the sweeps (`sweep_n.py`,
  `sweep_n_transistor.py`, `temperature_swing.py`) and the generators of documents (`selftest_table.py`,
  `datasheet_rows.py`, `device_area.py`, `mmd_fmax.py`, `crossings_table.py`, `cpu_table.py`).
- `rtl/`: the logic, one module a file (`files.f` lists them).
- `flow/`: the logic's stock OpenROAD flow: its configuration, constraints and the script `run.sh`
  that bench `flow` runs.
- `model/`: the loop model, its logic bench and its C++ tests.
- `layout/`: the KLayout script of each drawn block (`ring.py`, `mmd.py`, `sdfd.py`, `pfd.py`,
  `cp.py`), the device-level drawing that all but the ring's script share (`draw.py`) and the finger
  merge of the extractions.
- `signoff/`: the configurations (`javspecpll.toml` and one for each drawn block), the locked limits
  and `pending`.
- `tests/`: the test command, the cases the project writes (`cases/`), the faults' patches, the loop
  bench's measure tests (`pll_measures_test.py`) and the listed misses (`known_misses`).
- `doc/`: the datasheet (`datasheet.md`), design failures (`failures.md`), the review table
  (`design_review.rst`), the model's note, results of runs made outside CI (`results/`) and plots.
