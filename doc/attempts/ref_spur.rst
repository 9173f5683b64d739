.. ---------------------------------------------------------------- ref_spur.rst  attempts at the reference spur

Reference spur
==============

The spur at the reference offset must be -35 dBc or lower on every phase at tt, ss and ff. The
loop bench measures it on ph0 to ph7 of the transistor run after the 30 ps step. Each attempt
gives what changed, the spur it gave and the run that gave it.

1. First cut. 32 um switch, first DAC, divide-by-2 on ph0, and the integral path driving the DAC
   every reference cycle through a first-order delta-sigma (DR-1, DR-2). The clean-clone run of
   .ci/run started 17:55 on 2026-12-20 gave -32.3 dBc on ph0 and -34.2 to -35.1 dBc on the other
   phases at tt, with the edge error still at 46.3 ps pp. ss did not lock and gave no figure.
2. Transistor run started in lock on the restoring side of the phase response, at the code whose
   correction c lies nearest a margin above the response's least advance, with a pole of about four
   reference cycles on the DAC's path (L-9) and a tracking step of 1/256 code. The margin was
   raised from 2 to 8 ps before the run, because the whole-loop deck's ring ran some 7 ps a
   reference cycle faster than the front end's. The clean-clone run of .ci/run started 02:32 on
   2026-12-21 gave -31.8 to -32.4 dBc on seven phases at tt, with c at 13.2 ps a cycle, and
   -22.1 dBc on ph4, which lost an edge after each pulse. ss slid half a ring period (failure
   note 19) and ff stopped at its time limit, so neither gave a figure.
3. Phase buffer with a stronger cross coupling, so that the common-mode kick of the switch would
   not be taken as signal (failure note 23). At 1.2/2.4 um the buffer missed more edges and at
   2/4 um it latched. These were development runs that are not committed, and no spur figure was
   taken.
4. Phase buffer with a differential input, an npn pair ahead of the followers (failure notes 23
   and 45). It kept every edge at tt and ff in development runs, but it loaded the ring's nodes
   about three times as much, and the loop bench's ring tune lost its operating point at tt.
   With the ring's C0 trimmed it kept every edge at tt and ss in front-end runs, and its outputs
   overshot vdig to 1.297 V at ff. Its netlist was never committed to this repository, no
   whole-loop run was made with it, and no spur figure was taken.

Two other changes moved the figures without aiming at the spur. The DAC re-spin against its
major-carry glitch (failure note 24) let the loop hold lock at ss, and the clean-clone run of
.ci/run started 08:58 then gave -20.4 dBc on ph4 at ss (24 missing edges) and -28.4 to -29.7 dBc
on the other phases. The pulse generator's re-spin (failure note 38) came before the clean-clone
run of .ci/run started 14:39, which gave the figures in the table below.

The best figures at each corner are given in the following table.

=======  ==================================  =========================================================
corner   best worst-phase spur               run
=======  ==================================  =========================================================
tt       -22.1 dBc (ph4)                     clean-clone runs of .ci/run started 02:32 and 14:39
ss       -20.9 dBc (ph4)                     clean-clone run of .ci/run started 14:39
ff       -34.2 dBc (ph4)                     loop bench in signoff sim at ff, before the pulse
                                             generator's re-spin
=======  ==================================  =========================================================

The first cut's -32.3 dBc at tt is not counted as the best figure, because that loop was not in
lock within the lock row. In the run started 14:39 ff loses no edge, and one of its eight phases
stays above -35 dBc.

Two causes show in the runs. Every phase carries a sawtooth of the correction c, which the pulse
makes up each reference cycle on a one-sided response. With c at 13.2 ps a cycle the clean phases
read about -32 dBc at tt (run started 02:32), and in the run started 14:39 they read -31.4 to
-31.8 dBc at tt and -28.3 to -28.7 dBc at ss. On top of that, ph4 loses the edge about 160 ps
after each pulse (26 missing edges at tt and 5 at ss in the run started 14:39). The switch's
channel charge lifts both outputs of stage 0 together when it opens, and the pseudo-differential
buffer takes that kick as signal. One lost edge a cycle sets the ph4 figure.

Four attempts are recorded, but only the first two gave a spur figure, and neither buffer change
reached the transistor run. The row is therefore not shown out of reach. It stays pending with
the figures above. A smaller correction (about 4.5 ps at every corner, with a narrower pulse at
ss) and a buffer that ignores the switch's common-mode kick have not yet been tried in a loop
run.
