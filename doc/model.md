# Loop model

The model is an event-driven simulation of the loop with the Verilated `pll_logic` in it. Its
events are the reference edges, the divider edges and the end of each PFD reset. Between two events
the pump current is constant, so the filter (R1 in series with C1, C2 in parallel) is integrated
exactly in closed form. The ring's phase is integrated with the band's tuning curve linearised at
the present vctrl, and a step between events is kept short enough that vctrl moves at most 2 mV in
it. Times are absolute doubles and the ring's cycle count is kept as a whole number plus a fraction.
Phase errors then stay exact to well under 1 fs over 50 ms.

Every figure comes from the parameter file that bench `blocks` writes at the corner (`params.txt`).
We take from it:

- the tuning curve of each band, interpolated by a monotone cubic with a continuous local gain
- Icp per code from `icp_up_a` and `icp_dn_a`, scaled by the PFD and pump's charge slope, with the
  zero-offset charge delivered during the reset overlap
- the divider's delay, and its latency in divider periods for a word launched on ref's fall (the
  divider captures the word on fb's rise, so the model applies a word from the second fb rise after
  its change, and it records how close every test-mode word change comes to an fb rise)
- the bias start-up as a ramp of the pump current, and the preset (vctrl and the C1 node at vpre,
  PFD held reset while `pre` is high)

The discriminator bit is the parity of the ring's cycle count at ref's rising edge. The logic
samples it one reference cycle later, as it samples the retimed `q` of the front end.

## Commands

`make -C model` builds `build/model/pllmodel` and `build/model/logicbench`.

| Command | Result |
|---|---|
| `pllmodel PARAMS bw --n N` | cold start, lock, self-test and trim by the logic, then the figures below |
| `pllmodel PARAMS modes --n N` | cold start and lock with `cal_auto` clear, 20 us of `ready`, the reference stopped for 10 us and returned, relock and 20 us of `ready` again |
| `pllmodel PARAMS release --n N --band B --code C --start-error-ns E --cycles K [--out FILE]` | one line a reference cycle after a release from preset (vctrl and the C1 node at vpre): `k t_ref_s err_s`, with err = t_fb - t_ref |
| `pllmodel PARAMS stim --n N --cycles K [--skip S]` | the divider words that the logic launches in test mode, the first S left out |
| `pllmodel PARAMS hs --n N --code C --band B` | `f3_mhz`, `peak_db`, `kvco_hz_v`, `vctrl_v` of the analytic H(s) |
| `pllmodel PARAMS kvco --band B --hz F` | `vctrl_v` and `kvco_hz_v` where the band runs at F, and the band nearest F at vpre |
| `logicbench PARAMS [KNOWN_MISSES]` | the logic's scenarios around the model, then `misses = M` and `failures = K` |

The analytic loop is the open loop Icp_eff Kvco Z(s) / (N s), with Kvco the local gain at the
locked vctrl of the band. `bw` prints these figures:

| Figure | Meaning |
|---|---|
| `band`, `vctrl_v` | band chosen by the search, vctrl after the trim (mean over 1 us) |
| `code_preset`, `f3_preset_mhz`, `peak_preset_db` | pump code at lock and its closed loop from H(s) |
| `code_trim`, `f3_trim_mhz`, `peak_trim_db` | the same after the trim |
| `selftest_mhz`, `selftest_err_pct` | register F3 and its error against `f3_trim_mhz` |
| `trim_sat`, `meas_bad` | the logic's flags after the trim |
| `lock_us` | rst_n released to `lock` |
| `vctrl_test_min_v`, `vctrl_test_max_v` | vctrl range at the reference edges in test mode |
| `code_fallback`, `f3_fallback_mhz`, `gain_referral` | register TABLES: the code kept on `meas_bad` and its f3 from H(s), and the gain ratio the reading is referred by |
| `least_capture_ns`, `least_capture_into_test_ms` | least time between a test-mode word change and an fb rise, and when it came |
| `test_ms` | length of the self-test and trim, exit ramp included |
| `cpu_s_per_ms` | CPU time per simulated millisecond of the whole run |
| `ready_after_busy_us`, `settled_after_busy_us` | `busy` falling to `ready`, and to the last reference cycle outside 150 ps or 100 ppm |
| `ready_test_phase_ps`, `ready_test_freq_ppm`, `ready_test_cycles` | largest errors over the 20 us (1000 cycles) from `ready`'s rise |
| `fb_max_mhz` | highest rate of `fb` at the logic over the whole session |

