.. ---------------------------------------------------------------- registers.rst  registers and sequencer of the logic

Control logic
=============

1. Design
---------

The control logic (``logic/peglock_logic.sv``) runs the start-up sequence of the clock, holds its
operating point and reports its state over an APB register bus. It is synthesisable
SystemVerilog with four clocks. The reference (``ref_clk``, 125 MHz) clocks the sequencer, the
integral path and the lock detector. The divider output (``div_clk``) clocks the loss-of-reference
detector, because it keeps running when the reference stops. The counting clock (``cnt_clk``) is
the ring frequency divided by four (500 to 625 MHz) and drives only a six-flop Johnson
prescaler. The bus clock (``pclk``) clocks the registers. Every crossing passes two flops, with
one exception, the outputs during a calibration restore (section 4).

The modules are listed in the following table.

====================  =========  ==========================================================
Module                Clock      Function
====================  =========  ==========================================================
peglock_regs          pclk       APB registers, handshakes of settings and status
peglock_sequencer     ref        states, band search, alignment, realignment
peglock_counter       cnt, ref   Johnson prescaler sampled each reference cycle
peglock_integral      ref        accumulator with eight fractional bits, delta-sigma code
peglock_lock          ref        early/late balance, count check, lock flag
peglock_reference     div        loss of reference after 16 div cycles without ref
====================  =========  ==========================================================

While ``rst_n`` is low, band is 111 so that every bank switch is on, and pump, pulses and lock
are off. ``rst_n`` is released into each clock domain through two flops. The Johnson prescaler
takes ``rst_n`` directly, which is safe because only its first stage can change on the first edge.

2. Register map
---------------

The registers are 32 bits wide at word addresses. Every access completes without wait states
(``pready`` is always high). The map is given in the following table.

=======  ============  ======  ============================================================
Address  Name          Access  Contents
=======  ============  ======  ============================================================
0x00     CONTROL       rw      rate, injection enable, pulse width, lock window
0x04     BAND          rw      band override
0x08     GAIN          rw      pump gain of each band, integral gain, tracking drop
0x0C     ALIGN         rw      align override, realignment enable and target
0x10     STATUS        r, w1c  lock, sticky flags, failure, state, band, code, align
0x14     COUNT         r       last frequency count and its target
0x18     RESTORE_CODE  rw      code and its fraction for a calibration restore
0x1C     RESTORE       rw      align, band and pump gain for a restore, restore command
=======  ============  ======  ============================================================

An access to any other address returns zero with ``pslverr`` set and changes nothing. A write to
COUNT is ignored and also answered with ``pslverr``. Bits outside the fields below read as zero.

The fields of CONTROL, BAND and GAIN are given in the following table.

========  =======  =====  ==================================================================
Register  Bits     Reset  Field
========  =======  =====  ==================================================================
CONTROL   1:0      2      rate (0 divides by 16, 1 by 18, 2 by 20). A write of 3 is stored as 2
CONTROL   4        1      injection enable. At 0 the loop stays on the pump in tracking
CONTROL   9:8      1      pulse width code
CONTROL   13:12    2      lock window, 16 << value reference cycles (16, 32, 64, 128)
BAND      2:0      0      band override value
BAND      8        0      band override enable. The band search is skipped
GAIN      15:0     FAA5   pump gain of band b in bits 2b+1 and 2b (1, 1, 2, 2, 2, 2, 3, 3)
GAIN      18:16    7      integral shift s. Each cycle moves the level by 2^s/256 of a code
GAIN      22:20    6      tracking drop d. Tracking steps by 2^(s-d)/256, or 1/256 if d > s
========  =======  =====  ==================================================================

The default pump gains rise with the band, because the ring's gain falls from band 0 to band 7.
They were chosen on the model's test inputs so that the bandwidth with the pump alone falls
between 3.2 and 4.8 MHz at every rate and corner (section 6). The integral shift sets the first
pump-lock step (1/2 of a code at reset) and the tracking drop sets the tracking step (2/256 of a
code at reset).

The fields of ALIGN are given in the following table.

