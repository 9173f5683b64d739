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
