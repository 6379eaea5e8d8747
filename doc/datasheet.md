# javspecpll datasheet

javspecpll is a transmit clock PLL for a multi-rate serial-link PHY on IHP SG13G2 1.2 V CMOS. From a
50 MHz reference it gives 0.5 to 0.95 GHz (N = 10 to 19) on `clk_out`. The loop is an integer-N
charge-pump PLL with a banded three-stage ring oscillator, a type-II third-order filter and a
multi-modulus divider. The logic picks the ring's band by counting the divider with the loop open,
declares lock, and then measures the closed-loop bandwidth with an on-chip sigma-delta spectral
self-test and trims the pump current so that the bandwidth is 2 MHz at every N and corner (Münker and
Weigel, "Spectral PLL Built-In Self-Test for Integrated RF-Transceivers", 2008).

The IP is delivered as two parts that the SoC joins: `pll_core`, the analog core (SPICE, with the ring,
the divider and the discriminator front end drawn), and `pll_logic`, the synthesisable controller (SystemVerilog) that runs on the reference.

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

## Operation

Reset holds `en` low and `pre` high. The first reference cycle after reset raises `en`, and the bias
starts while `pre` holds the PFD in reset and pulls vctrl to the bias block's vpre (about 0.6 V). The
band search then counts divider edges over 64 reference cycles for each band it tries, with vctrl at
vpre, and keeps the band whose count is nearest N. Every search ends by loading the pump code that
the tables give for its band and N (the fallback code, 1.5 to 2.5 MHz at the corners). `pre` falls
as the loop is released, and `lock` rises once the divider has given 32 ± 1 edges in each of four
32-cycle windows of the reference. `ready` follows 128 cycles (2.56 us) later, once the loop has
settled, and it is the one status bit that says `clk_out` may be used.

With `cal_auto` set (the reset value) every lock is followed by a self-test and trim, so `ready`
rises only after it. The self-test switches the divider between N and N + 1 with a two-tone
sigma-delta stimulus, reads the ring's frequency back through the discriminator (`q`), and takes
abs(H) at the stimulus tones from the decimated stream. The trim steps the pump code one code a
reading from the fallback code towards a closed-loop -3 dB frequency of 2 MHz. The divider's mean is
N + 1/2 during the test, so `clk_out` runs at (N + 1/2) x 50 MHz with the stimulus' tones on it. The
stimulus enters and leaves through ramps of its mean (0 to 1/2 and back, 1024 cycles each), and
`busy` falls when the exit ramp is over. `lock` stays high through the test, because the loop stays
locked to N + 1/2, while `ready` is low.

In lock the detector compares the divider's count with the reference's. Lock is lost when the two
drift apart by two counts. A drift of one count, such as a single divider pulse lost on its way to
the logic, is forgiven once 8192 cycles (164 us) pass without another, so only a lasting frequency
error drops lock. A 1 % error drops it within 200 reference cycles (4 us). A loss presets the filter
and searches again. After three restarts without 82 us of held lock, `lock_fail` is set and the
preset is held until the next write of CTRL.

The logic also watches the reference from the divider's clock. When `fb` has risen 8 times without
a reference edge, `lock` and `ready` fall at once and `ref_lost` is set. The ring keeps running on
its fixed current meanwhile, which clocks the check. When the reference returns, the loop starts
again from the preset, and `ref_lost` stays set until it is cleared.

## Pins

### pll_core

Supplies are `vdd` (1.2 V ± 5 %) and `vss`. Every digital pin is 0 / 1.2 V CMOS. The benches drive
every input through 200 ohm with 200 ps edges and load `clk_out` with 200 fF.