========  =======  =====  ==================================================================
Register  Bits     Reset  Field
========  =======  =====  ==================================================================
ALIGN     6:0      0      align override value, coarse retime phase in 6:4, fine delay in 3:0
ALIGN     8        0      align override enable. align follows the value in every state
ALIGN     12       0      realignment enable
ALIGN     20:16    8      realignment target, 0 to 16. A write above 16 is stored as 16
ALIGN     31:24    48     operating offset in 1/64 of a code (0 to 255/64)
========  =======  =====  ==================================================================

Realignment is off after reset, because its target depends on the phase response that the gamma
bench measures at the corner. The model's bring-up sets the target and then enables it.

The operating offset sets the pulse's mean correction c at which the loop locks. Alignment adds it
to the frozen level, which slows the ring by c, so early/late balances where the pulse makes up c
on the restoring side of its response. The offset must therefore lie between the least and the
largest correction of the response, and with a two-sided response it is 0. A larger offset gives
more hold-in against a ring that runs fast (c less the least correction) and a larger reference
spur, a sawtooth of c each reference cycle. The model's test inputs, written from the first cut's
figures, carry a one-sided response (0.013 to 0.39 rad at tt and 0.062 to 0.32 rad at ss, at 2.5
GHz), and one code moves the ring by 0.13 to 0.19 rad a reference cycle in the bands used at 2.5
GHz. The reset value of 0.75 code puts c at about 0.12 rad at tt and 0.14 rad at ss, 2.5 GHz. With
0.625 code, the drift run of ``peglock-model blocks`` on the ss test inputs slipped at 2.0 and
2.25 GHz, because c then lies only 0.02 to 0.03 rad above the least correction at ss.

The fields of RESTORE_CODE and RESTORE are given in the following table. The restore itself is
described in section 4.

============  =======  =====  ==============================================================
Register      Bits     Reset  Field
============  =======  =====  ==============================================================
RESTORE_CODE  6:0      64     code
RESTORE_CODE  15:8     0      fraction of the code in 1/256, the accumulator's fraction bits
RESTORE       6:0      0      align, coarse retime phase in 6:4, fine delay in 3:0
RESTORE       10:8     0      band
RESTORE       13:12    0      pump gain
RESTORE       15       0      restore. A write of 1 starts the restore. Reads as 0
============  =======  =====  ==============================================================

The fields of STATUS and COUNT are given in the following table.

========  =======  ==================================================================
Register  Bits     Field
========  =======  ==================================================================
STATUS    0        lock flag, as on the ``lock`` output
STATUS    1        sticky loss of lock, set whenever the lock flag falls. Write 1 to clear
STATUS    2        sticky loss of reference. Write 1 to clear
STATUS    3        calibration failure (state 7)
STATUS    6:4      sequencer state
STATUS    10:8     band in use
STATUS    22:16    code
STATUS    30:24    align
COUNT     9:0      count of the last window
COUNT     25:16    target count of the rate in use
========  =======  ==================================================================

Settings reach the reference domain, and status reaches the bus domain, through four-phase
handshakes that the receiving side starts. A write takes effect in the reference domain within
about ten cycles of the slower clock, and the status read over the bus is at most that old. With a
stopped reference, STATUS keeps its last value except bit 2. While the loop is held in reset,
STATUS reads 0x00000700.

3. Sequencer
------------

The sequencer's states are given in the following table with their outputs.

=====  ========  ====  ====  ==========  =====================================================
State  Name      Pump  Inj   Integral    Leaves when
=====  ========  ====  ====  ==========  =====================================================
0      RESET     0     0     preset 64   at the first reference edge
1      BIAS      0     0     held at 64  after BIAS_CYCLES (64)
2      SEARCH    0     0     held at 64  after four count windows (state 3 or 7)
3      PUMP      1     0     pump gain   a good count window once the step has come down to
                                         the tracking step (state 4, or 6 with injection
                                         disabled). At PUMP_TIMEOUT (512) to state 2, or to
                                         7 when the code has sat at a rail for 16 cycles or
                                         on the fourth retry in a row
