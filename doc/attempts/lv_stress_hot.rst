.. ---------------------------------------------------------------- lv_stress_hot.rst  attempts at the lv stress at 125 C

Stress on the lv devices at ff and 125 C
========================================

The lv stress row holds at the fast corner's supplies and 125 C as well, at 1.26 V. The blocks
bench runs the same supply-ramp deck as for lv_stress at that corner.

No change has aimed at this corner on its own. The three attempts in ``lv_stress.rst`` came
before its first figure, and the third of them (the bias enable held low on the ramp) was already
in the clean-clone run of .ci/run started 08:58, the first run with a figure at this corner. The runs
gave the figures in the following table.

=================================================  ========
run                                                figure
=================================================  ========
clean-clone run of .ci/run started 02:32           none, the ring deck stopped (too few crossings)
clean-clone run of .ci/run started 08:58           1.963 V
clean-clone run of .ci/run started 14:39           1.896 V
=================================================  ========

The worst node was a swallow node of the divider's third 2/3 cell in the run started 14:39.

The best figure is 1.896 V, from the clean-clone run of .ci/run started 14:39. The cause is the
TSPC overshoot described under lv_stress, together with the trap integrator's ringing on 50 ps
edges. Rerun with gear and 20 ps steps for the review of the corners landing (T-8 in the design
review), the deck gave 1.444 V at this corner, still over the limit. That rerun is not committed
here, and the committed deck still uses trap.

No attempt has been made at this row, so it is not shown out of reach. It stays pending with its
best figure.