| Pin | Direction | Domain | Driven by | Notes |
|---|---|---|---|---|
| `ref` | in | reference, 50 MHz | SoC reference clock | rail-to-rail square wave; the PFD and the discriminator's sampler use its rising edge, the logic's word launch its falling edge |
| `p0`-`p4` | in | ref, changes on ref's fall | `pll_logic.p` | division ratio; captured by the divider at fb's rise, effective two divider periods later |
| `b0`-`b2` | in | ref, static while locked | `pll_logic.band` | ring band, 0 is the slowest |
| `c0`-`c3` | in | ref, static while locked | `pll_logic.code` | pump current (code + 2) x 2.1 uA |
| `pre` | in | ref | `pll_logic.pre` | high: PFD in reset and vctrl pulled to vpre |
| `en` | in | ref | `pll_logic.en` | low: bias, pump and ring off, ring parked with `ck` low |
| `ten` | in | ref | `pll_logic.ten` | high: discriminator front end on; low in normal operation |
| `clk_out` | out | output clock, N x 50 MHz | obuf | rail-to-rail, sized for 200 fF |
| `fb` | out | divider output, N x 50 MHz / N | mmd | to `pll_logic.fb`; the logic counts it during the band search |
| `q` | out | ref, valid after ref's fall | sdfd synchroniser | parity of the ring's cycle count, to `pll_logic.q` |
| `vctrl` | out | analog | loop filter | observation only; leave open or connect to a high-impedance analog test bus |
| `vdd`, `vss` | supply | | | |

### pll_logic

Every flop runs on `ref_clk` except the band search's 8-bit Gray counter and the reference check's
counter, which run on `fb`. A 3-bit Gray count of the reference crosses into `fb`'s domain through
two flops, and the check's result sets two `ref_clk` flops asynchronously and is released through
them. The register port is synchronous to `ref_clk`. `rst_n` is asynchronous and released through a
two-flop synchroniser.

| Pin | Direction | Width | Domain | Notes |
|---|---|---|---|---|
| `ref_clk` | in | 1 | 50 MHz | the same net as `pll_core.ref` |
| `rst_n` | in | 1 | asynchronous, active low | |
| `fb` | in | 1 | its own clock, fastest during the band search (table below) | from `pll_core.fb` |
| `q` | in | 1 | ref_clk | from `pll_core.q` |
| `addr` | in | 4 | ref_clk | register address |
| `wdata` | in | 16 | ref_clk | write data |
| `we` | in | 1 | ref_clk | write strobe, one cycle |
| `rdata` | out | 16 | ref_clk | read data, combinational from `addr` |
| `p` | out | 5 | ref_clk, falling edge | to `pll_core.p0`-`p4` |
| `band` | out | 3 | ref_clk | to `pll_core.b0`-`b2` |
| `code` | out | 4 | ref_clk | to `pll_core.c0`-`c3` |
| `en`, `pre`, `ten` | out | 1 each | ref_clk | to the pins of the same names |
| `lock` | out | 1 | ref_clk, cleared at once by a lost reference | high while locked, self-test included |
| `ready` | out | 1 | ref_clk, cleared at once by a lost reference | `clk_out` usable: locked at N and settled |
| `ref_lost` | out | 1 | ref_clk, set at once by a lost reference | sticky, cleared by a write of STATUS |
| `lock_fail` | out | 1 | ref_clk | three restarts without held lock |
| `trim_sat` | out | 1 | ref_clk | the trim reached code 0 or 15 without bracketing 2 MHz |
| `meas_bad` | out | 1 | ref_clk | a reading failed its checks, the fallback code is kept |

### Connection

An SoC places `pll_core` beside `pll_logic` and joins them as below. The reference must reach
`pll_core.ref` and `pll_logic.ref_clk` from one net, because the logic changes `p` on ref's falling
edge and reads `q` on its rising edge.

