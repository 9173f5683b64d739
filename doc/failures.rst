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

10. Phase response flattened by a wide pulse at ss
--------------------------------------------------

With the 32 um switch the gamma bench measured 0.038 to 0.291 rad at ss and 2.5 GHz (5.0 MHz of
lock range), one-sided. The switch was raised to 96 um with three identical dummies, C0 was cut
from 54 to 20 fF to pay for its capacitance, and the pulse generator's output stage was enlarged
until it pulls the 96 um gate to 0 V. tt then reached 13.3 to 14.0 MHz and ff 17.9 to 19.5 MHz,
but ss stayed at 6.6 to 8.8 MHz. The pulse is 185 ps wide at ss, 140 ps at tt and 95 ps at ff, so at
ss and 2.5 GHz it covers 45 % of the period and the response flattens into advance only. A wider
switch (128 um, 6.9 MHz) and a stronger ring with a lower load (4.1 to 4.3 MHz, because the switch
is then weaker against the load) did not help. Open, listed under lock_range.

11. Pulse generator not recovered between close pulses
------------------------------------------------------

With pulses about 3 ns apart on the gamma bench, the level shifter's pull-up gate reached only
1.2 V at ss before the next pulse, because its PMOS was 1 um wide, so each pulse had another shape.
The PMOS is now 6 um and the gate reaches 1.66 to 1.70 V before every pulse.

12. lv nodes of the pulse generator above vdig at ff
----------------------------------------------------

Gating the hv cascodes XMls2 and XMon from vdig did not bring the lv nodes of the pulse generator
under 1.26 V at ff (shift_low 1.345 V, pull_low 1.337 V, start 1.34 V). The overshoot comes from the
lv inverters' own gate-drain coupling when their inputs switch, not from the cascodes. Gating
XMls1 from vdig as well delayed the end of the pulse by about 100 ps at ss. Open, listed under
lv_stress.

13. Divider retime margin at ss
-------------------------------

The divider now divides on ph2 with a transmission-gate phase tree (about 261 transistors, down
from 462, and a third less CPU a ns). Muxing the retime data into one flop slowed the data edge by
about 70 ps and left 14.5 ps of setup at tt, so the choice is now made after two last flops. The
early path resamples the held data half a period before the last flop, and at ss the TSPC flop's
clock-to-output eats most of those 200 ps: the worst margin is 68 ps at tt, 58 ps at ff and about
27 ps at ss (the last two from a divider-only development deck). Open.

14. Select tree that never reached the rails
--------------------------------------------

The divider's first transmission-gate select tree, three gates in series with one inverter, swung
only 0.27 to 0.85 V at 2.5 GHz, so the selected clock never went low. An inverter now restores
each level of the tree.

15. Operating point lost through a DAC pole resistor
----------------------------------------------------

An rppd resistor with no DC current on the DAC's output gate line stopped the operating point of
every deck with the ring from converging. The resistor of the DAC path pole is now a triode hv NMOS,
which costs a pole that moves from 29 ns (ss) to 60 ns (ff).

16. Pump lock hunted at the reset integral step
-----------------------------------------------

Around the loop model, pump lock at the logic's reset integral step (a quarter code a cycle) hunted
about 240 ps peak to peak with a 48-cycle period, because the loop's delay (two flops on early, the
DAC pole of four cycles, the pump's own time constant) makes a large bang-bang integral step ring.
No balance window was ever clean, the gain never stepped down, and pump lock timed out forever. The
integral step now starts at half a code and drops an octave at each window that is balanced or
reverses the previous one, and a count window judges lock.

17. Loss of reference aliased with a slow ring
----------------------------------------------

With the ring far too slow, div ran near half the reference, and the loss-of-reference detector's
single toggle aliased on div's falling edge, so the band search restarted and calibration never
failed. The detector now counts reference edges in a three-bit Gray code.

18. Alignment found no crossing on a one-sided response
-------------------------------------------------------

With the pulses on and the pump still on, a response that only advances the ring keeps div early
at every coarse phase, so the alignment scan found no crossing and the handover timed out. The
frozen accumulator is now offset slow by an operating correction (a register field, 0.75 code at
reset), so early/late crosses where the response equals that correction on its restoring side.

19. Loop at ss moved half a ring period
---------------------------------------

