Second review of the plan (issue 4)
===================================

Cases found by reading the plan and the specification. Each entry says what the case is, in short,
what this project does about it, and where its test or pending item stands. The first review's
findings R1 to R9 are in ``docs/review.md``.

1. Self-test at N = 15 crosses the divider's range-extension boundary
---------------------------------------------------------------------
In test mode N = 15 dithers with 16. At /15 the range extension bypasses the fourth 2/3 cell, so its
state when p4 rises is arbitrary and the first /16 period can end up to eight cycles early or late: a
kick of half a reference period each time, and a meaningless reading at that rate. The sign-off rows
use N = 10 and 19 only, so nothing would show it.

Rule: the divider divides every period correctly across the 15/16 boundary; while p4 = 0 the fourth
cell is held in the state that starts a full /16 period. Test: ``benches/mmd.sp`` alternates 15 and 16
every output period and checks each period (``alt1516_bad``), a row of the project's configuration.

2. The lock detector holds lock with the output up to about 1.5 % off frequency
------------------------------------------------------------------------------
With fresh 64-cycle windows, a loop whose ring tops out 1 % low counts 63 or 64 edges every window, so
the difference never exceeds one and ``lock`` stays set while the loop slips a cycle every 2 us.

Rule for ``lock_det`` (not built yet): keep a running difference of fb and ref edges from the moment
of lock; in lock it stays within +-1 of its start, and any further drift is loss of lock. The lock_time
row may only count lock from this detector. Pending until the logic is built.

3. Bias noise through ivco is missing from the jitter budget and bench
--------------------------------------------------------------------
At least two thirds of the ring current is the fixed share from ``ivco``; one bias device's noise,
mirrored into the ring, can by itself integrate to about 17 ps rms at 125 C, and the jitter bench as
planned would not see it.

Rule for the noise bench (not built yet): the bias block's ``.noise`` through ``ivco`` is a source of
the jitter figure and a line of the budget; the ivco mirror gate is filtered well below the loop
bandwidth with a bypass during start-up. Pending until the noise bench is built.

4. A change of N while locked starts no band search
--------------------------------------------------
A rate change small enough to slip no cycle leaves the loop in its old band, possibly with vctrl past
0.9 V, outside the pump's matched window, and self-test there needs more than the supply.

Rule for ``regs`` and ``seq`` (not built yet): every write that changes N clears ``lock`` and the
restart count and runs preset and band search again; a model test steps N up and down from lock and
checks vctrl inside 0.3-0.9 V. Pending until the logic and model are built.
