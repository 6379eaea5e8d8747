Design review
=============

The plan was reviewed before any circuit (R1 to R9), again before the logic (cases 1 to 4), and once
more on the first transistor loop (L1 to L8). Each row gives the failing case that was shown, how
severe it is, what we did about it and the test or run that covers it. "Open" rows stand in
``signoff/pending`` with their reason.

Severity: *high* breaks a row of the specification at some corner or mode, *medium* costs margin or
hides a fault, *low* costs test time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 25 22 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - State
   * - R1
     - In test mode fb samples p while the logic changes it: at N = 19 (10011 to 10100) a mixed word
       divides by 16 to 23.
     - high
     - p is launched on ref's falling edge and latched on fb's falling edge; the model copies the
       measured latency (a word is used from the second divider period after its launch).
     - Bench ``mmd`` rows ``mmd_r1_near_fb`` and ``mmd_r1_at_ref_fall``; the logic bench checks that p
       moves only on ref's falling edge; the model test of the divider latency.
     - STATE_R1
   * - R2
     - Three binary counts at vpre bracket the target only between two bands' preset frequencies, so a
       chosen band may need vctrl near 1.0 V; loss of lock repeats the same search for ever.
     - high
     - A fourth count keeps the nearer of the two bracketing bands; three restarts, then ``lock_fail``.
     - Logic bench: lock at every N = 10 to 19 with vctrl inside 0.3 to 0.9 V, a ring that never locks
       sets ``lock_fail``.
     - STATE_R2
   * - R3
     - A binary bank makes the top band step 1.29 and the bottom 1.10; an overlap taken over the code
       index passes a gap.
     - high
     - Thermometer bank of seven geometric cmim elements; overlap of bands ranked by frequency.
     - Bench ``osc`` (rows osc_fmin, osc_fmax, band_overlap at both temperature ends); tuning plot.
     - STATE_R3
   * - R4
     - Test mode runs at (N + 1/2) fref, up to 9 % above the band chosen for N fref, and vctrl passes
       0.9 V in about a third of cases.
     - high
     - Each band spans at least 40 % over 0.3 to 0.9 V; test mode keeps the band of normal lock.
     - Bench ``osc`` prints each band's span; bench ``blocks`` prints the vctrl range in test mode at
       N = 10 and 19.
     - STATE_R4
   * - R5
     - Bandpass centring, CIC droop and the test mode's lower loop gain add to a reading about 17 %
       low.
     - high
     - Each grid point is read twice through the same chain (stimulus and discriminator streams) and
       the ratio is taken; the test-mode f3 is referred by (N + 1/2)/N.
     - C++ resonator and chain tests; rows selftest_n10 and selftest_n19.
     - STATE_R5
   * - R6
     - A dead or garbled discriminator gives a flat ratio, and the trim walks to a rail setting only
       ``trim_sat``.
     - high
     - ``meas_bad`` unless abs(H(f1)) is within 0.5 dB of 1 and abs(H) falls across the grid; the trim
       keeps the preset code.
     - Logic bench: garbled, stuck-at-0 and stuck-at-1 streams; C++ garbled-input tests.
     - STATE_R6
   * - R7
     - The ring's extremes need not fall at ss_hot and ff_cold, and a loop locked cold and then heated
       leaves its window.
     - medium
     - Oscillator rows at both temperature ends of every corner; the datasheet states the temperature
       swing a locked loop holds.
     - Bench ``osc`` at -40 and 125 C; the temperature swing is not run yet.
     - STATE_R7
   * - R8
     - A ring extracted at 0.45 of its schematic loses the top of the range at ss_hot.
     - high
     - Bank and fixed cmim carry most of each node, range target 0.42 to 1.2 GHz, and the bank is
       re-centred on the measured extracted ratio.
     - Bench ``osc`` on the schematic; the extracted ring is not drawn yet.
     - STATE_R8
   * - R9
     - One enable ran the discriminator too, nothing drove the filter's complement, and the pump
       pushed into the clamped node during preset.
     - high
     - ``ten`` enables the discriminator alone, ``pre`` holds the PFD in reset, the filter makes its
       own complement.
     - Bench ``loop`` runs preset and release and measures power with ``ten`` low and high; bench
       ``lfbuf`` row lf_preset.
     - STATE_R9
   * - Case 1
     - At N = 15 dithered with 16 the range extension leaves the fourth cell in an arbitrary state, so
       the first /16 period can be eight cycles off.
     - high
     - While p4 = 0 the fourth cell waits in the state that starts a full /16.
     - Bench ``mmd`` alternates 15 and 16 every period (row ``mmd_alt1516``).
     - STATE_C1
   * - Case 2
     - With fresh 64-cycle windows a loop 1 % off frequency counts 63 or 64 every window and keeps
       ``lock``.
     - high
     - ``lock_det`` keeps a running fb-ref edge difference from lock; a drift beyond one edge is loss
       of lock.
     - Logic bench: the output 1 % off frequency after lock reports loss of lock.
     - STATE_C2
   * - Case 3
     - One bias device's noise, mirrored into the ring through ivco, can integrate to about 17 ps rms
       at 125 C, and the planned noise bench did not include it.
     - high
     - The bias block's noise through ivco is a source of the jitter figure; the ivco mirror gate is
       filtered with a start-up bypass.
     - Bench ``noise``: not built yet.
     - STATE_C3
   * - Case 4
     - A change of N while locked keeps the old band, possibly with vctrl past 0.9 V.
     - medium
     - A write that changes N clears ``lock`` and the restart count and reruns preset and band search.
     - Logic bench: N stepped up and down from lock, relock with vctrl inside 0.3 to 0.9 V.
     - STATE_C4
   * - L1
     - Loop gain twice the plan's: code 6 gives f3 = 3.9 / 3.4 / 5.2 MHz at tt / ss_hot / ff_cold and
       no code meets the bandwidth rows at ff_cold, N = 10.
     - high
     - FIX_L1
     - Bench ``blocks`` prints the chosen code and f3 at each corner and N; rows bw_n10, bw_n19.
     - STATE_L1
   * - L2
     - The ring's current front end alone integrates to 11.9 ps rms at ss_hot.
     - high
     - Lower mirror ratio, longer devices, and the fixed current through its own filtered mirror.
     - Bench ``noise``: not built yet.
     - STATE_L2
   * - L3
     - The loop bench started in step with the divider, so it never showed the settling from a phase
       error.
     - high
     - Release with a stated reference phase error of at least 1 ns and run until settled.
     - Bench ``loop``: rows lock_start_error, lock_tt, lock_every_corner, model_agreement.
     - STATE_L3
   * - L4
     - The pump's dump-node buffer slews 2 mV/ns against 30 mV/ns during an acquisition pulse, so each
       switching event shares charge.
     - medium
     - FIX_L4
     - Bench ``cp``: 10 ns pulses at codes 0, 6 and 15, and the charge slope and offset from 0.1 to
       2 ns pulses.
     - STATE_L4
   * - L5
     - At tt a reference edge 95 to 135 ps after a ck rise reads 0 for both parities, and lock puts
       it there.
     - medium
     - FIX_L5
     - Bench ``sdfd`` sweeps the reference phase over one ck period at every corner.
     - STATE_L5
   * - L6
     - Benches fed ref and ck from ideal 30 to 50 ps sources, and the pump took an ideal 10 uA.
     - medium
     - Real source impedance and edges, next-stage loads, iref from the bias block.
     - The block benches and bench ``loop`` themselves.
     - STATE_L6
   * - L7
     - The period-sequence and vctrl-ripple spur estimates differ by 13 dB.
     - low
     - The row takes the larger of the two.
     - Bench ``loop`` at ss_hot (row ref_spur).
     - STATE_L7
   * - L8
     - The discriminator ran on transistors only in integer lock, where it carries no information.
     - high
     - After lock the transistor loop at tt runs at least 20 reference cycles in test mode, p dithered
       by the logic's own stimulus.
     - Bench ``loop`` at tt: the count of ones against the dither's.
     - STATE_L8
