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
every node at 0 V and the supplies ramping in 2 ns, and lets the clock settle for 40 ns before
the reference starts.

4. Pump dead for short pulses
-----------------------------

The first charge pump delivered no charge for up or dn pulses shorter than about 150 ps (200 ps at
ss), so the PFD's reset delay was made long: both pumps were on together for 440 ps every cycle,
and up and dn differed by 13.7 fC at tt. Its gain selection also switched each unit's bias through
level shifters and kit cells (138 transistors). The pump now keeps its sources on and steers them
with one fast pair per direction, the gain bits select units statically, and the PFD is built from
dynamic set nodes with a bare NOR reset (56 transistors). The minimum pulse is 183, 254 and 133 ps
at tt, ss and ff, and the net charge at zero phase error is -0.20, -0.14 and +0.06 fC (development
decks of the pump and PFD).

5. Injection driver sized for the wrong load
--------------------------------------------

The first pulse generator was sized for an injection switch of 4 um, while the ring's switch is
32 um wide with four fingers, about eight times the gate load. It also held about 270 transistors
in kit flip-flops. The generator now drives the ring's own switch device in its development decks,
retimes only inj_en with one latch, and holds 59 transistors. Its edges are 37 to 50 ps at tt and
57 to 75 ps at ss.

6. Whole-loop run too slow
--------------------------

The first whole-loop deck held about 1,400 transistors and cost about 39 ms of CPU a time point,
so its 70,000 points took close to an hour. Every MOS is evaluated at every time point whether it
switches or not, so the pulse generator, pump and PFD were rebuilt with fewer devices (see above).
An attempt to bring the divider from 462 to 170 transistors failed: pass-gate and tristate muxes
of eight phases did not reach 2.6 GHz at ss in that budget. The divider keeps its working version.

7. Register presets on the logic's output nets
----------------------------------------------

The first whole-loop run never locked: the divider divided by 16 and the ring ran near 2.9 GHz.
The loop deck named the digital nets of the preset registers (into the logic) exactly as the
logic's output nets (band, code, align, rate, gain, width), so each pair was one net with two
drivers, and the bits that disagreed were unknown. The DAC bridges turned unknown into half of
vdig, which the DAC and the divider read as neither level. The preset nets now carry their own
prefix, and a deck of the logic alone showed every output at its preset level.

8. Injection does not hold the ring at ss
-----------------------------------------

In the loop bench at ss the pump settled the edge error from 181 ps to -3 ps in 35 reference
cycles, but once the pump was off and the pulses on, the ring did not lock to them. Its natural
frequency at the handover was 2.505 GHz, 0.2 % (about 5 MHz) fast, and it drifted through the pulse
by about 15 ps a reference cycle until a pulse swallowed half a ring cycle, over and over. The
pulse is 160 ps wide at ss (width code 1), 40 % of the ring period, so it stalls the ring instead
of nudging it, and the lock range of the short (about 8 MHz two-sided at tt from the ring's own
decks) is not much larger than one DAC step (3.5 MHz). The integral path also moves only 8/256 of a
code a cycle in pump lock, so the preset code is still about a step off at the handover. Not fixed
yet: the fixes are a gamma bench to size switch and width for a 20 MHz lock range, an alignment of
the pulse to the ring's null before the handover, and a handover only after the integral path has
balanced.

9. Starting error not the one asked for
---------------------------------------

The loop bench places the first reference edge 200 ps ahead of the div edge that it predicts from
two div edges of the 40 ns pre-run, but the tt run started 703 ps apart, and the error stayed near
700 ps for the first five cycles before the pump acted. The cause has not been found yet; the pump's
bias, which pump_en releases only at the first reference edge, is the first suspect. Listed as
loop-start-error in the pending list.