In the clean-clone run at ss the loop bench placed the pulse where it aimed (the first pulses land at
5.6 to 5.8 rad on the ring, on the falling side of the response), and the ring held for three
reference cycles. Then the integral code dithered once from 64 to 63, ctl rose by 1.3 mV instead of
falling, and the ring period grew from 400.98 to 402.6 ps, some 32 ps a reference cycle of extra
correction against a hold margin of about 9 ps. The ring slid to the equivalent restoring point half a
ring period away (the response repeats every half period, because the switch is symmetric) and div
settled 194 ps late. Cause: the DAC's level shifters pull a switch gate down fast through the hv NMOS
but up only through the small latch PMOS, so every switch turns on before its partner turns off; at
the major carry 64 to 63 and back, bits 0 to 5 and bit 6 overlap and the output briefly carries all
127 units, and the output pole spreads that charge over several cycles. At tt the code sat at 37,
where a dither flips bit 0 alone. Read from the run's waveforms (ring period between pulses, ctl and
the code at each reference edge). The run also stopped 0.2 ns after its last reference edge, before
that edge's late div edge, so the lock-error measurement stopped the bench. Fix: the DAC re-spin of
note 24 and the later stop of note 27; with them the loop bench at ss holds lock at code 65.

20. Blocks bench stopped on the pulse-generator deck
----------------------------------------------------

The blocks bench's pulse-generator deck gave NaN in its operating point at tt and ff with the
re-spun pulse generator (it was written against the first cut, and ran at ss), so the bench
stopped before its ring figures there. At 125 C with the ff supplies the ring deck's frequency
measure found too few crossings. Open, listed under the band and lv rows.

21. Ring tune window too short at 2.0 GHz
-----------------------------------------

The shared ring tune measured codes 32 and 96 over 3 ns from their own operating points, which
holds fewer than six crossings at 2.0 GHz, so the gamma bench stopped at that rate at tt. The gamma
bench now sweeps the bands once for all three rates with 5.5 ns a band.

22. Settle bench divider fit at ss
----------------------------------

At ss the settle bench's divider fit found no div edge for retime code 0: it ran the divider with the
ring at 2.76 GHz and the DAC off. Fix: the fit runs at code 0 in the band whose code-0 frequency is
nearest the target, with its delays in ring cycles.

23. ph4 missed an edge after every pulse
----------------------------------------

The loop bench at tt gave -22.1 dBc of reference spur on ph4 against about -32 dBc on the other
phases. Reading its waveforms, ph4 has 19 rising edges in each reference cycle instead of 20: the edge
about 160 ps after each pulse is a runt. A front-end run of bias, ring, pulse generator, DAC and
buffers with the reference every 8 ns shows the same on ph0 (the ring there locked at the equivalent
point half a ring period away). Cause: when the switch across stage 0 opens, its channel charge goes
into both outputs, which rise together by 0.1 to 0.2 V for some 200 ps; the buffer is
pseudo-differential (each input single-ended through its follower, AC coupling and a self-biased
inverter, weakly cross-coupled), so it takes that common-mode kick as signal and its first stage
stays near mid-rail for the next half cycle. A stronger cross coupling made it worse (1.2/2.4 um
missed more edges, 2/4 um latched). The fix tried is a buffer input that compares the two inputs.
A first one, a bipolar pair ahead of the followers, kept every edge at tt and ff in its development
runs, but it loads the ring's nodes about three times as much, so the ring runs slower and the loop
bench's ring tune lost its operating point at tt with it; it is not in the product. Open, listed
under ref_spur.

24. The DAC's glitch came through its output mirror rectified
-------------------------------------------------------------

On the DAC glitch bench (``make dac-glitch``) the first-cut DAC put 7.6, 14.4 and 6.8 code-cycles of
charge into ctl at a 64 to 63 to 64 toggle (tt, ss, ff). The glitch in the summed cell current was
only 0.47 code-cycles at tt: bit 6's latch drives 64 switch gates through a 0.5 um PMOS, so those
gates took about 8 ns to rise and the sum swung by 60 uA each way, and the square-law diode and the
triode pole resistor turned that swing into net charge. Fix: the three top bits as unary 16-unit
cells, every cell with its own level shifter and buffered gates, the switch that turns on moving
first, a matched spill diode and 1 pF on the sum. The bench then gives 0.030, 0.085 and 0.100
code-cycles.

25. Uneven current split in the DAC while both switches conducted
-----------------------------------------------------------------

With the dumped current into a 20 um spill diode and 0.5 um switches, sum and spill sat 0.16 V apart,
so the shared tail split unevenly while both switches of a cell were on (0.4 code-cycles at code 32,
tt). Fix: 1.5 um switches and wider, matched diodes.

26. The whole-loop deck's ring ran faster than the front end's
--------------------------------------------------------------

