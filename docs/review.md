# Design review table

The findings R1 to R9 of the plan's design review (`shared/design-review.md`) and the second review's
cases (issue 4, `doc/design_review.rst`), each with the test or run of this project that answers it.
"Not built yet" means the part it concerns does not exist; each such item stands in `signoff/pending`.

| Finding | What it asks | Test or run here | State |
|---|---|---|---|
| R1 divider word races its own latch | mmd latches p[4:0] on fb; logic launches p on ref's fall; model copies the latency | `benches/mmd.sp` (bench `mmd`, rows `mmd_r1_near_fb`, `mmd_r1_at_ref_fall`): p changed near fb's edges and at ref's fall, every period checked; p is latched on fb's falling edge and a word launched at ref's fall is used from the second period after (the model must copy this) | mmd: built, rows in the configuration; logic and model: not built yet |
| R2 band search can pick an unreachable band | fourth count keeps the nearer band; 3 restarts then `lock_fail` | the loop bench picks the band whose preset frequency is nearest 19 x 50 MHz (`benches/pll.py`); logic bench and model lock at every N: not built yet | not built yet (logic) |
| R3 unequal band steps, overlap blind to gaps | thermometer geometric bank; overlap of bands ranked by frequency | `benches/osc.sp` (bench `osc`, locked rows osc_fmin, osc_fmax, band_overlap): every band at 0.3/0.6/0.9 V, ranked by frequency, every adjacent pair's overlap printed; steps measured 1.19-1.21, not 1.17 (docs/failures.md); `docs/tuning.png` | built |
| R4 test mode leaves the band's window | each band spans >= 40 % over 0.3-0.9 V | `benches/osc.sp` prints each band's span (`span_bK_pct`); model self-test vctrl range: not built yet | ring part: see bench; model: not built yet |
| R5 self-test reads 17 % off before noise | ratio of two readings through the same chain; (N + 1/2)/N referral | C++ chain tests and self-test rows: not built yet | not built yet |
| R6 dead discriminator trims silently to a rail | `meas_bad` on an invalid reading, trim keeps code 6 | logic bench with stuck and random streams, C++ garbled-input test: not built yet | not built yet |
| R7 temperature extremes and drift after lock | osc rows at both temperature ends; datasheet's temperature swing | osc rows run at -40 and 125 C at every corner (bench `osc`); drift run: not built yet | osc: see bench; drift: not built yet |
| R8 range headroom under extraction | bank dominates node capacitance; range target 0.42-1.2 GHz | `benches/osc.sp` on the schematic ring with wire loads: range target held at every corner and temperature end, but transistors carry ~70 of ~105 fF of a node in the fastest band, so the bank does not dominate there (docs/failures.md); extracted ring: not built yet | schematic: built, R8's aim not met in the fast bands; extraction: not built yet |
| R9 enables and preset wired wrong | `ten` runs only the discriminator; `pre` resets the PFD; `lf` makes its own complement | `blocks/pll_core.spice` wiring (`pre` to the PFD's `rst` and the filter, `ten` to sdfd alone); the loop bench runs preset and release and measures power with `ten` low (`power_mw`) and high (`power_ten_mw`); `lfbuf` measures the preset (row `lf_preset`) | built, bench `loop` |
| Issue 4, case 1: N = 15/16 across the range extension | the fourth cell waits in the state that starts a full /16 while p4 = 0 | `benches/mmd.sp` alternates 15 and 16 every period and checks each (row `mmd_alt1516`) | built |
| Issue 4, case 2: lock detector blind to 1 % error | running fb-ref edge difference | logic not built yet (`signoff/pending`: review_case2_lock_det) | not built yet |
| Issue 4, case 3: bias noise through ivco | bias .noise through ivco in the jitter figure; filtered ivco mirror | noise bench not built yet (`signoff/pending`: noise_bench) | not built yet |
| Issue 4, case 4: N change starts no band search | a write changing N reruns preset and search | logic and model not built yet (`signoff/pending`: review_case4_n_change) | not built yet |
