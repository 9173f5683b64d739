.. ---------------------------------------------------------------- lv_stress.rst  attempts at the lv device stress

Stress on the lv devices
========================

No two terminals of an sg13_lv device may be more than 1.26 V apart at tt, ss and ff, through
supply ramps with the bias disabled and in operation at 2.5 GHz. The blocks bench covers the ramps
only. It ramps vdd and vdig up, down and up again with the bias enable low and the reference at
rest, and prints the worst difference over every lv device of the top. The first cut already carried a
bleed resistor on every follower emitter and bank drain and held the band at 111 in reset (DR-8).
Each attempt gives what changed, the figure it gave and the run that gave it.

1. XMls2 and XMon of the pulse generator gated from vdig instead of vdd, so that their lv sources
   stop at vdig less a threshold (L-7). At ff the lv nodes shift_low, pull_low and start still
   reached 1.345, 1.337 and 1.34 V, through the lv inverters' own gate-drain coupling (failure
   note 12). These figures come from runs of the pulse generator that are not committed, with the
   generator switching, which the blocks bench's stress deck does not do.
2. XMls1 gated from vdig as well. The pulse ended about 100 ps later at ss, so the change was
   withdrawn before a stress figure was taken (failure note 12).
3. The bias enable held low through the supply ramp by a stronger pull-up and 24 fF to vdd
   (failure note 32). Before it the bias started on the ramp and the running phases clocked the
   divider, whose TSPC nodes rose over vdig, and the clean-clone run of .ci/run started 02:32 gave
   1.40 V at ss. With it the ring stays off, and the clean-clone run of .ci/run started 08:58 gave
   1.489, 1.390 and 1.606 V at tt, ss and ff.

The best figures are those of the clean-clone run of .ci/run started 14:39: 1.452 V at tt,
1.390 V at ss and 1.606 V at ff.

With the ring quiet, the buffers' self-biased inverters resolve slowly while vdig ramps, and that
swing still clocks the divider. Its TSPC internal nodes rise 0.15 to 0.35 V over vdig, and the PFD
reaches 1.41 V at ff. The stress deck also integrates with trap and a 100 ps largest step on 50 ps
edges, which rings. For the review of the corners landing (T-8 in the design review) the deck was
rerun at ff and 125 C with gear and 20 ps steps, and the worst difference fell from 1.896 V to
1.444 V, a real overshoot in the divider's TSPC flops. The PFD's 1.41 V at ff was read there as
ringing too. That rerun is not committed here, and the committed deck still uses trap.

Three attempts are recorded, one of them without a stress figure, and none aimed at the divider's
flops or the buffers' rest state, which set the figure now. The row is therefore not shown out of
reach. It stays pending with the figures above.
