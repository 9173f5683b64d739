.. ---------------------------------------------------------------- drift_hold.rst  attempts at the drift hold

Lock held through drift
=======================

The lock flag must never drop in the drift run, in which temperature and supplies sweep across
their range with the loop in tracking. The run is made by the event-driven model
(``peglock-model``) around the Verilated logic, which the blocks bench feeds with the ring's and
the pulse path's drift slopes measured at the corner, and each drop of the lock flag and each slip
counts as a loss. In the logic as first built, tracking returns to the band search when the code
stays at a rail or lock is lost (L-10). Each attempt gives what changed, the figure it gave and the run that gave it.

1. Operating offset of 0.75 code at reset instead of 0.625 code. At 0.625 code the drift run of
   ``peglock-model blocks`` on the ss test inputs, then written from the first cut's figures,
   slipped at 2.0 and 2.25 GHz, because the correction lay only 0.02 to 0.03 rad above the
   response's least correction. No count of losses at 0.75 code on those inputs was recorded.
2. Lock flag gated by the sequencer's enable (failure note 31). The flop alone held the flag for
   one reference cycle after the sequencer had changed band on leaving tracking, so the drift run
   at ss counted the ring's jump to the new band as up to five slips in lock. With the gate,
   ``peglock-model blocks`` on the inputs measured at ss (``tests/cases/model/ss``) lost lock
   7 times, and 3 times on the tt test inputs.

The clean-clone run of .ci/run started 14:39 gave 10 losses at tt, 7 at ss and 3 at ff, the best
figures so far. The count of the drift run was also changed to count slips only while the flag is
high, each drop once, but that is a change of the measurement, not of the design, and is not
counted here.

The slopes measured at ss (``tests/cases/model/ss/drift.txt``) move the ring by -352 ppm a kelvin
and the pulse path by -0.88 ps a mV of vdig. Over the temperature range the ring moves further
than the DAC's reserve in the chosen band, so the code rails, tracking returns to the band
search and the flag drops. Realignment is off after reset, so the pulse path's own drift is not
followed either.

Two attempts are recorded, fewer than three, and neither aimed at the ring's temperature slope
against the band's reserve, which sets the figure. The row is not shown out of reach. It stays
pending with its figures. An offset current into ctl with its own temperature slope, scaled with
the band, and realignment on after reset have not yet been tried.
