.. ---------------------------------------------------------------- model_agreement.rst  attempts at the model's agreement

Model agreement of the loop step
================================

The loop bench starts the transistor deck in lock with the reference 30 ps early at its first edge
and records the divider-minus-reference error at each of its 27 edges. ``peglock-model deck`` runs
the same step on the event-driven loop: the ring with its DAC path, the divider and early flop, the
pulse at the deck's own delay and the Verilated integral path held in tracking (band, code and
gains as the deck had them, injection on, pump off). It starts from the deck's first edge and reads
every figure from the same bench run. model_error_pct is the largest difference of the two
responses, cycle by cycle, as a share of the 30 ps step, and the row allows 20 %.

Every figure here is from one run of the loop bench at tt (``signoff sim signoff/peglock.toml loop
--corner tt`` at commit 40e288e, 1577 s of CPU), except attempt 5, which names its runs. Its model
folder was written again from the same run's files by the model-input block of commit 7383d91.

1 Model inputs
--------------

The deck run reads the following figures, all written by the loop bench into ``model/state.txt``
and ``model/gamma_20.txt``.

=================== ================ =======================================================
Figure              tt run           Source in the loop bench
=================== ================ =======================================================
free_period_s       400.512 ps       line through the 12 ring crossings before the first pulse
start_error_s       32.349 ps        divider minus reference at the deck's first edge
first_theta_rad     3.071034         first pulse centre on that free-running grid
first_gamma_rad     0.396878         its advance, on the crossings 11 to 19 periods after it
first_pulse_shift_s -0.099 ps        the probe's first pulse less its spaced pulse
dac_pole_s          76.44 ns         ctl in mid-cycle fitted to the deck's code steps
early_offset_s      2.44 ps          least error of a late decision (the deck made no early one)
hz_per_code         -3.398 MHz       ring tune, codes 32 and 96
gamma_20.txt        16 points        probe sweep, pulses 7 ring periods apart
=================== ================ =======================================================

The probe's response is moved by a constant so that it passes through the deck's first pulse,
which is the deck's own reading of gamma at the loop's 8 ns rhythm. Only the sum of the pulse
delay and the divider delay reaches the edges, so the run places the divider on the ring's
crossing and the pulse where the deck's first pulse fell. The early offset is a bound when the deck
makes decisions of one kind only, as at tt.

2 Attempts
----------

1. Pulse map. The one-line map of the first landing (``peglock-model locked``) gave 11.96 %. It
   starts on the aimed phase and returns to it by construction. It is kept as a diagnostic and now
   prints pulse_map_error_pct.
2. Deck run, probe read by chords. The response between the probe's points is linear, moved by
   +0.0092 rad onto the deck's first pulse, with a DAC pole of 75.36 ns from a coarser grid of the
   same fit. 11.80 %. The model sits 0.5 to 1.4 ps late in cycles 8
   to 20, where the deck sits 2.4 to 4.7 ps late. With the ring period of the deck's 10 to 19 ns
   window (400.499 ps) and the first pulse read on that grid it gave 11.76 %, with a 30 ns DAC
   pole 10.79 %, with an early flop that never decides early 11.97 %, and with the probe unmoved
   6.83 %.
3. In-loop response measured. The deck's own pulses were read one by one (grid on the 10 ring
   periods before each pulse, shift on the 2.5 to 9.5 after it). At the lock the loop's response
   lies below the probe's chord, while at the first pulse it lies above it, so no constant moves
   the chords onto the loop. The probe has no point between 3.307 and 3.906 rad, and the chord
   across that gap reads the convex foot of the response high, where the loop locks.
4. Deck run, probe read as a cubic. The response is resampled at 1024 points with a cubic through
   the probe's points, each slope from its two neighbours, then moved by +0.0067 rad onto the
   deck's first pulse. 6.04 %. The model settles 3.3 ps late against the deck's 4.7 ps. With the
   10 to 19 ns ring period it gave 5.87 %, with a 30 ns DAC pole 5.14 %, with an early flop that
   never decides early 6.23 %, and with the probe unmoved 5.54 %. This is the deck run in the
   loop bench. At tt the cubic meets the deck's pulses at the lock, and the first pulse, which
   follows 25 ns without pulses, reads 0.0067 rad above it.

5. Product logic and restore. The loop run now enters tracking by a calibration restore of the
   product logic, whose fraction is trimmed before the logic loads it on the fifth reference edge,
   and runs 42 cycles. The model first ran its integral path from the first edge and gave 17.36,
   7.21 and 32.00 % at tt, ss and ff (runs of 26 cycles at commit 67324c3). Loading the restored
   code and fraction on the fifth edge and holding the level until then, as the chip's bypassed
   outputs do, gave 10.47, 8.46 and 26.29 % (signoff sim runs at commit c857b4c). At ff both
   hold code 44 from edge 2 to 8, where the deck settles at -3.7 ps and the model at -10.4 ps, so
   the probe's response read near the lock point is the part that differs. The tt run of these
   is the test input in ``tests/cases/model/locked``.

The table below compares the deck's own pulses with both readings of the probe (attempt 3).

========= =========== ========== ===========
theta rad deck, rad   chord, rad cubic, rad
========= =========== ========== ===========
3.071     0.399       0.388      0.390
3.304     0.270       0.249      0.248
3.503     0.162       0.170      0.162
3.512     0.158       0.166      0.158
========= =========== ========== ===========

3 Open points
-------------

The DAC pole rests on the one code step and return at the deck's second edge. A one-pole fit
gives 75 ns against the blocks bench's 30 ns at ss, because ctl keeps falling for a cycle after
the code returns. The difference moves the figure by about 1 % at tt. At ss the in-loop response
sat 0.065 rad above the probe's in an earlier run; the move onto the deck's first pulse is meant to
take that up, which no run has yet shown.

Attempt 6
---------

The probe at the loop's 8 ns rhythm (failure note 67): model_error 7.61 % at tt, 10.61 % at ss
and 25.08 % at ff in signoff sim runs of the loop bench on branch fix13. ff still misses 20 %.
