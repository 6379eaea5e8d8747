# Design review table

The findings R1 to R9 of the plan's design review (`shared/design-review.md`) and the second review's
cases (issue 4, `doc/design_review.rst`), each with the test or run of this project that answers it.
"Not built yet" means the part it concerns does not exist; each such item stands in `signoff/pending`.

| Finding | What it asks | Test or run here | State |
|---|---|---|---|
| R1 divider word races its own latch | mmd latches p[4:0] on fb; logic launches p on ref's fall; model copies the latency | `benches/mmd.sp` (bench `mmd`): p changed near an fb edge and at ref's fall, every period checked (`r1_near_fb_ok`, `r1_at_ref_fall_ok`) | mmd part: see bench; logic and model: not built yet |
| R2 band search can pick an unreachable band | fourth count keeps the nearer band; 3 restarts then `lock_fail` | the loop bench picks the band whose preset frequency is nearest 19 x 50 MHz (`benches/pll.py`); logic bench and model lock at every N: not built yet | not built yet (logic) |
| R3 unequal band steps, overlap blind to gaps | thermometer geometric bank; overlap of bands ranked by frequency | `benches/osc.sp` (bench `osc`): every band at 0.3/0.6/0.9 V, ranked by frequency, every adjacent pair's overlap printed; `docs/tuning.png` | see bench |
| R4 test mode leaves the band's window | each band spans >= 40 % over 0.3-0.9 V | `benches/osc.sp` prints each band's span (`span_bK_pct`); model self-test vctrl range: not built yet | ring part: see bench; model: not built yet |
| R5 self-test reads 17 % off before noise | ratio of two readings through the same chain; (N + 1/2)/N referral | C++ chain tests and self-test rows: not built yet | not built yet |
| R6 dead discriminator trims silently to a rail | `meas_bad` on an invalid reading, trim keeps code 6 | logic bench with stuck and random streams, C++ garbled-input test: not built yet | not built yet |
| R7 temperature extremes and drift after lock | osc rows at both temperature ends; datasheet's temperature swing | osc rows run at -40 and 125 C at every corner (bench `osc`); drift run: not built yet | osc: see bench; drift: not built yet |
| R8 range headroom under extraction | bank dominates node capacitance; range target 0.42-1.2 GHz | `benches/osc.sp` on the schematic ring with wire loads; extracted ring: not built yet | schematic: see bench; extraction: not built yet |
| R9 enables and preset wired wrong | `ten` runs only the discriminator; `pre` resets the PFD; `lf` makes its own complement | `blocks/pll_core.spice` wiring; the loop bench runs preset and release and measures power with `ten` low (`power_mw`) and high (`power_ten_mw`) | see bench `loop` |