4      ALIGN     1     1     frozen      after the coarse scan and four fine steps
5      HANDOVER  1     1     tracking    a balance window with both early and late decisions
                                         (state 6). At HANDOVER_TIMEOUT (256) back to state
                                         3, or to 7 on the fourth retry in a row
6      TRACK     0     1     tracking    loss of lock or a code at a rail for 16 cycles
                                         (state 2)
7      FAIL      0     0     frozen      only by reset, a change of rate or a restore
=====  ========  ====  ====  ==========  =====================================================

The band search is a binary search over three windows. A trial band is kept when its count is at
or above the target, because a higher band runs slower. The result b and b + 1 straddle the
target, the last trial counted one of them, and a fourth window counts the other (band 6 when b
is 7). The band whose count is nearer the target is kept. The search fails when that count
misses the target by more than half the difference of the two counts. Half the measured step is
used because the step between bands differs across the bank. Each window starts SETTLE_CYCLES
(8) after the band changes.

Every timeout of PUMP or HANDOVER is a retry. The fourth retry in a row ends in FAIL with the
calibration failure flag set, and entering TRACK or FAIL clears the count of retries.

The target count is window * N / COUNT_DIVIDE. Outside TRACK the window is WINDOW (64 cycles),
which gives 256, 288 and 320 for N of 16, 18 and 20, and one count is 0.39 % of f at N = 16. In
TRACK the window is the lock window of CONTROL, read on entry to TRACK, so a new lock window
takes effect at the next entry. At 16 cycles the target is 80 at N = 20 and one count is 1.25 %
of f, so the count only catches a wrong band or a dead counting clock, and the early/late
balance decides the lock.

A balance window is 16 cycles. It is balanced with 4 to 12 early decisions and saturated with 0
or 16. A count window is good when the count is within 2 of the target and a quarter to three
quarters of its decisions were early, and the pump lock ends on such a window. The balance is
judged over the whole count window, because the integral path hunts with a period of about 50
cycles, so single balance windows saturate in turn while the phase error stays within a few ps.
In TRACK the lock flag takes an eighth to seven eighths early, because a ring locked a ps or two
off the early flop's balance gives early in only a few cycles of a 16-cycle window while the
tracking step pulls it over. The lock flag is set in TRACK after such a count window in which
no pulse was omitted, and never otherwise. Loss of lock is a count more than 2 from the target
or eight balance windows in a row saturated the same way. Eight windows at the tracking step move
the code by a whole step, more than the pulses' hold-in, while a step of the ring within the
hold-in saturates fewer windows before the integral path has taken it up. Windows in which
realignment omits pulses are not judged.

In PUMP the pump is the proportional path and sets the damping. Its gain for the band corrects
about a fifth of the phase error each reference cycle (4 MHz). The integral path is bang-bang and
must stay small against it. The loop's delay (the two flops of early, the DAC's pole of four
cycles and the pump's own time constant of five) makes it hunt with a period of about 50 cycles,
and the amplitude of the hunt grows with the integral step. At a quarter of a code a cycle it
hunted about 220 ps pp (``peglock-model trace`` at tt, 2.5 GHz), and no count window was good. The
step is therefore geared. It starts at half a code a cycle, which pulls the code from 64 to either
end of its range in about 130 cycles, and drops one octave at every balance window that is
balanced or whose majority reverses the one before. The first window after entry is skipped,
because it holds the phase detector's wrap from an arbitrary start phase. At the tracking step
(2/256 of a code) the hunt is a few ps pp, and the next good count window leaves PUMP with the
level within about a tenth of a code of balance.

In ALIGN the pulses are on with the pump still on and the accumulator frozen while the
delta-sigma keeps dithering. On entry the operating offset is added to the level (section 2).
Each align step is judged on 8 decisions taken ALIGN_SETTLE (20) cycles after the step. A step of
the retime phase across the ring's period moves div by most of a period, and with the pump and
the pulses both on that took about 25 cycles to settle on the ss test inputs, where a wait of 8
cycles misjudged it. The coarse phases are measured at fine delay 8, and the scan stops at the
first phase k that is early with k + 1 late (7 with 0 last), since a later landing must weaken the
pulse's advance. If every phase is early, the offset is added to the frozen level once more and
the phases are scanned again, once. The fine delay then steps down from 8 at phase k + 1 by two
codes until a step is early, or, if code 0 is still late, up from 8 at phase k until a step is
late. The code between the last two steps is tried last, and the last early code is kept. Every
step stays inside that bracket, because at ss the top fine bit alone moves the pulse 61 ps, more
than a coarse step, and a binary search overshot past the response's least point there.