The errors are judged at every reference edge. The phase error is t_fb - t_ref at the PFD inputs,
each reference edge paired with the divider edge less than half a period from it (an edge without
one counts as half a period). The frequency error is the ring's cycle count over the reference
period against N. A cycle counts once `ready` was high at the edge before it.

`modes` prints `code_untrimmed`, `f3_untrimmed_mhz` and `peak_untrimmed_db` (the code the search
leaves and its H(s)), `ready_after_lock_us` and `settled_after_lock_us`, the errors after lock and
after the reference's return (`ready_lock_*`, `ready_return_*`), `ref_lost_lock_low_us` and
`ref_lost_ready_low_us` (from the last reference edge), `ref_lost_pin`, `ref_return_lock_us` and
`ref_return_ready_us` (from its first edge back), `ref_lost_held` (still set once `ready` rises
again) and `fb_max_mhz`. The reference stops low after a falling edge and returns 7.3 ns after the
end of the 10 us, at a phase unrelated to its last edge. Below 0.2 V the model carries each tuning
curve's end slope on, so the ring slows further than the transistors would while the reference is
away, and `fb` clocks the check more slowly than on silicon.

## Logic bench

`benches/logic.sh` (bench `logic`) runs the Icarus reset test and `logicbench` with
`tests/cases/params_tt.txt`, and with the drawn ring's parameters where a case names them. Each
fault is a knob of the model, and the logic is never changed. Cases listed in `tests/known_misses`
print MISS and are counted apart from the failures:

| Scenario | Knob | Pass when |
|---|---|---|
| trim at N = 10 and 19 | none | band within one count of the nearest at vpre, no flag, p moves only on ref's fall, every test-mode word change at least 1 ns from an fb rise, reading within 15 % of H(s) at the final code, within 150 ps and 100 ppm from the first cycle after `ready` rises |
| discriminator blind window | q reads 0 when ref comes 95-135 ps after a ck rise | no flag, reading within 15 % of H(s) and within 3 % of the clean run at the same code |
| trim out of codes | pump scaled until code 15 gives under 1.85 MHz | `trim_sat`, code 15 |
| garbled, random, stuck-at-0, stuck-at-1 streams | discriminator source | `meas_bad`, no `trim_sat`, fallback code with f3 in 1.5-2.5 MHz |
| stream failing inside a reading, N = 10 and 19 | from 0.2 and 0.7 of each reading of the clean run on, the stream stuck at 0, dead (holding its last bit) or random | `meas_bad`, fallback code with f3 in 1.5-2.5 MHz |
| ring that never locks | ring frequency times 0.3 | `lock_fail` with 3 restarts, `pre` held |
| brief losses of lock, 100 us apart | ring held 1 % fast until lock is lost, then free, four times | no `lock_fail`, lock, restart count 0 |
| brief losses of lock, 10 us apart | the same | `lock_fail` on the fourth loss |
| lock at every N from 10 to 19 | none | band within one count of the nearest, vctrl in 0.3-0.9 V |
| N stepped 19 to 10 and back | none | lock cleared, preset and search rerun, relock, vctrl in 0.3-0.9 V |
| output 1 % off frequency | ring held at 1.01 of its locked frequency | `lock` and `ready` cleared within 256 reference cycles |
| new N from `ready` | N = 19 to 10 | `ready` low within 0.1 us of the write, relock, `ready` after lock, then within 150 ps and 100 ppm |
| test entry | `cal_go` written with `ready` high | `ready` low as `busy` rises and through the test, high again after `busy` falls |
| reference lost in lock, and in a self-test | the reference stopped for 10 us | `lock` and `ready` low within 2 us of its last edge, `ref_lost`, preset and relock within 20 us of its return, `ref_lost` still set, F3 cleared by the aborted test, `ref_lost` cleared by a write of STATUS bit 14 |
| recovery from FAIL | ring at 0.3 until `lock_fail`, then at 1; CTRL written with the same N, and with `cal_go` | preset, search and lock, `lock_fail` and the restart count cleared |
| new N untrimmed | ff_cold's drawn-ring parameters: trim at N = 10, then N = 19 with `cal_auto` clear | the code is the fallback of the new band and N, f3 in 1.5-2.5 MHz, peaking at most 2 dB, F3 0 and no flag |
| self-test cut short by a new N | N = 10 written 3 ms into a second self-test at N = 19 | F3, F3_TEST and H1 0, no flag, then the fallback code at N = 10 with f3 in 1.5-2.5 MHz |
| two slips 500 us apart | one fb pulse lost at the logic's input, twice | lock held, no restart |
| two slips 20 us apart | the same | lock lost |
| two divider slips 20 us apart | one fb pulse lost at every load, twice (the PFD then pairs each reference edge with the next divider edge until the ring has made the cycle up) | lock held |
| reset in lock | rst_n low for 4 reference cycles | `lock` and `ready` low and `pre` high during reset, then lock and a self-test with the reset value of CTRL |
| rings off their corner | the drawn ring at tt scaled 0.6 to 1.4 in steps of 0.05, N = 10, 14 and 19, `cal_auto` clear | band within two counts of the nearest at vpre, f3 of its code in 1.5-2.5 MHz, peaking at most 2 dB |
| band ties | the drawn ring at tt scaled 1.19 at N = 19, at ss_hot scaled 0.892 at N = 10 | the same |

