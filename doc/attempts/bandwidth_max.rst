.. ---------------------------------------------------------------- bandwidth_max.rst  attempts at the largest loop bandwidth

Largest loop bandwidth
======================

The pump-lock bandwidth must stay at 4.8 MHz or less at every corner and rate, with the
bandwidth_min row holding it at 3.2 MHz or more. The blocks bench measures the pump, DAC and ring
gains at the corner and the event-driven model (``peglock-model``) gives the bandwidth at each
rate from them. Each attempt gives what changed, the figure it gave and the run that gave it.

1. First cut. One pump gain (2) in every band. The review of the first loop on transistors put the
   bandwidth at 5.9 MHz at tt with it (L-6 in the design review).
2. Pump gain chosen for each band from a register table (1, 1, 2, 2, 2, 2, 3, 3 for bands 0 to 7),
   aimed at about 4 MHz, because the ring's gain falls from band 0 to band 7. ``peglock-model
   blocks`` gave 3.75 to 4.78 MHz on the tt test inputs, then written from the first cut's
   figures, and 4.38, 3.34 and 3.52 MHz at 2.0, 2.25 and 2.5 GHz on the inputs measured at ss
   (``tests/cases/model/ss``). The clean-clone run of .ci/run started 14:39 gave 4.28, 4.80 and
   5.24 MHz at tt, 4.43, 3.22 and 3.58 MHz at ss, and 5.50, 4.14 and 4.62 MHz at ff.

Two changes of the measurement moved the figures as well: the bandwidth is taken from the mean of
the up current and the reversed dn current, and the blocks bench gives the pump's figures as the
signed net current into ctl. Neither is a change of the design, and neither is counted here.

The best figures are those of the clean-clone run of .ci/run started 14:39 above. The largest,
5.50 MHz at ff and 2.0 GHz and 5.24 MHz at tt and 2.5 GHz, miss the row.

The pump's gain is set by band from a fixed table, while the ring's gain at the chosen band and
code spreads about 1.7 times over the corners, against the 1.5 between the two bandwidth rows. The
table's steps are coarse, and the pump's up and dn currents differ by 19 % at ss with gain 3 (see
pump-mismatch in the pending list).

One attempt is recorded after the first cut, fewer than three, so the row is not shown out of
reach. It stays pending with the figures above. Finer pump steps, set from a ring gain that the
logic measures in the chosen band, have not yet been tried.