In TRACK, with realignment enabled and injection on, every REALIGN_INTERVAL (1024) cycles the
accumulator is frozen for 68 cycles and every fourth pulse is omitted. Early decisions are
counted on the cycle that an omitted pulse reaches (OMIT_LATENCY, 4, cycles after it) and on the
cycle before it. When normal minus omitted exceeds the target, the fine delay steps up by one,
and when it falls short, down by one.

A new rate, or a band override that differs from the band in use, restarts the band search.
Clearing the injection enable in TRACK returns to PUMP. After a loss of reference the sequencer
restarts at PUMP with injection off and keeps band, code and align, then aligns again, and it
clears the loss flag as it restarts.

4. Calibration restore
----------------------

A driver that has kept an operating point can enter tracking without the start-up sequence. The
restore does not align the divider to the reference, so the loop locks from it only where div
already lies within the pulses' hold of ref. Otherwise early saturates, and eight saturated balance
windows end TRACK for the band search, so the loop then locks through the start-up sequence. The
driver writes CONTROL, then RESTORE_CODE, then RESTORE with bit 15 set. The restore loads band,
align and pump gain into the sequencer and the code with its fraction into the accumulator, and
enters TRACK from any state. The pulses follow the injection enable, the pump is off, even with
injection disabled, and the integral path runs at its tracking step. The restored pump gain is used
until the next band search. A restore clears the lock flag and never sets it. The flag rises only
from a good count window in TRACK, as after a cold start.

The pending restore crosses into the reference domain through two flops. On the edge that takes
it, the reference domain loads the whole settings word from the bus domain, qualified by that
flag, so the restore and the CONTROL word written before it arrive together, and a settings
handshake already under way is discarded. The bus must therefore not be written from the restore
until STATUS shows state 6, while reads are allowed. The sequencer answers through two bus-clock
flops, and a restore written before that answer is ignored. The bus clock must keep running until
the answer, and the restore waits for the reference if it is absent. When the reference starts
after the restore, the loop's reset is released on the second reference edge, the flag passes
its two flops on the third and fourth, and the sequencer takes the restore on the fifth.

Timing exception. From the bus edge that writes bit 15 until the sequencer takes the restore,
the outputs band, code, align, gain, rate, width and inj_en come straight from the bus-domain
fields of RESTORE_CODE, RESTORE and CONTROL, and pump_en is 0. These paths have no synchroniser
and are false paths for timing. They are safe because the fields are static from the write on,
and the sequencer loads the same values on the reference edge that ends the bypass, so no output
moves at the switch-over. A run whose reference starts only after the restore therefore injects
from its first reference edge. While ``rst_n`` is low, band still reads 111. Until the take, code
is the whole code without its fraction, so the ring runs up to one code fast for those five
cycles.

The d_cosim wrapper ``logic/peglock_logic_cosim.sv`` holds its output word at zero until the first
reference edge or the first bus clock edge that carries a write. A run that writes the restore
before its reference sees the restored outputs at once, and a run whose first write follows its
reference is unchanged.

5. Loss of reference
--------------------

The detector samples a three-bit Gray count of reference edges on the falling edge of div,
because in lock div rises with ref and a rising-edge sample would sit on every change of the
count. A single toggle of the reference aliased when div ran near half the reference (a ring at
half speed) and read the same value for 16 div cycles. The Gray count repeats only every eight
reference cycles, so it aliases only for a div below 16 MHz, far below any band. It is armed by
the first reference edge after reset. After 16 div cycles without a reference edge it sets its
flag, which at once turns off ``pump_en``, ``inj_en`` and ``lock``. The code stays frozen because
its flops are clocked by the stopped reference. When the reference returns, the code may take up
to two integral steps before the synchronised flag reaches the sequencer. The flag stays set
until the sequencer clears it, and a missing reference wins over the clear.