At ff the loop bench's deck ran its ring 0.67 ps a period faster than the front end at the same code,
which asked for -13.9 ps of correction a cycle where the pulse can retard the ring by 6 ps at most.
The deck fell back to another crossing and placed the reference 128 ps off, and at 17.5 s of CPU a ns
the deck needed about 66 minutes, so the clean-clone run stopped at its limit with the deck's last
lines still in ngspice's output buffer. Fix: a 6 ns trial run of the whole-loop deck measures its own
ring before the code and the locked phase are chosen; ff then takes code 39 and locks.

27. The loop bench stopped on a late divider edge
-------------------------------------------------

At ss the run stopped 0.2 ns after its last reference edge while div was 193 ps late, so the lock-error
measurement found no divider edge and stopped the bench. Fix: the run ends 1.2 ns after the last
reference edge, and a slip shows as failed rows.

28. The first pulse after the preset comes late
-----------------------------------------------

In the loop deck at tt the first pulse, on the stepped edge, comes 409.9 ps after its reference edge
against 376.6 ps for every later pulse, and is 154.6 ps wide against 136.5 ps: the pulse generator
has been idle for some 20 ns after the preset, where the probe's first pulse followed a warm pulse.
So it lands 0.06 rad past the aimed phase and corrects 4.3 ps, and the model, which applies every
pulse at the same delay, differs from the transistors by 38.9 % of the step at the first cycle and by
at most 16 % from the second on. Open, listed under model_agreement.

29. The pulse generator needs 2 ns with ref low
-----------------------------------------------

At ss reference edges 2 ns apart gave 67 ps pulses instead of 186 ps, and 3 ns apart gave 182.5 ps, so
a phase-response probe with pulses 2 ns apart measured 0.002 to 0.13 rad where 3.6 ns gives 0.12 to
0.47 rad. The model-inputs probes keep their pulses 3.6 ns apart.

30. The alignment's target sat on the response's floor at ss
------------------------------------------------------------

Fed with inputs measured at ss, the model locked only at 2.0 GHz. The operating offset of 0.75 code is
0.12 to 0.14 rad at 2.25 and 2.5 GHz, where the ss response never falls below 0.08 to 0.12 rad, so the
restoring crossing was narrow or missing; the fine binary search then overshot (the top fine bit alone
moves the pulse 61 ps at ss, more than a coarse step) past the response's least point onto the
unstable branch and ended at fine 15; and the model wrapped the divider's retime delays at the 2.5 GHz
period at every rate. Fix: the coarse scan at fine delay 8, a fine search bracketed between two coarse
phases in steps of two, one rescan with the offset added again, and retime delays rescaled to the
rate's period. The model then locks at 8.96, 8.77 and 8.84 us.

31. The lock flag lagged the sequencer leaving tracking
-------------------------------------------------------

The lock flag stayed high for one reference cycle after the sequencer had changed band on leaving
tracking, so the model's drift run counted the ring's jump to the new band as up to five slips in
lock. Fix: the flag is gated by the sequencer's enable.

32. The bias started with its enable low
----------------------------------------

On the blocks bench's supply ramp at ss the weak enable pull-up took about 50 ns to hold the enable
node, so the bias started and ran the ring with the bias disabled. Fix: a stronger pull-up and 24 fF
from the enable node to vdd; the ring now stays off.

33. The blocks bench's pulse delays stepped back
------------------------------------------------

The blocks bench changed the pulse generator's fine code while ref was low, so a closing fine switch
met ref_b high, and the delays stepped back at two codes (563, 534 ps at ss). The loop bench's probe,
which changes the codes while ref is high, gave a smooth 574 to 707 ps. Fix: the blocks bench changes
the codes 2 ns into the reference pulse before; tt now gives a monotonic 387 to 489 ps.

34. KLU lost two operating points
---------------------------------

The blocks bench's ring deck at code 64 and its control deck at ff and 125 C, and the DAC glitch deck
at ss and code 37, stopped with timestep too small on the bias's npn with KLU. The decks run without
KLU there (the blocks bench reruns a deck that failed with it once without it).

35. The settle bench's ring fit was flat
----------------------------------------

In the clean-clone run at tt the settle bench's logic reached its failure state with the code at 0.
Its control fit stepped the code every 8 ns inside one deck, starting from code 0, where the DAC's
gate line sits at 1.47 V with its triode pole resistor off and then falls at 4 to 8 mV a ns, so ctl
stayed at 0.7599 V for every code and the fitted curve swung from 2.08 to 3.67 GHz within 20 mV of
ctl. The integral ran to code 0 and the pump lock timed out. Fix: one short deck a code, each from its
own operating point.

36. The DAC's path pole depends on the code
-------------------------------------------

