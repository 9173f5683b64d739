.. ---------------------------------------------------------------- bandwidth_min.rst  attempts at the least loop bandwidth

Least loop bandwidth
====================

The pump-lock bandwidth must stay at 3.2 MHz or more at every corner and rate. The blocks bench
measures the pump, DAC and ring gains at the corner, and the event-driven model gives the
bandwidth at each rate from the ring's gain at the control point where the pump locks. The row
held at ss with 0.5 % of margin (3.22 MHz at 2.25 GHz) until the phase buffer took its limiting
pair. Each attempt gives what changed, the figure it gave and the run that gave it.

1. Buffer with the npn limiting pair (failure note 68). The pair's followers load the ring's
   nodes less than the former ones, whose emitters drove the CMOS stage, so the ring runs 0.1 to
   0.3 % faster at ss. A signoff sim run of the blocks bench at ss gave 4.30, 3.185 and 3.47 MHz
   at 2.0, 2.25 and 2.5 GHz. ``peglock-model blocks`` on that run's inputs with only the ring tune
   taken from a run with the former buffer gave 3.216 MHz again, so the ring tune alone moves it.
2. Bleed resistors on the new input followers, as on the former ones, so that they draw the same
   current. The ring ran faster still (0.15 to 0.3 % against the former buffer, signoff sim run of
   the tune bench at ss), and the model on that tune gave 3.178 MHz at 2.25 GHz. The bleeds are not
   in the product.

The best figure is 3.185 MHz at ss and 2.25 GHz (attempt 1), which misses the row. The ring's gain
at the pump's control point moves by about 1 % for a 0.1 % shift of the tune, against the 0.5 %
that the row had, and the pump's gain is set by band from a fixed table of four coarse steps. Two
attempts are recorded, fewer than three, so the row is not shown out of reach. The pump gain
calibrated from the ring gain that the logic measures in the chosen band (bandwidth_max) is the
fix that the plan holds and is not built.