6. Lock time
------------

The following table gives the time that the logic itself spends in each step at the default
parameters. PUMP and HANDOVER wait for the loop, so their figures are the shortest path and
their timeouts.

==============================  ======  ========  ==========================================
Step                            Cycles  Time      Note
==============================  ======  ========  ==========================================
reset release and state 0       3       0.02 us   two flops and one state
bias wait                       64      0.51 us   BIAS_CYCLES
band search                     296     2.37 us   4 windows of 8 + 1 + 64 + 1
pump lock and gear steps        129     1.03 us   7 balance windows, then the end of the
                                                  count window, at most 512
alignment                       112     0.90 us   4 to 24 steps of 20 + 8, at most 672
                                                  (5.38 us)
handover                        18      0.14 us   at most 256
tracking to the lock flag       65      0.52 us   one count window
total                           687     5.50 us   9.98 us with the longest alignment
==============================  ======  ========  ==========================================

The lock time of the loop at each corner is the model's figure (row lock_time). ``peglock-model
blocks`` gives the figures in the following table on the inputs in ``tests/cases/model``: at ss they
were measured by the blocks bench and the model-inputs script, at tt and ff they are written from
the first cut's figures and not measured.

======  ========  =========  =========
Corner  Ring      Bandwidth  Lock time
======  ========  =========  =========
tt      2.0 GHz   3.75 MHz   7.88 us
tt      2.25 GHz  4.36 MHz   7.36 us
tt      2.5 GHz   4.78 MHz   7.36 us
ss      2.0 GHz   4.38 MHz   8.96 us
ss      2.25 GHz  3.34 MHz   8.77 us
ss      2.5 GHz   3.52 MHz   8.84 us
ff      2.0 GHz   4.50 MHz   7.43 us
ff      2.25 GHz  3.91 MHz   7.14 us
ff      2.5 GHz   4.29 MHz   9.89 us
======  ========  =========  =========

At ff and 2.5 GHz the coarse phases of the test inputs leave 120 ps between phases 7 and 0, more
than the fine delay spans, so alignment ends at align 127 and the handover takes longer. The drift
run loses lock 3 times on the tt inputs and 7 times on the ss inputs (row drift_hold): at ss the
pulse path's delay moves by -0.88 ps a mV of vdig and the ring by -352 ppm a kelvin, so the code
rails within its band.

7. Parameters
-------------

The module parameters of ``peglock_logic`` are given in the following table. The defaults are
the product's values. A bench may shorten the windows and waits.

================  =======  ===========================================================
Parameter         Default  Use
================  =======  ===========================================================
WINDOW            64       reference cycles of a count window outside TRACK
COUNT_DIVIDE      4        ring cycles for each cnt_clk cycle
BIAS_CYCLES       64       bias and ring start wait
SETTLE_CYCLES     8        wait after a band change in the search
PUMP_TIMEOUT      512      pump-lock timeout
ALIGN_SETTLE      20       wait after each align step before its 8 decisions
HANDOVER_TIMEOUT  256      handover timeout
REALIGN_INTERVAL  1024     cycles between realignments
OMIT_LATENCY      4        cycles from an omit decision to the early decision it moves
MISSING           16       div cycles without a reference edge before loss of reference
================  =======  ===========================================================

8. Reset test
-------------

``make logic-reset`` compiles the logic and ``tests/logic/reset_test.sv`` with Icarus Verilog and
runs it with all four clocks running. It checks every output bit of ``peglock_logic`` for x or z
on each bus clock cycle through both resets, six register settings held across a reset of the
loop (reset values, all zeros, all ones with rate 3 and a realignment target of 31, rate 3 alone,
both overrides, injection off), a stopped reference, a reference absent from reset, and a
restore written while the reference is absent. The restored outputs are checked at once, the
sequencer must take the restore on the fifth reference edge, and STATUS must then show state 6
and the restored band. It prints ``unknowns = N`` and fails when the compile fails, when the run
does not finish, or when a register reads back other than this table gives.