The triode NMOS that sets the DAC's path pole is driven by the gate line's own level, so the pole is
about 36 ns at codes 64 to 72 (where it was sized) but about 170 ns at code 37 and 280 ns at code 32 at
tt, on the DAC glitch bench's decks and on a step deck of the settle work. In the settle run at tt ctl
lagged the code by some 19 codes during the pull-in, the integral overshot from 64 to 14 and the loop
hunted with a period of about 190 cycles, so pump lock timed out at 512 cycles at tt and ff. Fix,
in part: the resistor is a transmission gate now, the NMOS beside a PMOS with its gate on vss and its
well on pdio, so as the code rises the NMOS conducts more and the PMOS less. On step decks of one LSB
the pole is 32.2, 33.7 and 28.6 ns at codes 16, 64 and 112 at tt, but 52.9 to 35.9 ns at ss and 18 to
20 ns at ff, outside the factor of 1.5 about 32 ns that was aimed at; the PMOS's spread over process
and temperature sets that. Still listed as dac-pole.

37. NaN in the behavioural control network
------------------------------------------

The settle deck stopped with timestep too small at 909 ns at tt and 5.149 us at ff, with NaN in an
npn's temperature node. The behavioural ring's npn devices run without self-heating now.

38. The pulse generator remembered its last pulses
--------------------------------------------------

The first pulse after the operating point came 24.3 ps late and 18.2 ps wide at tt (35.2 and 31.7 ps
at ss), and in the loop bench the first pulse after the preset came 33 ps late, which set most of the
model's 40 % difference from the transistors in the first cycle. The fine and width capacitors were
switched at their bottom plates, and an off capacitor's bottom plate floated: it sat at 0 V after the
operating point and each ref_b edge pumped it up through the switch (0.826 V before the second pulse,
0.850 V before the third, in a pulse deck at tt), so an off capacitor added delay until it had pumped
up. Fix: each capacitor is switched at its top plate by a transmission gate, with the bottom plate on
ground. In pulse decks at tt, ss and ff every first pulse, after the operating point, a fine or width
code change or 30 ns of idle, now lands within 0.1 ps of delay and 0.5 ps of width of the steady value.

39. injg stayed above vdd after each pulse
------------------------------------------

When the output pull-up turns off, injg is kicked some 50 mV above vdd, and the 1 um keeper took tens
of ns to bring it back, so the first pulse after a pause came 5 ps wider at ss. The keeper is 8 um
now, and injg settles within 4 ns.

40. The blocks bench's model-input probe failed at tt and timed out at ss and ff
--------------------------------------------------------------------------------

At tt the probe's settling test failed on the first pulse of the run: the ring's period was still
creeping up after its start-up kick, about 0.07 ps a period at 8 ns, and each pulse leaves a tail 0.5
to 1 ps off the settled line, so every longer settle count only exposed more drift. At ss, ff and ff at
125 C the bench needed 3000 to 3800 s of CPU, the three probes 1150 to 1430 s of it, and a failed KLU
operating point reran a whole four-code ring deck. Fix: a 1 ps fit tolerance (0.016 rad at 2.5 GHz), no
probe pulse before 8 ns, four settle periods, pulses at least 3.6 ns apart, one ring-tune deck a code,
and the divider, DAC-glitch and model decks side by side. The bench now runs to its end at tt, ss, ff
and ff at 125 C in 26 to 40 minutes of CPU.

41. KLU lost the bias's operating point at ss and 125 C
-------------------------------------------------------

With KLU the operating point went to NaN at xbias.xq1 for eight of nine ring-tune codes and for the
pulse deck at ss. Without KLU it converges. The blocks bench reruns a deck that fails with one solver on
the other, and later decks with the same options start on the solver that worked.

42. An rppd for the DAC's path pole
-----------------------------------

An rppd in place of the triode resistor, beside a small NMOS or alone, left the operating point
unconverged in 7 of 21 step decks (tt codes 80 to 112, ff codes 16 to 96), with singular-matrix
warnings at the ring's rppd internal nodes. Cause not found; the pole uses a transmission gate.

43. The settle bench's divider fit at ss found no edge
------------------------------------------------------

With a 12 ns start the divider gave no edge before 34 ns at ss. The fit starts at 36 ns again. Its
delays at codes 0 and 1 at ss (0.78 and 1.64 cycles, against 0.06 to 0.66 at codes 2 to 7) look like
start-up still, and are not yet checked.

44. A gamma sweep stopped at its own stop time
----------------------------------------------

A band sweep deck stopped at 27.80 ns ended both sweep decks with timestep too small exactly at the
stop. A stop on a whole ns works, and the sweep decks stop on one.

