.. ---------------------------------------------------------------- failures.rst  design failures met

Design failures
===============

Each failure met while the design was built is kept here with its cause and its fix.

1. Behavioural loop never corrected
-----------------------------------

The first behavioural loop (``benches/behavioural/loop_behavioural.sp``) drifted by 2 ps a
reference cycle with the pump on. The XSPICE ``d_dff`` reset is active high, and the reset was fed
from a NAND of up and dn, so both flops were held in reset. The reset is now the AND of up and dn
through a 60 ps delay, and the pump-only loop settles from 87 ps to 16 ps in 20 reference cycles.

2. Bias start-up took 70 ns
---------------------------

Started with every node at 0 V, the bias reached its current only after about 70 ns at tt. Its
start-up injector fed the core's base node, but the core then had to pull the mirror gate line
down by itself, and that line carries about 3 pF of mirror gates. The start-up pull-down was also a
0.3/20 um device, whose own gate load slowed the release. A kick transistor now pulls the gate line
down directly while the core is off, and the release device is 0.3/4 um against a larger sense
copy. The core reaches its current in 5, 13 and 3 ns at tt, ss and ff from a step of the supply,
and in 0.64 us on a 1 us supply ramp (development decks of the bias alone).

3. Operating point of the whole clock
-------------------------------------

The operating point of the whole-loop deck does not converge (gmin and source stepping and the
transient operating point all fail, reporting the bias core). Initial conditions on the ring or the
bias nodes under ``uic`` make the first time point fail as well, because they forward-bias
junctions whose other nodes start at 0 V. The loop deck therefore starts with the supplies on and
every node at 0 V, and lets the clock settle for 40 ns before the reference starts.