Scaling the pump up until code 0 is too wide puts the first reading above the 4 MHz grid, and
scaling it down far below 1.85 MHz at code 15 gives |H(f1)| above 0.5 dB. In both cases the first
reading is rejected and the trim never walks. We therefore run the case at code 15.

## Self-test tables

`rtl/band_tables.sv` holds, for every band and N, the fallback code and the ratio of the ring's gain
at N fref to that at (N + 1/2) fref. It is written by `rtl/band_tables.py` from the block parameters
in `tests/cases` (the drawn ring at the three corners and at the six crossings of the ranges, and the
schematic ring at tt) through `pllmodel kvco` and `pllmodel hs`. In those parameters test mode locks
0.02 to 0.07 V above normal lock, where the ring's gain is 0.88 to 1.02 times that of normal lock (the
smallest at ss_hot, N = 11), so the reading is multiplied by the table's ratio after the (2N + 1) / 2N
referral.
The search can take any band within two counts of the nearest at vpre, because each of its counts is
rounded. The fallback is the code whose H(s) is farthest inside 1.5-2.5 MHz, in ratio, over every
parameter set that can take the band at that N, among the codes that keep the sets whose nearest band
it is inside the row. Where no code does that, the codes that keep the sign-off corners (tt, ss_hot,
ff_cold) among those sets inside are taken, and where none does either, the code farthest inside for
the nearest sets alone. Bench `blocks` judges both at every corner against its own fresh parameters, so the rows
there check the tables at the corners they were made from. A band that no parameter set takes at an
N is filled from the bands either side, and no run has checked those entries.

The self-test's error is taken against the continuous-time H(s), as the bandwidth rows are, so both
rows judge the same figure. A sampled-loop form of the same loop was not built.

## Tests

`make -C model test` runs the C++ tests against `tests/cases/params_tt.txt`. Each check prints
PASS or FAIL, and any failure makes the target fail.

- `test_params`: every key missing in turn, bad numbers, an unknown key, a short list, a key given
  twice, bad options and a stream file with a stray symbol must all fail naming the fault.
- `test_transfer`: f3 and peaking against the second-order closed form, local gain, and the
  nearest band with the bands in both orders.
- `test_loop`: sign of the start error, static offset against the PFD's zero-offset charge, pump
  charge per cycle, divider latency, the discriminator's count excess and its one-cycle latency,
  and a phase step against the continuous-time loop (within 12 % of the step, while a doubled pump
  must fall outside).
- `test_discriminator`: hand-made streams whose count excess rises or falls must read so through
  the RTL's decoder and decimator.
- `test_resonator`: tones into the RTL's bandpass and through the whole chain must catch a centre
  60 kHz off on either side and a factor of 2 in amplitude.

A lone small tone through the first-order sigma-delta reads low at 3-4 MHz, because the modulator's
idle pattern is not dithered. The chain test therefore sends the stimulus' own form with the 100 kHz
tone present. The bandpass centre is taken with its damping, which raises it by 25 kHz at 4 MHz.