45. The differential-input buffer lost the ring's operating point
-----------------------------------------------------------------

With an npn input pair on a mirror tail, the ring-tune deck's operating point failed at tt and ff
and the loop bench's front end at ss, for every stepping method: self-heating in the new npn devices
gave a NaN temperature on the first iteration. The pair's npn devices run with their thermal node on
vss now, with base and emitter resistors and a resistor tail. Two slips on the way: bases named like
the second inverters' outputs joined the two nets, so the operating point converged with the ring's
common mode at 1.35 V and no oscillation; and a tail node that touched only rppd terminals had no
diagonal matrix entry, so the loop bench's snapshot could not pin it (a 2 fF wire load gives it one).
This buffer's netlist is not committed, and no whole-loop run was made with it.

46. One edge a cycle hid the edges after the pulse
--------------------------------------------------

The lock error is taken on one divider edge a reference cycle, and read 1.7 ps at tt and 4.8 ps at
ss, while the edges after each pulse moved by up to 18 ps at tt and 56 ps peak to peak on ph4 at ss,
and ph4 lost the edge after each pulse at tt. Every rising edge of every phase is now measured
against one ideal eight-phase grid (``peglock-measure edgejitter``), with the ring period taken from
the reference and the grid's offset fitted. A ring period slot without an edge is counted as
missing and raises the figure to at least one ring period, because a lost edge would otherwise
leave a smaller spread than a late one. The offset is found from the circular mean of the edges
before the median sets it, because a plain median of errors taken modulo the ring period splits
into two clusters when the grid falls near half a period from the window's start.

This buffer is on its own branch until its whole-loop runs are done.

47. The logic counted a clock that the transistor top did not have
------------------------------------------------------------------

The logic's frequency counter and lock check take cnt_clk, the ring divided by four, but only the
behavioural ring of the settling run made one. The transistor top had no such port, so on silicon
the count would have stayed at zero: the band search would end in failure and tracking would flag
a loss of lock every window. The stand-in logic of the loop run never read a count, which hid it.
The divider now has a counting divide-by-2 on c1 (``div2_count``) behind a ``sg13g2_buf_2``, the top
exports it as cnt, and the loop bench runs the product logic, whose lock flag rises only from a
counted window.

48. div stops at the ring's top frequency at ss
-----------------------------------------------

The divider_top deck (``make divider-top``) runs the ring at band 0 and code 0 with the divider at
/20. At ss (2.75 GHz) c4 and held toggle, but the selected clock of the phase mux never crosses
mid-rail, so div stays high from 3 ns on. The same deck without the counting divide-by-2 on c1 gives
the same result. At ff (3.96 GHz) div and cnt both run. cnt is taken from c1 ahead of the mux and
runs at ss too. The mux is not changed yet.

49. div ran at /16 ahead of the reference in the loop run
---------------------------------------------------------

The first loop bench run with the product logic (tt) placed the reference 1.6 ns, four ring periods,
away from div, so early never changed and the lock flag never rose, while count_errors stayed 0 and
lock_error_pp_ps was 1.21 ps. The Verilated flops start at zero and a reset that starts low has no
falling edge, so the reference domain kept rate 0 until the first reference edge, and the divider's
two edges ahead of the reference were 16 ring periods apart. The bench placed the reference from
them as if they were 20 apart. The loop deck now gives the logic alone one ref_clk edge while rst_n
is low, which sets the reference domain to its reset values (rate 2, width 1), as on silicon.

50. The lock flag did not rise in the 26-cycle loop run
-------------------------------------------------------

With div and the reference lined up, the loop run at tt settled 5.4 ps late at the phase detector
(run tt, the bench's own prediction was 1.8 ps) and the one at ss 16.1 ps early (prediction
-0.5 ps). early then held one value in every cycle, so no 16-cycle window was balanced, and the
tracking steps of 2/256 of a code move the lock by only about 0.2 ps a cycle at tt. The bench now
aims the fine code one step early of the balance, takes the settled error from the first four
cycles after the step, and writes the restore's fraction before the restore reaches the reference
domain, so that tracking starts at the balance. With it the ff run's flag rose at cycle 26
(fraction 70/256), while the tt run settled at -0.95 ps, where early came in only 3 cycles of
the window (fraction 1/256), so its flag still did not rise: early turns with div about 1 to 1.5 ps
ahead of the reference there, not at 0.

51. A restore 5 MHz fast leaves tracking before it is pulled in
---------------------------------------------------------------

