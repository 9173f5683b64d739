.. ---------------------------------------------------------------- lock_flag.rst  attempts at the lock flag of the transistor run

Lock flag of the transistor run
===============================

The loop bench enters tracking by a calibration restore of the product logic, which never sets the
lock flag, with the lock window at 16 cycles. The flag must then rise from a counted window of cnt
and stay high to the end of the run (project row lock_flag, figure lock_flag_risen). A window sets
it when its count is within 2 of the target and enough of its early decisions fall on each side.
The reference's first edge carries the 30 ps step, and the logic loads the restore on its fifth
edge. Each attempt gives what changed, what the runs gave and which runs they were. All runs are
``signoff sim signoff/peglock.toml loop`` at the corner named.

1 Attempts
----------

1. Restore with a trimmed fraction, 26 cycles, early share of 1/4 to 3/4. The bench aimed the fine
   code one step early of the balance and trimmed the restored fraction from the settling error of
   the first four edges, while the restore still waited in the settings handshake. The ff run's
   flag rose at cycle 26 (fraction 70/256). The tt run settled at -0.95 ps, where early came in 3
   cycles of the window, and its flag did not rise (runs at commit 70bef9f).
2. Early share of 1/8 to 7/8 for the flag, after the restore moved to the reference domain's own
   flops. The tt flag rose at cycle 22. The trim now came after the logic had loaded the restore,
   so the ss run held the bare code 23 ps early, with early in every cycle, and the ff run's flag
   did not rise (runs of commit f1c6222 with the new bounds in the working tree).
3. Trim written after the fourth edge, before the load. tt and ff rose at cycle 22. At ss the
   fraction (156/256) pulled the loop from 19 ps early to the balance only by cycle 20, so the first
   window after the restore held early in 15 of its 16 cycles (runs at commit 67324c3).
4. 42 cycles, two windows after the restore. tt and ff rose at cycle 22 and held. At ss the loop
   went 4 ps past the balance by cycle 27, where early stayed low to the end, so the second window
   held no early decision (runs at commit c857b4c, 2251, 2353 and 2791 s of CPU at tt, ss and ff).

2 Open points
-------------

At ss the preset aims the loop 19 to 23 ps off, because the probe reads the ring's phase response
at 2.8 ns spacing while the loop pulses every 8 ns (design review T-3). A whole code moves the
settled error by about 35 ps at ss, so the restored fraction must carry the correction, and the
DAC's pole and the weak pull of the pulses at ss make that pull-in last some 15 cycles, while the
trim's estimate from the second to fourth edges overshoots. A probe at the loop's own rhythm
would aim the preset where the loop settles, which also bears on model_agreement at ff and
lock_correction at ss.

3 Attempt 5
-----------

5. Probe pulses at the loop's 8 ns rhythm (one reference period apart) instead of 7 ring periods.
   The lock flag rose at cycle 22 at tt, ss and ff, with step_residual 14.75, 39.92 and 3.79 %
   (signoff sim runs of the loop bench on branch fix13, bench CPU 2478, 2521 and 2946 s). The row
   is met at every corner in those runs.