| pll_logic | pll_core | SoC |
|---|---|---|
| `ref_clk` | `ref` | reference clock, 50 MHz |
| `rst_n` | | reset |
| `fb` | `fb` | |
| `q` | `q` | |
| `p[4:0]` | `p4`-`p0` | |
| `band[2:0]` | `b2`-`b0` | |
| `code[3:0]` | `c3`-`c0` | |
| `en`, `pre`, `ten` | `en`, `pre`, `ten` | |
| `addr`, `wdata`, `we`, `rdata` | | register bus |
| `ready` | | PHY ready: `clk_out` may be used |
| `lock`, `ref_lost`, `lock_fail`, `trim_sat`, `meas_bad` | | status or interrupt |
| | `clk_out` | serializer clock |
| | `vctrl` | open or analog test bus |

## Registers

Reset leaves N = 19 and `cal_auto` set, so the PLL locks and trims itself after reset.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CTRL | rw | [4:0] N (10 to 19, reset 19; a value outside is clamped); [5] cal_auto (reset 1), a self-test and trim after every lock; [6] cal_go, write 1 for a self-test and trim once locked (reads 0) |
| 1 | OVR | rw | [0] band_ovr, [3:1] band; [4] code_ovr, [8:5] code |
| 2 | STATUS | ro, bit 14 w1c | [0] lock, [1] lock_fail, [2] trim_sat, [3] meas_bad, [4] busy, [7:5] band, [11:8] code, [13:12] restarts, [14] ref_lost, [15] ready |
| 3 | F3 | ro | last self-test reading referred to normal mode, kHz (0 after a search) |
| 4 | F3_TEST | ro | the same reading in test mode, kHz (0 after a search) |
| 5 | H1 | ro | abs(H(f1)) of the last reading, Q1.15 (0 after a search) |
| 6 | TABLES | ro | [10:0] test-mode gain referral for the present band and N (1024 = 1), [14:11] fallback code |

A write of CTRL sets N, `cal_auto` and `cal_go` together, so a self-test is started by writing the
present N with bits 5 and 6 as wanted (N = 19 with `cal_auto` set and `cal_go`: 0x73). A write of
another N starts again from the preset, and a write of any value while `lock_fail` is set does so
too. A write of the same N outside FAIL changes only `cal_auto` and `cal_go`. A `cal_go` written
before lock waits for it.

OVR acts at once on the pump code and at the next search on the band. With `band_ovr` set the
search is skipped and the written band is used. With `code_ovr` set the written code drives the
pump, and a self-test reads the bandwidth once at that code into F3, without stepping the code. The
test still runs the loop at (N + 1/2) x 50 MHz, so `ready` is low during it.

Writing STATUS with bit 14 set clears `ref_lost`. Other STATUS bits ignore writes.

## Start-up and mode changes

The sequencer's timing from reset, in reference cycles of 20 ns:

| Step | `pre` | `lock` | `ready` | Cycles |
|---|---|---|---|---|
| `rst_n` released, synchroniser | high | low | low | 2 |
| `en` rises on the first cycle, bias wait | high | low | low | 50 |
| preset | high | low | low | 25 |
| band search (3 or 4 counts of 64 cycles, each after an 8-cycle gap) | high | low | low | 217 to 289 |
| release and settling | low | low | low | 250 |
| acquisition (four 32-cycle windows within 32 ± 1) | low | low | low | 128 or more |
| locked, settling | low | high | low | 128 |
| locked and settled (`cal_auto` clear) | low | high | high | |
| self-test (`cal_auto` set): entry ramp, readings, exit ramp | low | high | low | 12.8 to 29.9 ms in all (`doc/results/selftest.md`, CI run of 0930ef7), each ramp 1024 cycles |
| after the exit ramp | low | high | low | 128 |
| locked and trimmed | low | high | high | |

What `lock` and `ready` do at each change of mode:

| Event | `lock` | `ready` | Then |
|---|---|---|---|
| reset | low at once | low at once | start-up as above, N = 19, `cal_auto` set |
| write of another N | low in the next cycle | low in the next cycle | preset, search, lock, `ready` 128 cycles after lock |
| self-test start (lock with `cal_auto`, or `cal_go`) | stays high | low as `busy` rises | `ready` 128 cycles after `busy` falls |
| self-test cut short by a new N or a loss | low | low | F3, F3_TEST, H1, `meas_bad` and `trim_sat` cleared, preset and search |
| loss of lock (drift of two counts) | low | low | preset and search, restart count up by one |
| fourth loss within 82 us of each lock | low | low | `lock_fail`, preset held (FAIL) |
| any write of CTRL in FAIL | low | low | `lock_fail` cleared, preset and search |
| reference stops | low at once, from `fb` | low at once | `ref_lost` set, the ring runs on, `pre` stays as it was |
| reference returns | low | low | preset and search; `ref_lost` stays set |

Every search ends on the fallback code of its band and N, and clears F3, F3_TEST, H1, `meas_bad` and
`trim_sat`, so the status always describes the code in use. With `cal_auto` clear the loop keeps
that code.

The figures of the model with the Verilated logic, at every N:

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

The bounds of 150 ps and 100 ppm are those a serializer's clock must hold. The model's last cycle
outside them comes well before `ready` rises, and nothing outside them is seen from the first cycle
after `ready` rises (rows ready_phase_error and ready_frequency_error of `signoff/javspecpll.toml`).
The logic bench (bench `logic`) runs each event above as a case around the model.

## What the SoC does on each status bit

| Status | Meaning | What the SoC does |
|---|---|---|
| `ready` high | locked at N and settled, no self-test running | use `clk_out` |
| `ready` low | preset, search, acquisition, settling or self-test | hold the serializer; `clk_out` may be off frequency |
| `lock` high, `ready` low | locked, settling, or in a self-test at N + 1/2 (`busy`) | wait for `ready` |
| `busy` high | self-test running, `clk_out` at (N + 1/2) x 50 MHz with the tones | wait for `ready` |
| `meas_bad` high | a reading failed its checks, the fallback code is kept (1.5 to 2.5 MHz at the corners) | read F3 and H1, and write `cal_go` to try again if wanted |
| `trim_sat` high | the 2 MHz code lies outside 0 to 15, the end code is kept | read F3 |
| `lock_fail` high | three restarts without held lock, preset held | check the reference and the supply, then write CTRL to start again |
| `ref_lost` high | the reference stopped at least once | check the reference; the PLL restarts by itself on its return; clear the bit by a write of STATUS |

## Self-test and trim

The trim starts from the fallback code of the present band and N (`rtl/band_tables.sv`) and steps
one code a reading towards 2 MHz. The test-mode reading is referred to normal mode by (2N + 1) / 2N
and by the table's ring-gain ratio between the two lock points. A reading is valid only if abs(H(f1))
is within 0.5 dB of 1, abs(H) falls across the grid, every grid point's stimulus level is above a
quarter of its own and its ratio lies between -30 and +4 dB, and the ratio keeps falling after the
-3 dB crossing. The final code is read again and must give the same f3 within 1/8. Otherwise
`meas_bad` is set and the fallback code is kept.

## Performance

The specification's corners are `tt` (1.2 V, 27 C), `ss_hot` (ss, 1.14 V, 125 C, passives at wcs) and
`ff_cold` (ff, 1.26 V, -40 C, passives at bcs). The oscillator rows run each corner at both ends of the
temperature range.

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

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in transient.

## Self-test at every N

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

The whole table with the fallback codes, peaking, gain referral and self-test time is in
`doc/results/selftest.md`. `make sweep-n` runs the same model at every N afresh and writes
`doc/results/sweep_n.csv`, and `make sweep-n-transistor` runs the whole transistor loop at N = 10, 14
and 19 at tt into `doc/results/sweep_n_transistor.csv`.

## Temperature and relock