A calibration restore at a code whose ring runs 5 MHz fast (logic bench, case
restore_5mhz_tracking, on the tt, ss and ff model inputs) left tracking 1.05 to 1.18 us after the
first reference edge. The ring then needs the pulses to retard it, while the response only
advances, so it slips forward and early saturates. Eight saturated balance windows call a loss of
lock after 128 cycles, while the tracking step (2/256 code a cycle) needs about 200 cycles to move
the code the 1.6 codes of 5 MHz on the tt inputs. The sequencer then restarts at the band search,
and the flag rose 8.4 to 10.4 us after the reference, from a good 16-cycle window. The flag never
rose early, so the case stays in as a listed miss and nothing is changed.

52. The Verilated logic started its reference domain at zero
------------------------------------------------------------

The reference-domain flops take their reset from ``ref_rst_n``, which is low from time zero without
an edge, so Verilator leaves them at zero rather than their reset values until the first settings
handshake. Before the first reference edge the logic bench's restore saw rate 0, and the divider
ran by 16. During a restore, rate and width now come from the bus-domain CONTROL with the other
bypassed outputs.

53. A restore through the settings handshake came too late for a short run
--------------------------------------------------------------------------

The first restore rode in the settings handshake, and with the reference starting after the
restore the sequencer took it on the tenth reference edge (an Icarus run of the logic with a
100 MHz bus clock, outside the test set), so a 16-cycle window could end only after the 26th edge.
The restore flag now passes two flops and qualifies a load of the whole settings word, and the
sequencer takes it on the fifth edge, which ``make logic-reset`` checks.

54. A 16-cycle lock window lengthens the cold start at ff
---------------------------------------------------------

With the lock window at 16 cycles, ``peglock-model blocks`` on the ff model inputs gave a lock time
of 10.02 us at 2.5 GHz, against 9.89 us with 64 cycles, because 16 cycles are shorter than the
integral path's hunt of about 50 cycles and single windows fail the balance test in turn. The
model's cold start writes CONTROL with bits 13:12 at 0, which selects 16 cycles. The logic bench's
cold starts write 64 cycles, the reset value.

55. The pulse map measured the preset, not the loop
---------------------------------------------------

model_agreement compared the transistor step with a one-line pulse map that starts on the aimed
phase and returns to it by construction, so it measured how well the deck was preset (47.45 % in
the loop bench at ss of the last clean-clone run, where the deck settled 14.2 ps off the aim). The loop bench now writes the deck's first-edge
state (free-running period, start error, first pulse's phase and advance, DAC pole from ctl, early
offset), and ``peglock-model deck`` runs the event-driven loop with the Verilated integral path
from it. The map stays as pulse_map_error_pct.

56. The probe's chords read the lock region high
------------------------------------------------

The probe sweep has 16 points and a 0.6 rad gap across the convex foot of the response, where the
loop locks. Read by chords it gave 0.170 rad at the tt lock, where the deck's own pulses gave
0.162 rad, which put the model's lock 2 to 3 ps off the deck's (11.80 % at tt). The deck run reads
the probe as a cubic through its points (0.162 rad there, 6.04 % at tt, loop bench run at
commit 40e288e).

57. A gamma sweep stopped at a whole ns
---------------------------------------

