Design review
=============

The architecture was reviewed before any circuit (R1 to R9), again before the logic (cases 1 to 4), on
the first transistor loop (L1 to L8), on the loop with the drawn ring (S1 to S8; S3 to S6 concern the
logic and come with its repair), on the built design at its mode changes (T1 to T10), on the drawn
divider and front end (D1 to D5), on the drawn PFD and pump (D6 to D8) and once more on the drawn PFD
and pump at sign-off (U1 to U11). Each row gives the failing case that was shown, how severe it is,
what we did about it and the test or run that covers it. "Open" rows stand in ``signoff/pending`` with
their reason.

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
     - p is launched on ref's falling edge, captured on fb's rising edge and transferred on its falling
       edge (S3); the model copies the measured latency (a word is used from the second divider period
       after its launch).
     - Bench ``mmd`` rows ``mmd_r1_near_fb`` and ``mmd_r1_at_ref_fall``; the logic bench checks that p
       moves only on ref's falling edge; the model test of the divider latency.
     - met (benches mmd and logic, model test)
   * - R2
     - Three binary counts at vpre bracket the target only between two bands' preset frequencies, so a
       chosen band may need vctrl near 1.0 V; loss of lock repeats the same search for ever.
     - high
     - A fourth count keeps the nearer of the two bracketing bands; three restarts, then ``lock_fail``.
     - Logic bench: lock at every N = 10 to 19 with vctrl inside 0.3 to 0.9 V, a ring that never locks
       sets ``lock_fail``.
     - met (logic bench)
   * - R3
     - A binary bank makes the top band step 1.29 and the bottom 1.10; an overlap taken over the code
       index passes a gap.
     - high
     - Thermometer bank of seven geometric cmim elements; overlap of bands ranked by frequency.
     - Bench ``osc`` (rows osc_fmin, osc_fmax, band_overlap at both temperature ends); tuning plot.
     - met (bench osc)
   * - R4
     - Test mode runs at (N + 1/2) fref, up to 9 % above the band chosen for N fref, and vctrl passes
       0.9 V in about a third of cases.
     - high
     - Each band spans at least 40 % over 0.3 to 0.9 V; test mode keeps the band of normal lock.
     - Bench ``osc`` prints each band's span; bench ``blocks`` prints the vctrl range in test mode at
       N = 10 and 19.
     - met on the schematic (benches osc and blocks)
   * - R5
     - Bandpass centring, CIC droop and the test mode's lower loop gain add to a reading about 17 %
       low.
     - high
     - Each grid point is read twice through the same chain (stimulus and discriminator streams) and
       the ratio is taken; the test-mode f3 is referred by (N + 1/2)/N.
     - C++ resonator and chain tests; rows selftest_n10 and selftest_n19.
     - met (C++ tests; selftest rows at tt and ss_hot)
   * - R6
     - A dead or garbled discriminator gives a flat ratio, and the trim walks to a rail setting only
       ``trim_sat``.
     - high
     - ``meas_bad`` unless abs(H(f1)) is within 0.5 dB of 1 and abs(H) falls across the grid; the trim
       keeps the preset code.
     - Logic bench: garbled, stuck-at-0 and stuck-at-1 streams; C++ garbled-input tests.
     - met (logic bench, C++ tests)
   * - R7
     - The ring's extremes need not fall at ss_hot and ff_cold, and a loop locked cold and then heated
       leaves its window.
     - medium
     - Oscillator rows at both temperature ends of every corner; the datasheet states the temperature
       swing a locked loop holds.
     - Bench ``osc`` at -40 and 125 C; ``make temperature-swing`` (the drawn ring and its bias at a
       fixed band from -40 to 125 C, every N, tt, ss at 1.2 and 1.14 V, ff).
     - osc rows met; the whole range is held at every N, vctrl at least 130 mV inside its window
       (``doc/results/temperature_swing.md``, run on a9dc368 with the bias of f3e0cdd)
   * - R8
     - A ring extracted at 0.45 of its schematic loses the top of the range at ss_hot.
     - high
     - Bank and fixed cmim carry most of each node, range target 0.42 to 1.2 GHz, and the bank is
       re-centred on the measured extracted ratio.
     - Bench ``osc`` on the extracted ring at every corner and both temperature ends, and
       ``signoff/ring.toml`` (row ring_fmax_extracted). The drawn ring's top band ran at 0.69 of the
       schematic at ss_hot (1.026 GHz at 125 C), so the fixed cmim of each node went from 25 to about
       7 fF; the extracted ring then gives 1.212 GHz there.
     - met (benches osc on the extraction; ring.toml)
   * - R9
     - One enable ran the discriminator too, nothing drove the filter's complement, and the pump
       pushed into the clamped node during preset.
     - high
     - ``ten`` enables the discriminator alone, ``pre`` holds the PFD in reset, the filter makes its
       own complement.
     - Bench ``loop`` runs preset and release and measures power with ``ten`` low and high; bench
       ``lfbuf`` row lf_preset.
     - met (benches loop and lfbuf)
   * - Case 1
     - At N = 15 dithered with 16 the range extension leaves the fourth cell in an arbitrary state, so
       the first /16 period can be eight cycles off.
     - high
     - While p4 = 0 the fourth cell waits in the state that starts a full /16.
     - Bench ``mmd`` alternates 15 and 16 every period (row ``mmd_alt1516``).
     - met (bench mmd)
   * - Case 2
     - With fresh 64-cycle windows a loop 1 % off frequency counts 63 or 64 every window and keeps
       ``lock``.
     - high
     - ``lock_det`` keeps a running fb-ref edge difference from lock; a drift beyond one edge is loss
       of lock.
     - Logic bench: the output 1 % off frequency after lock reports loss of lock.
     - met (logic bench)
   * - Case 3
     - One bias device's noise, mirrored into the ring through ivco, can integrate to about 17 ps rms
       at 125 C, and the noise bench as first laid out did not include it.
     - high
     - The bias block's noise through ivco is a source of the jitter figure; the ivco mirror gate is
       filtered with a start-up bypass.
     - Bench ``noise``: the bias block's devices are walked from ivco and printed as their own share
       (``jitter_bias_ivco_ps``); bench ``bias`` measures the filter's loss from 1 kHz to 1 MHz.
     - met (bench noise lists the bias through ivco; bench bias, row bias_ivco_filter)
   * - Case 4
     - A change of N while locked keeps the old band, possibly with vctrl past 0.9 V.
     - medium
     - A write that changes N clears ``lock`` and the restart count and reruns preset and band search.
     - Logic bench: N stepped up and down from lock, relock with vctrl inside 0.3 to 0.9 V.
     - met (logic bench)
   * - L1
     - Loop gain twice the budgeted gain: code 6 gives f3 = 3.9 / 3.4 / 5.2 MHz at tt / ss_hot / ff_cold and
       no code meets the bandwidth rows at ff_cold, N = 10.
     - high
     - Icp = (code + 2) x 2.1 uA on the replica's unit cell, and the bias's icp flattened over
       temperature (0.36 of the constant-gm current plus a Vgs/R current, 8.9 to 11.0 uA); the 2 MHz
       code lies at 3.0 to 12.1 at every corner, N and crossing, and code 6 gives 2.0 / 1.9 MHz at tt.
     - Bench ``blocks`` prints the chosen code and f3 at each corner and N; rows bw_n10, bw_n19.
     - met (bench blocks at every corner; crossings in ``doc/results/crossings.md``)
   * - L2
     - The ring's current front end alone integrates to 11.9 ps rms at ss_hot.
     - high
     - Mirror ratio 12 to 2 (sum diode 192u/1u, V-to-I and fixed current six times larger) and the
       fixed current through an RC-filtered mirror in the bias block (64 kHz, later 20 kHz with a
       doubled copy that charges the capacitor), bypassed for 0.2 to 0.6 us after en. The stage's header and footer stay at 0.5 um, because longer ones moved the
       mirror ratio and ran the ring fast while the noise near 2 MHz is thermal.
     - Bench ``noise`` at ss_hot lists each source (rows jitter and noise_front_end); bench ``bias``
       rows bias_ivco_settle and bias_ivco_filter, and the fault ``ivco_bypass_on``.
     - met: 5.77 ps at ss_hot, front end and bias 3.80 ps (CI run of 13b3722), after the fixed
       current's filter went to 600 kohm and 10.8 pF (``doc/failures.md``)
   * - L3
     - The loop bench started in step with the divider, so it never showed the settling from a phase
       error.
     - high
     - Release with a stated phase error of at least 1 ns and run until settled. The decks start at
       the analog blocks' preset operating point, because from 0 V the pump's servo left the DN legs
       weak for 0.8 us. The filter is preset from vpre, so the release is a frequency step as well
       (S1).
     - Bench ``loop``: rows lock_start_error, lock_tt, lock_every_corner, model_agreement.
     - met at every corner: start error 1.49 to 1.50 ns, lock, model agreement 4.3 / 4.1 / 3.2 % of
       the largest phase error (CI run of 2884390)
   * - L4
     - The pump's dump-node buffer slews 2 mV/ns against 30 mV/ns during an acquisition pulse, so each
       switching event shares charge.
     - medium
     - A1 is a complementary follower with 60-cell tails, so the dump node stays within 58 to 101 mV of
       vctrl during a 10 ns pulse at code 15. The pulse still delivers up to 6.4 % less charge than
       Icp x width, over the 5 % the test asks, because A1's input pairs load vctrl with about 120 fF.
       A1 now follows vr, the leg switches double as cascodes and A1's p tail has its own gate line,
       which meets it; the bench that stopped at ss_hot had hit ngspice's smallest step after 0.95 us,
       and its DC points are reached along sweeps.
     - Bench ``cp``: 10 ns pulses at codes 0, 6 and 15, and the charge slope and offset from 0.1 to
       2 ns pulses.
     - met (CI run of 13b3722): cp_q10 0.92 / 1.14 / 1.59 %, cp_match_mc 4.29 % worst of ten samples; the
       DC solution at the crossing ss_cold_low was later closed by T9, and the drawn pump's charge at
       two crossings is open (D8)
   * - L5
     - At tt a reference edge 95 to 135 ps after a ck rise reads 0 for both parities, and lock puts
       it there.
     - medium
     - A sense-amplifier retiming flop on ref, a set-reset latch and a static synchroniser that passes
       the sample on ref's fall; the logic bench also shows the old window would move the reading
       by under 1 %.
     - Bench ``sdfd`` sweeps the reference phase over one ck period at every corner.
     - met (bench sdfd, row sdfd_blind)
   * - L6
     - Benches fed ref and ck from ideal 30 to 50 ps sources, and the pump took an ideal 10 uA.
     - medium
     - Real source impedance and edges, next-stage loads, iref from the bias block.
     - The block benches and bench ``loop`` themselves.
     - met in the benches; bench blocks drives ck into a 30 fF equivalent of its loads
   * - L7
     - The period-sequence and vctrl-ripple spur estimates differ by 13 dB.
     - low
     - The row takes the larger of the two.
     - Bench ``loop`` at ss_hot (row ref_spur).
     - met (the larger estimate is taken); no fine-step run
   * - L8
     - The discriminator ran on transistors only in integer lock, where it carries no information.
     - high
     - After lock the transistor loop at tt runs at least 20 reference cycles in test mode, p dithered
       by the logic's own stimulus. The run starts in lock beside the whole run, from the state of the
       loop's own deck (S2), so the two fit the loop bench's time.
     - Bench ``loop`` at tt: the count of ones, read after ref's fall where the front end passes its
       sample, against the dither's plus the ring's phase change across the window (the loop has not
       pulled the test-mode swing back by the window's end, which gave the earlier excess of 1 to 2).
     - met at tt (row loop_testmode): 15 ones against 13 + 2.00 ring cycles, 0.004 apart (CI run of
       e28ceb5)
   * - S1
     - The whole run at tt held the filter's preset input at the band's tuned voltage (0.667 V against
       vpre 0.577 V) from a bench source on a copy of ``pll_core``, so lock_tt, lock_every_corner and
       model_agreement saw a phase step alone, the pull-in from vpre (band 4 runs 7.9 % slow there)
       never ran on transistors, and ``ten`` was low.
     - high
     - Every loop run presets through ``pll_core``'s own filter from the bias block's vpre, code 6, in
       the band nearest N x fref at vpre from a deck of the run's own. The whole run at tt keeps
       ``ten`` high, is released with the divider 1.49 ns late and the ring 8.1 % slow, and is judged
       2.3 to 2.8 us after the release (every cycle under 150 ps, vctrl within 10 mV). The model is
       compared on the same release, as a share of the run's largest phase error.
     - Bench ``loop``: rows lock_tt, lock_every_corner, lock_start_error, model_agreement.
     - met at every corner (CI run of 13b3722): the whole run at tt stays under 150 ps from 1.93 us after the release, spe 31.9 ps, model 2.7 % of the largest phase error (16.7 % of the start error alone); the settling runs at ss_hot and ff_cold from 2.19 and 1.43 us
   * - S2
     - At ss_hot ref_spur, and at ss_hot and ff_cold static_phase_error, came from the settling run,
       whose oscillator is a behavioural phase integrator.
     - high
     - The run started in lock is ``pll_core`` on transistors with the extracted ring and ``ten`` high
       for 40 reference cycles, from the state of every node of the loop's own deck with the filter's
       preset holding vctrl where the ring runs at N x fref, taken just after fb falls. spe, the spur
       and power come from its last 20 cycles. That start sits about 7 mV above the settling run's
       lock voltage at ss_hot, and its last cycles sit on the slow recharge of C1 that follows
       (``signoff/pending``).
     - Bench ``loop`` at ss_hot and ff_cold: rows static_phase_error, ref_spur, lock_every_corner.
     - met (CI run of 13b3722): spe 88.5 / 13.7 ps at ss_hot / ff_cold, spur -57.8 dBc at ss_hot, 190 ck edges and the right sign in both; open: the start state at ss_hot (``signoff/pending``: locked_start_voltage)
   * - S3
     - p moves on ref's fall and the divider latches it on fb's fall; the dither and the test-mode entry
       make fb late by up to 6.8 ns at N = 11, so a word can change within 0.1 ns of the latch and a
       split word divides by 8 to 15 for one period.
     - high
     - A capture latch per bit, open while fb is low, takes the word at fb's rise and the old latch
       passes it on while fb is high (196 transistors). The latency stays two periods from a launch at
       ref's fall, so the model and the logic bench keep it, and the model records how close every
       test-mode word change comes to an fb rise. The stimulus' entry ramp keeps the test-mode entry
       from swinging fb 9 ns late. A split window of up to 16 ps remains 45 to 85 ps ahead of fb's rise
       (scratch sweeps, ``doc/failures.md``).
     - Bench ``mmd``: row mmd_capture_split (a 19 to 12 change swept over -0.5 to +0.5 ns about both fb
       edges), mmd_latency; bench ``blocks``: row word_capture (least distance over a self-test at
       N = 10 to 19, at least 1 ns); the logic bench's trim cases check it too.
     - met (CI run of e28ceb5): no split at the three corners, least distance 4.91 ns; open at the
       crossing ss_cold_low (``signoff/pending``: crossing_mmd_capture)
   * - S4
     - A discriminator stream that fails partway through a later reading passes both validity tests
       and the trim ends on a wrong code (ff_cold, N = 10: codes 4 to 6, 2.30 to 3.08 MHz, ``meas_bad``
       clear).
     - high
     - Every grid point checks that the stimulus path's level is above a quarter of its own and that
       the ratio lies between -30 and +4 dB, and after the -3 dB crossing the ratio must keep falling.
       The trim reads its final code again and needs the same f3 within 1/8. Otherwise ``meas_bad``
       is set and the fallback code of ``band_tables`` is kept.
     - Logic bench: the stream stuck at 0, dead (holding its last bit) or random from 0.2 and 0.7 of
       every reading of the clean run, at N = 10 and 19 (48 cases, each must end with ``meas_bad`` and
       a fallback whose f3 is inside 1.5 to 2.5 MHz); row logic_bench.
     - met (CI run of e28ceb5)
   * - S5
     - The restart count never clears, so four brief losses of lock, each relocked, set ``lock_fail``
       and stop a healthy loop.
     - medium
     - The count clears once lock has held for 4096 reference cycles (82 us).
     - Logic bench: four brief losses 100 us apart end locked with the count at 0; four losses 10 us
       apart set ``lock_fail``; a ring that never locks sets ``lock_fail`` after three restarts.
     - met (CI run of e28ceb5)
   * - S6
     - Test mode locks 0.03 to 0.065 V higher than normal lock, where the ring's gain is another, so
       the reading is 9.3 % low at ss_hot, N = 19, the trim runs to code 15, and the fallback code 6
       gives 1.03 MHz there.
     - high
     - ``band_tables`` gives, for every band and N, the ratio of the ring's gain at the two lock points
       (the reading is multiplied by it after the (2N + 1) / 2N referral) and a fallback code nearest
       2 MHz, both made by ``rtl/band_tables.py`` from the block parameters of the three corners and of
       the schematic ring at tt. The walk starts from the fallback code. On entry to test mode the
       stimulus' mean ramps over 1024 reference cycles, so the step to N + 1/2 no longer swings fb by
       9 ns.
     - Bench ``blocks`` at N = 10 to 19: rows selftest_every_n (tt, ss_hot), trim_margin,
       selftest_flags, fallback_bw_low, fallback_bw_high (every corner); ``doc/results/selftest.md``.
     - met (CI run of e28ceb5, ``doc/results/selftest.md``): error at most 2.99 % at tt and ss_hot,
       margin at least 1 code, fallback 1.52 to 2.45 MHz; the tables are judged at the corners they
       were made from, entries for bands that no parameter set takes at an N were not run, and the
       fallback misses at the crossing ff_wcs, N = 16 (N = 15 with the tied-plate ring of U11;
       ``signoff/pending``: crossing_fallback)
   * - S7
     - CI took 102 min of its 120 and 592 min of CPU, with about 22 ngspice runs on 8 cores, because
       the block measurement was repeated in full by four benches and a fault, the ring's
       configuration ran the whole osc bench for one row, and the command benches ran their own decks
       side by side beside signoff's jobs.
     - high
     - A command bench runs its first simulation in its own signoff job and every further one in a
       slot of a pool (``benches/slots.py``) that ``tests/run.sh`` sizes with both sign-offs' jobs,
       so simulations never outnumber the cores; the loop bench at tt, CI's longest path, takes free
       slots first. Tuning points settle 20 ns instead of 35, one PFD deck takes every offset, bench
       osc runs one transient a band, and ``signoff/ring.toml`` judges its row on band 7 at 0.9 V alone.
       Rows are listed with the slowest bench first.
     - ``.ci/run`` prints CI's wall and CPU time.
     - met: CI took 50 min (2999 s) and 289 min of CPU on 8 cores in the CI run of 2884390
   * - S8
     - A new user had no set-up steps (this machine's python3 lacks the plotting package that bench
       noise imported only after its run), a bare ``make`` started the loop, every bench failed until
       ``make layout`` had run, and no port table or top level placed the IP.
     - medium
     - ``make loop`` and ``make test`` check the tools and ``PDK_ROOT`` and bring up ``build/venv``
       from ``requirements.txt``; a bare ``make`` prints the quick commands with their times;
       ``make bench`` draws the layout first; bench noise checks its plotting package first.
     - A clean clone with an empty HOME: ``make``, ``make model-test``, ``make layout``, ``make
       logic``, the check with klayout or ``PDK_ROOT`` missing, and ``.ci/run`` itself.
     - met: set-up, and the pin and connection tables of ``pll_core`` and ``pll_logic`` in
       ``doc/datasheet.md``
   * - T1
     - When the trim finished, the word stepped from N + s to N with no ramp and ``busy`` fell while
       ``clk_out`` was still 5.0 % fast (tt, N = 10), fb up to 4.7 ns early, with ``lock`` high and
       ``busy`` low, which the datasheet called usable.
     - high
     - The test leaves through a ramp of the stimulus' mean from 1/2 to 0 over 1024 cycles, the entry
       ramp's mirror. A new output ``ready`` rises 128 cycles after lock or after the exit ramp, and
       falls at once on a new N, a loss, a test start or a lost reference. The model's last reference
       cycle outside 150 ps or 100 ppm comes at most 1.14 us after the exit ramp and before lock, at
       every N and at the nine parameter sets of ``tests/cases`` (pllmodel bw and modes on 21af341), so 128 cycles (2.56 us) keep a
       margin of more than two.
     - Bench ``blocks``: rows ready_phase_error and ready_frequency_error (from the first cycle after
       ``ready`` rises, after a self-test, after lock and after a lost reference's return, every N and
       corner); logic bench: trim_n10_ready, trim_n19_ready, ready_new_n, ready_test_start. On
       c8ef3e7's logic, with ``lock`` and not ``busy`` standing for ``ready``, trim_n10_ready read
       3.86 ns and 41,500 ppm and failed.
     - met (CI run of b93601b)
   * - T2
     - A lost reference froze every flop of the logic with ``lock`` high, while the pump ran DN and
       the ring fell to about 0.60 GHz against 0.95.
     - high
     - A check clocked by ``fb``: a 3-bit Gray count of the reference crosses into ``fb``'s domain, 8
       ``fb`` rises without a change set ``absent``, which sets two ``ref_clk`` flops at once. They
       clear ``lock`` and ``ready`` and set the sticky ``ref_lost`` (cleared by a write of STATUS bit
       14). On the reference's return the sequencer starts again from preset. A 1-bit toggle was tried
       first and aliased (``doc/failures.md``).
     - Bench ``blocks``: rows ref_lost_lock_low (at most 2 us from the last edge), ref_return_relock
       (the lock-time row's 20 us), ref_lost_flag; logic bench: ref_lost_locked, ref_lost_in_test; the
       reset test covers the new flops; bench ``flow`` constrains ``fb`` and both crossings. Both
       cases failed on c8ef3e7's logic (``lock`` stayed high).
     - met (CI run of b93601b)
   * - T3
     - After four losses the sequencer sat in FAIL, and a write of CTRL with the same N, as the
       datasheet told, did nothing; ``cal_go`` was ignored there.
     - medium
     - Any write of CTRL in FAIL restarts from preset with a clean restart count.
     - Logic bench: fail_recovery_same_n and fail_recovery_cal_go, both failing on c8ef3e7's logic.
     - met (CI run of b93601b)
   * - T4
     - After a new N the pump kept the old N's code and F3 and the flags their old values (ff_cold
       trimmed at N = 10, then N = 19 with ``cal_auto`` clear: 1.28 MHz, 2.00 dB), and with
       ``cal_auto`` clear from reset the code was 6, not the band's fallback.
     - high
     - Every search ends by loading the fallback code of its band and N (the trim follows it while
       ``pre`` is high), and clears F3, F3_TEST, H1, ``meas_bad`` and ``trim_sat``; a test cut short
       by a new N or a loss goes through that search.
     - Logic bench: new_n_untrimmed_ff_cold, test_aborted_by_new_n (both failing on c8ef3e7's logic);
       bench ``blocks``: rows bw_cal_auto_clear_low, bw_cal_auto_clear_high, peaking_cal_auto_clear
       at every N and corner.
     - met (CI run of b93601b)
   * - T5
     - Two single divider pulses lost at the logic 500 us apart dropped lock, because the tracking
       compared the count with the count at lock and never re-centred it.
     - medium
     - A drift of two counts drops lock; a drift of one count is forgiven once 8192 cycles (164 us)
       pass without another. A pulse lost at every load is made up by the loop itself (the PFD then
       pairs each reference edge with the next divider edge until the ring has gained the cycle).
     - Logic bench: slips_apart (failing on c8ef3e7's logic), slips_close, slips_divider,
       loss_of_lock (1 % off frequency, lock low within 256 cycles).
     - met (CI run of b93601b)
   * - T6
     - A count tie can take a band up to two counts from the nearest (tt with the ring scaled 1.19,
       N = 19, band 4 at 1.17 counts), where the tables assumed one.
     - low
     - ``rtl/band_tables.py`` takes every band within two counts, and picks the code farthest inside
       1.5 to 2.5 MHz over every parameter set that can take the band, among the codes that keep the
       sets whose nearest band it is inside the row.
     - Logic bench: band_tie_tt_n19, band_tie_ss_hot_n10 and 51 cases of the drawn tt ring scaled 0.6
       to 1.4 at N = 10, 14 and 19.
     - partly met (CI run of b93601b): every case takes a band within two counts and both ties hold the rows;
       10 scaled cases miss the bandwidth row (1.28 to 2.90 MHz) and are listed in
       ``tests/known_misses``, because a code indexed by band and N cannot tell a scaled tt ring from
       the corner that takes that band (``signoff/pending``: crossing_fallback)
   * - T7
     - The datasheet gave another start-up and register map than the RTL (``en`` after 50 cycles,
       ``pre`` falling after the settling, CTRL writes, ``code_ovr``, ``lock`` in a test), the rate of
       ``fb`` without a run, and the README's results came from an older run.
     - medium
     - The datasheet follows the RTL: the sequencer's timing from reset, what ``lock`` and ``ready``
       do at each mode change, the register semantics, what the SoC does on each status bit, and a
       table of the mode-change figures (``fb``'s top rate among them) generated from a named run.
     - The documents against the RTL, read for this change; ``benches/datasheet_rows.py``.
     - met (CI run of b93601b)
   * - T8
     - The static phase error was read on a tail still falling (tt) or on the plateau of a start
       6.9 mV off the loop's own lock voltage (ss_hot, 88.5 ps).
     - medium
     - The row is judged only where the last 10 reference cycles agree with the 10 before them within
       5 ps, and the figure is withheld otherwise; the whole run at tt runs to 3.2 us after the
       release. The runs in lock start their held ring with every node low, because a switched-out
       bank plate under a node that started high charged through its switch for microseconds and
       sped the ring up; the static phase error comes from a 60-cycle run with the edges aligned. The
       excess over the 8 ps of skew and mismatch is traced to the ref and fb edges at the PFD (fb's
       edge is faster than the bench's ref) and, at ss_hot, to the pump's net charge at the lock
       voltage; the discriminator's load moves it by under 0.2 ps (``doc/failures.md``).
     - Bench ``loop`` prints its settling test and judges the row on a settled window at every corner.
     - met (CI run of b93601b); the figure at ss_hot still carries about 23 ps of a slow drift of C1
       (``signoff/pending``: locked_start_drift)
   * - T9
     - The pump's and the bias's operating points are found only by ngspice's fallback, and the cp
       bench reads figures from it.
     - medium
     - From a cold start Newton failed at ss, 1.14 V, -40 C (codes 6 and 15, vctrl up to 0.6 V) and at
       fs (code 15, 0.45 V): a few mV of vbn off balance let the replica push up to 10 uA through XRR
       into vr, and A3 with 1 uA tails let vr run to a rail, so vr had no DC path that held it. A3's
       tails went to 12 cells (about 13 uA); all 405 cold operating points of scratch decks over nine
       corners converge. The cp and bias benches mark a fallback point with a sentinel source and
       withhold every figure read from one; the 10 ns pulses run in bench ``cp_pulse`` from a checked
       operating point; bench ``bias`` powers bias and pump up from 0 V with en.
     - Benches ``cp``, ``cp_pulse`` and ``bias`` (rows ``bias_powerup`` and ``bias_powerup_icp``) at
       every corner and at the six crossings (``doc/results/crossings.md``).
     - met (CI run of bc3a126; crossings in clean clones of f9570e9 and 5566e85)
   * - T10
     - The PFD bench finds no operating point at ss_cold_low in a clean clone.
     - medium
     - The PFD bench already held its flops with rst from the first instant; the failure was the
       pump's (T9): nine pumps in one deck failed gmin, source stepping and the transient op. With
       A3's new tails the op converges directly there.
     - Bench ``pfd`` at the six crossings on the extractions (``doc/results/crossings.md``).
     - met (crossings in a clean clone of f9570e9)
   * - D1
     - Drawn, the divider's wiring slows its speed path: the first extraction divided by 2 at 1.5 GHz
       and a later one by 10 for 19 at 1.3 GHz at ss_hot, with 20 to 27 fF on q10, q11 and m1.
     - high
     - The 2/3 cell is one subcircuit drawn once and placed for cells 1 and 2; 0.2 um wires between
       via pads, gate bars on the channel's edge, the mod inverter beside the mod flop and a track order
       that keeps fast nets short and apart (``doc/failures.md``). The extraction's highest input
       frequency at ss_hot is 0.63 of the schematic's (1.850 against 2.950 GHz at N = 20,
       ``doc/results/mmd_fmax.md``). Cell 0's swallow path (N = 19) is slower: scratch decks outside
       the repository put it at 1.45 GHz extracted against 2.3 GHz on the schematic, 11 % over the
       1.3 GHz that cell 0 must reach.
     - ``signoff/mmd.toml`` (row ``mmd_div20_extracted`` at three corners, fault
       ``mmd_riser_via_missing``); bench ``mmd`` on the extraction, which prints ``div_n19_1g3``;
       ``make mmd-fmax``.
     - met (CI run of 0930ef7); the capture aperture at two crossings stays open
       (``signoff/pending``: crossing_mmd_capture)
   * - D2
     - Drawn, the front end's wiring pulled the sampling instants of rising and falling count edges
       107 ps apart at tt, and the bench found 1 to 4 blind samples.
     - high
     - Placement only: the toggle's buffer and the sampler's input pair beside the toggle, the sense
       amplifier's pair symmetric about its axis, series nodes on short Metal2 links. The schematic's
       own gap of 16 ps leaves about 17 ps for wiring (``doc/failures.md``).
     - ``signoff/sdfd.toml`` (row ``sdfd_blind_extracted`` at three corners, fault
       ``sdfd_stub_via_missing``); bench ``sdfd`` on the extraction, and at the six crossings.
     - met (CI run of 0930ef7; crossings in clean clones of 53eeae2)
   * - D3
     - The divider's short deck read its period from fb's second rise, inside start-up, where the
       schematic gives 22.75 for 20.
     - medium
     - The deck reads fb's fourth to eighth rises.
     - ``benches/mmd_div20.sp`` in ``signoff/mmd.toml``.
     - met (CI run of 0930ef7)
   * - D4
     - The divider's extraction changed from build to build (its track order walked a Python set), and
       ``make`` deleted a GDS built only on the way to its extraction.
     - low
     - The order is sorted; the Makefile keeps every GDS (``.PRECIOUS``).
     - ``make layout`` in CI builds every drawn block from a clean clone.
     - met (CI run of 0930ef7)
   * - D5
     - On the drawn divider and front end the static phase error fell from 24.3, 38.2 and 19.8 ps
       (tt, ss_hot, ff_cold, CI run of b93601b) to 8.3, 8.9 and 7.9 ps.
     - low
     - None needed. T8 traced most of the excess to fb's edge at the PFD being faster than the
       bench's ref, and the extracted divider's fb is slower (its delay from ck about doubles); we did
       not trace it further. The slow C1 drift at ss_hot was not measured again.
     - Bench ``loop`` row ``static_phase_error`` at every corner.
     - met (CI run of 0930ef7); ``signoff/pending``: locked_start_drift stays open
   * - D6
     - Drawn, the PFD's reset overlap rose to 279 / 328 / 238 ps (tt / ss_hot / ff_cold) on its first
       extraction, over the 250 ps that keeps the pump's switching noise low.
     - high
     - The reset strip sits between the two mirrored flop strips with short links to both taps, and
       XRD went from 60u to 51u for the drawn loop's wiring (``doc/failures.md``). The schematic now
       gives 145 ps at ff_cold, so the row is judged on the extraction only.
     - ``signoff/pfd.toml`` (row ``pfd_reset_extracted`` at three corners, fault
       ``pfd_tap_riser_short``); bench ``pfd`` on the extraction, and at the six crossings.
     - met (CI run of bc3a126; crossings in a clean clone of f9570e9)
   * - D7
     - Drawn, the pump's 10 ns charge at ss_hot from 0.75 V fell to 4.66 % short (3.86 % on the
       schematic), with dump 51 mV below vctrl at idle, 36 mV of it A1's offset.
     - medium
     - A1's loads twice as wide (dump 14 mV from vr); extracted 4.45 % at ss_hot. The arrays are
       common-centroid with dummies and A2's pairs split in halves about their axis; the switch
       drives keep a free track from sp, sn and vctrl (``layout/cp.py``).
     - ``signoff/cp.toml`` (row ``cp_q10_extracted`` at three corners on ``benches/cp_q10.sp``,
       fault ``cp_dump_cap_island_missing``); bench ``cp_pulse`` on the extraction at every corner.
     - met (CI run of bc3a126)
   * - D8
     - At the two 125 C crossings with bcs passives the drawn pump's 10 ns charge misses: 8.19 %
       (ff_hot_low) and 8.56 % (ss_bcs), UP at code 15 from 0.75 V, where the pulse lifts vctrl to
       0.88 V and the UP cells lose headroom; the schematic misses at ss_bcs too (6.14 %).
     - medium
     - Four attempts (A1's loads, iref's capacitor, the cascode bias, wider PMOS cells and switches)
       moved one crossing or corner at the cost of another, and none was drawn (``doc/failures.md``).
       In lock the pulses are tens of ps and vctrl moves by well under a mV, so the miss bears on
       long pull-in pulses at those crossings.
     - Bench ``cp_pulse`` at the six crossings (``doc/results/crossings.md``).
     - open (``signoff/pending``: crossing_cp_q10)
   * - U1
     - The static phase error at ss_hot was withheld: the run started in lock ran 60 reference cycles,
       2.6 of the loop's slow time constants (23 cycles), from a start about 0.5 mV off its lock
       point, so its two windows still moved (-27.7 then -18.6 ps); its spur and power were printed
       from the same window as if settled.
     - high
     - The aligned run lasts five slow time constants of the corner's own R1, C1, C2, Icp and Kvco
       before its judged cycles (131 cycles at ss_hot, 102 at ff_cold), spur and power are withheld
       with the static phase error, and the bench prints the time constants, the tail ratio and C1's
       drift. The whole run at tt must judge its windows five time constants after the release (7.0
       there; 2.87 after it enters lock, ``signoff/pending``: loop_runtime).
     - ``tests/pll_measures_test.py`` (a tail of known asymptote, unequal windows both ways, sign and
       scale, garbled input, spur and power withheld); bench ``loop`` at the three corners.
     - met (CI run of 38d67ca): 27.3 / 37.5 / 15.4 ps at tt / ss_hot / ff_cold, windows within 0.47
       / 0.22 / 0.66 ps, C1 -0.025 / -0.009 / -0.0015 mV/us
   * - U2
     - The PFD's skew and reset rows timed UP on ``up``, which steers only the dump side. Timed on
       ``upb`` and ``dn`` the drawn PFD's skew was 32.4 / 45.2 / 21.7 ps (tt / ss_hot / ff_cold, row
       20 ps) and its overlap 169 / 187 / 153 ps.
     - high
     - Every PFD row and the model's overlap are timed on ``upb`` and ``dn``; XPB1 1.6u sets both
       outputs of a side together and XNQ1 4u cuts the skew's spread; bench pfd prints the
       PFD-and-pump zero-charge offset. Skew -0.8 / -0.7 / -1.7 ps and overlap 191 / 217 / 167 ps on
       the extraction; ten samples -10.4 to +10.1 ps; the six crossings -3.8 to +1.4 ps and 174 to
       205 ps (working tree of 472af11).
     - Benches ``pfd`` and ``pfd_skew`` (ten samples at tt), ``signoff/pfd.toml`` (row
       ``pfd_reset_extracted``, fault ``pfd_tap_riser_short``).
     - met (CI run of 38d67ca): the same skew and overlap figures, samples -10.4 to +10.1 ps
   * - U3
     - A band override changes the band at once with ``lock`` and ``ready`` high.
     - high
     - not built yet
     - not built yet
     - open
   * - U4
     - The datasheet disagrees with the RTL at eight places and lacks an integrator's section.
     - medium
     - not built yet
     - not built yet
     - open
   * - U5
     - ``ready`` stays high through a cycle slip.
     - high
     - not built yet
     - not built yet
     - open
   * - U6
     - A reference the ring cannot follow is reported locked and ready at the tuning rail.
     - high
     - not built yet
     - not built yet
     - open
   * - U7
     - ``lock_fail`` clears by itself when the reference returns.
     - medium
     - not built yet
     - not built yet
     - open
   * - U8
     - A stale cal_go survives a new N, and a second cal_go queues a second test.
     - medium
     - not built yet
     - not built yet
     - open
   * - U9
     - CI's drawn-block sign-offs ran in series on one core for 46 min, as long as the whole main
       sign-off; the ten PFD samples cost 14 min of CPU for one skew each; CI took 48.8 min and 310
       min of CPU.
     - medium
     - The drawn blocks' sign-offs run in two chains beside the main one; the sampled and faulted
       figures have short decks of their own (``pfd_skew``, ``cp_match``, ``bias_filter``) and the
       front end's sign-off runs its phase sweep alone (``sdfd_blind``); KLU is ngspice's solver; the
       flow's second core comes from the pool; every bench's processor time is tabulated in the
       README by ``benches/cpu_table.py``.
     - ``.ci/run`` prints CI's wall and CPU time; the README's processor-time table.
     - open (CI run of 38d67ca: 63.5 min and 366 min of CPU; the drawn blocks' sign-offs 18.2 and
       12.2 min beside the main one, the PFD samples 0.6 min of CPU; ``signoff/pending``: ci_time)
   * - U10
     - The README reads as a log and about 30 figures name no run or an older one.
     - low
     - not built yet
     - not built yet
     - open
   * - U11
     - The ring's frequency drifted for microseconds from its start state: held at a vctrl it moved
       29.6 / 210 / 9.0 ppm between its first and last 100 ns of a microsecond (tt / ss_hot / ff_cold,
       bench ring_hold on 472af11's drawn ring), and in lock C1 rose 0.33 mV/us. The switched-out
       bank plates floated behind their open switches.
     - high
     - While its element is out, each plate is tied to its node by a 0.3u NMOS driven by the
       element's complement (seven small inverters), so it holds no charge of its own: 0.31 / 0.93 /
       0.10 ppm, and C1's drift in lock 0.0014 mV/us at ss_hot. The ties load the nodes: fmax at
       ss_hot, 125 C fell from 1.212 to 1.100 GHz (row 1.0) and the ring's area rose from 12358 to
       14866 um2; the band tables were made afresh from the new ring's parameters. At ss_hot the loop
       moved from band 6 to band 7, where the front end's jitter is 4.80 ps against its 4 ps share
       (``signoff/pending``: javspecpll:spec:noise_front_end).
     - Bench ``ring_hold`` (row ``ring_hold_drift``, 10 ppm, three corners), ``signoff/ring.toml``
       (fault ``bank_via_missing``), bench ``osc`` at the three corners and six crossings.
     - met (CI run of 38d67ca): 0.31 / 0.93 / 0.10 ppm