A cold start (reset to `lock`, bias start, preset and band search included) takes the time of the
row lock_time (20 us) given above, and `ready` follows 128 cycles later, or after the self-test with
`cal_auto` set. A write of N clears `lock` and `ready`, presets the filter and searches again, so
`clk_out` is not usable until `ready` rises again. In the logic bench (model with the schematic ring's
tt parameters, case ready_new_n of bench logic, CI run of 0930ef7) `lock` rose 13.9 us and `ready` 16.5 us after
a write of N = 10 at N = 19.

Once locked, the loop follows temperature with vctrl alone and keeps its band. Over -40 to 125 C the
vctrl that holds N x 50 MHz at the locked band moves by at most 46 mV and stays at least 130 mV
inside the 0.3 to 0.9 V window, for a loop locked at -40, 27 or 125 C, at every N and at tt, ss (1.2
and 1.14 V, wcs) and ff (bcs), so a locked loop holds the whole temperature range without a new band
search (`make temperature-swing` on the drawn ring with the bias block, `doc/results/temperature_swing.md`,
run on 131d8ee). The tuning curves turn about a point near
0.5 V with temperature, and the search leaves vctrl near vpre, so the loop always sits near that
point. ff at 1.26 V and the crossings were not run for this figure.

## Area and power

Five blocks are drawn, each by its own KLayout script from the kit's PCells, and every bench
simulates their merged extractions:

| Block | Script | Size (um) | Area (um2) |
|---|---|---|---|
| ring | `layout/ring.py` | 384.6 x 38.7 | 14866 |
| mmd (divider) | `layout/mmd.py` | 51.5 x 47.2 | 2433 |
| sdfd (discriminator front end) | `layout/sdfd.py` | 77.7 x 9.8 | 763 |
| pfd | `layout/pfd.py` | 37.7 x 30.1 | 1132 |
| cp (charge pump with its 1 pF dump capacitor) | `layout/cp.py` | 87.7 x 80.5 | 7058 |

The areas are signoff's figures (`signoff/ring.toml`, `signoff/mmd.toml`, `signoff/sdfd.toml`,
`signoff/pfd.toml`, `signoff/cp.toml`; CI run of 38d67ca). The filter, bias and output buffer are
schematics whose benches add estimated wire loads (the `Cw_` capacitors), and `doc/results/device_area.md` (written by `benches/device_area.py`) sums the device
areas of every block: 0.055 mm2 in all, of which the loop filter's capacitors take 0.040 mm2. The
logic through the stock flow has 12,317 cells in 0.153 mm2 of standard-cell area at 45 %
utilisation (bench flow, CI run of 38d67ca).

| Part | Power at tt | Source |
|---|---|---|
| Analog core, locked at 0.95 GHz, discriminator running | 3.05 mW | bench loop, whole run, CI run of 38d67ca |
| Logic at 50 MHz | 5.86 mW | bench flow, typical Liberty, activity 0.1, CI run of 38d67ca |
| Total | 8.91 mW | against the specification's 14 mW |

The logic exceeds its 1.5 mW share because its clock tree and the clock pins of its flops run in
every mode (`signoff/pending`: logic_power). Each block bench prints its own block's power; those
figures are not repeated here.

## Plots

- `doc/tuning.png`: tuning curves of the extracted ring (`make plots`, CI run of 38d67ca).
- `doc/lock.png`: the release from the preset at tt with the model beside the transistors (`make plots`, CI run of 38d67ca).
- `doc/selftest.png`: the self-test's readings at N = 10 and 19 against the model's abs(H) at tt (`make plots`, CI run of 38d67ca).
- `doc/phase_noise.png`: phase noise by source (`benches/noise.py --copy-plot`, bench noise of the CI run of 38d67ca).
- `doc/layout_ring.png`, `doc/layout_mmd.png`, `doc/layout_sdfd.png`, `doc/layout_pfd.png`,
  `doc/layout_cp.png`: the drawn blocks' layouts, drawn by their scripts (`make layout-plots`).