With the band slots shortened to 19.8 ns, the code 32 sweep deck stopped at 26 ns ended with
timestep too small exactly at the stop (a time step of 1e-23 s, trouble in the bias's npn). Both
26 ns and the 27.80 ns of note 44 are multiples of the 8 ps step and of the 10 ps grid of the
band switches, so the last step can shrink to a rounding error. The sweep decks now stop 0.5037 ns
after the last slot, off both grids.

58. The drift deck at 10 K below tt lost its operating point
------------------------------------------------------------

With the blocks bench's ring tune walked at five codes, the drift band and code at 2.5 GHz came
out as band 2 code 38 at tt (code 39 before). The ring deck at 17 C then failed its operating
point with both linear solvers: an npn's self-heating limiter received NaN, and gmin and source
stepping both failed. With 1 Tohm from every node to ground (rshunt=1e12) it converges, and so
does a .nodeset in place of the deck's .ic. The benches now rerun a deck that failed with both
solvers once more with rshunt. At 1.8 V a shunt of 1 Tohm carries under 2 pA.

59. The pump's gain step needs more than 10 ns
----------------------------------------------

With the control deck's pump groups cut from 60 to 40 ns, and the up pulse 10 ns after the gain
step in place of 25 ns, the blocks bench at tt gave the up currents of gains 1 to 3 3.4 to 4.0 %
low and the dn currents 1.4 to 2.4 % low (-183.7 against -191.2 uA up at gain 1). The groups are
60 ns again, with the pulses 25 and 45 ns after the step.

60. The stress bench's operation deck gave one div edge at ss
-------------------------------------------------------------

The operation deck of the stress bench starts from zero with both supplies ramped in 2 to 3 ns.
At ss and 125 C the ring ran steadily only about 18 ns in, and a 30 ns run gave one div edge, so
the bench failed its check that the divider divided. The deck runs 40 ns now.

61. The lock flag stayed low on a locked loop
---------------------------------------------

With the product logic in the loop run at tt (a run of 26 reference cycles),
the loop held its count and a lock error of 2.8 ps pp, but settled at -0.95 ps, where early came
in 3 cycles of the 16-cycle window. A count window then needed 4 to 12 early decisions, so the flag
never rose. A ring locked a ps or two off the early flop's balance gives such one-sided windows
while the tracking step of 2/256 code pulls it over, so the lock flag now takes an early share of
1/8 to 7/8 of the count window. The pump lock still ends only on a window of 1/4 to 3/4, and the
saturated windows that call a loss of lock are unchanged.

62. The trimmed fraction came after the restore
-----------------------------------------------

Since the restore reaches the reference domain through two flops (note 53), the sequencer loads
the restored level on the fifth reference edge. The loop bench wrote the trimmed fraction after
the fifth edge, so at ss the loop ran on the bare code and settled 23 ps early, with early in
every cycle, and at ff the flag did not rise. The bench now reads the settling error at the
second to fourth edges and writes the fraction before the fifth.

63. The model tracked before the restore
----------------------------------------

``peglock-model deck`` ran the integral path from the first reference edge, while the chip's
outputs hold the restored code until the restore is loaded on the fifth edge. At ff the model's
code fell by one in the second cycle and its error settled 6 ps further off than the deck's
(model_error_pct 32.00, loop bench at ff). The model now loads the restored code and fraction on
the same edge and holds its level until then, which gave 26.02 % on the same run. The rest is the
probe's response near the lock point (doc/attempts/model_agreement.rst).

64. At ss the first lock window holds the pull-in
-------------------------------------------------

At ss the bare code left the loop 19 ps early, and the trimmed fraction (156/256) pulled it to the
balance only 16 cycles after the restore, because the DAC's pole and the pulses' weak pull at ss
each take several cycles. The first 16-cycle window after the restore held early in 15 cycles, so
the flag could rise only from the second. The loop run now lasts 42 reference cycles.

65. The settling run on the real switch load stopped at ff
----------------------------------------------------------

With the behavioural ring loading injg with the ring stage's own 96 um switch, the settling deck at
ff stopped at 653 ns, 97 ns into the pump lock, on a time step too small in the bias's npn xqdac.
Every stop came on a step at the 250 ps limit that spanned a whole edge of the behavioural div while
the pump's up pulse was on, after which an npn's temperature node read NaN. Gear, xmu 0.49, rshunt
and reltol 2e-3 only moved the stop (590 to 905 ns). Running the bias's npn devices without
self-heating removed the NaN but not the stop (889 ns, at xpfd.rst). A deck-only ff run with a
100 ps step limit reached its end with a lock error of 3.40 ps pp, and tt and ss at that limit took
56 and 61 % more time points. At tt, reltol 2e-3 moved the lock error from 7.39 to 23.22 ps. None
of these trials is in the product: the settling run keeps its 32 um load (pending row
settle-switch-load).

66. The settling deck stopped at tt in the clean-clone run
----------------------------------------------------------

In the clean-clone run of .ci/run started 05:10, the settling deck at tt stopped at 605.8 ns, in
the pump lock, on a time step too small in the bias's npn xq1, after vmax warnings on the rppd
resistors of the bias and the pulse generator. The ss and ff decks ran to their ends. The run
started 23:40 had met the settle row at tt on the same deck. Since then the divider fit of the
settle bench has carried the divider's new cnt stage, and the lock flag takes wider bounds, either
of which can move the run's path. The cause is not found. The stop is of the kind of note 65, and
the settle row is pending.

67. The settling deck's stop at tt, and the loop preset's misaim at ss
----------------------------------------------------------------------

The settling deck's stop at tt (note 66) came, as at ff in note 65, with NaN in an npn's
temperature node after a step across a whole edge of the behavioural div. The settle bench now
writes the bias's npn devices without self-heating into its own copy of the netlist, for the
settling deck only; the transistor run keeps them. With it, signoff sim runs of the settle bench
on branch fix13 ran to their ends and met the settle row at every corner: 7.33 ps pp at tt,
7.74 ps at ss and 8.09 ps at ff (bench CPU 1965, 2036 and 2628 s).

The loop bench's probe read the ring's phase response with pulses 7 ring periods apart, while the
loop pulses once a reference period, so the ring had not recovered from one probe pulse before
the next and the preset aimed the ss loop 19 to 23 ps off. The probe pulses now come one reference
period (plus a sixteenth of a ring period) apart. In signoff sim runs on branch fix13 the lock flag
rose at cycle 22 at tt, ss and ff, step_residual read 14.75, 39.92 and 3.79 %, lock error 2.23,
3.20 and 2.42 ps pp and model_error 7.61, 10.61 and 25.08 %. The probe deck's CPU doubled (612,
582 and 692 s against 290, 274 and 343 s).

68. No phase switched at ss and -40 C
-------------------------------------

At ss with the slow passives, -40 C and both supplies 5 % low, no phase buffer switched and div
stopped (phases benches of the crossings configuration: 566 and 656 ring cycles without an edge).
The ring's tail follows the PTAT bias, so each output swings 0.24 V pp there against 0.40 V at
125 C. Through the follower and its coupling the self-biased inverters got 0.19 V pp and gave
0.39 V pp, which could not flip the second inverters' cross coupling. In development decks a third
inverter stage ahead of the latch, a latch of half width and no second latch all failed (outputs
0.73 to 1.18 V, 0 to 0.60 V). The buffer now has an npn pair behind the input followers,
AC-coupled with both bases on one shared bias, which limits the differential swing to 0.5 V pp a
side at that corner ahead of the former level shift and CMOS stage. Every phase switches at
ss_cold at both rates. Because the pair compares the two outputs, it also rejects the common-mode
kick of the pulse (note 23): in signoff sim runs of the loop bench no phase lost an edge at tt, ss
or ff, and the worst spur went from -21.5, -19.8 and -27.9 dBc to -28.4, -26.0 and -33.5 dBc.
Power at tt went from 25.0 to 31.8 mW.

69. The divider's select tree stalled at ss and -40 C
-----------------------------------------------------

At ss, -40 C and vdig 1.14 V the transmission-gate select tree never brought the selected phase to
the rail: both thresholds sit near mid-rail, so each gate nearly shuts where the edge crosses, and
the high pulse shrank at each restore stage (about 200 ps at the tap, 140 ps at msel). msel peaked
at 0.84 V, the 0.8/0.4 um select inverter held clka between 0.62 and 1.19 V, and clk never switched,
so div had no edge at 2.5 GHz. Larger gates did not help, since their own diffusion load grew as
fast as their drive (gates of 1.6/3.2 um left msel at 0.53 V). Each level is now one inverting 2:1
mux of two gated inverters, so the phase passes through gates alone, and the upper levels are
wider, since at the first level's width the middle level narrowed a short phase pulse most. The
faster clock then took held in the same edge for code 5 at ss (its delay read 13.7 ps instead of
about 187 ps, with a retime margin of 24.5 ps that hid it); 5 fF on held delays its change by
about 35 ps and clears it, while 8 and 12 fF starved the early flop of code 6. In development decks
with the phases from the buffers fed by 0.2 V sines at 1.71/1.14 V and -40 C, div then divided by
exactly 20 and 18, and a blocks bench at ss gave a retime margin of 64.2 ps (41.3 ps before) with
the eight delays about 49 ps apart.

70. The loop bench's trim overshot at ss, and its resume stopped there
------------------------------------------------------------------------

With the limiting-pair buffer the ss loop run read a step residual of 58.0 %. The bench trims the
restored fraction from the deck's settling over its first three reference edges, with the probe's
response slope (-0.37), while the deck's own decay over those edges gave a slope of -0.26, so the
trim moved the lock a third too far and the residual ten cycles on caught the return. The trim
now takes the slope from the deck's own decay where that reads between 0 and 1, and the probe's
elsewhere: a signoff sim run at ss then read 48.9 %, while tt and ff, whose decays agree with the
probe, kept their trims. With the fixes below it read 0.97, 19.74 and 6.75 % at tt, ss and ff.

With the gated-inverter divider as well, the ss deck stopped on a time step too small in a ring
npn right at the resume after the trim stop, at 1 ns and again at 2 ns after its reference edge,
with the same NaN in the device's temperature node as in notes 65 to 67 for the bias. The same
NaN stopped the ring decks' operating point at ff with slow passives and -40 C, and cleared with
the ring stage's npn devices off self-heating. The loop bench now runs its decks on a copy of the
netlist with the ring stage's npn devices off self-heating, as the settling deck does for the bias.
Each of them dissipates well under 1 mW. The trim stop stays 2 ns after its reference edge, clear
of the pulse.
