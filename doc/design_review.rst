.. ---------------------------------------------------------------- design_review.rst  review findings and their coverage

Design review
=============

The plan was reviewed against the specification before design work began, by hand calculation and
without simulation, and it was fixed where a finding held. A second reading of the plan added the
R2 cases. The table gives each finding with its failing case, its severity, the fix and the test or
run that covers it. The last column says whether that test exists yet. Severity is high where a
binding row or lock is lost, medium where margin is lost, and low where only a budget moves.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 2.5 GHz, injection on, pump off: one DAC step (0.12 to 0.15 % of f) moves the locked edge
       19 to 24 ps and bang-bang tracking hunts over two or three codes, or holding one code
       leaves -32 dBc.
     - high
     - Accumulator with eight fractional bits, first-order delta-sigma to the 7-bit code every
       reference cycle, integral gain lowered in tracking.
     - Rows lock_tt, lock, ref_spur (loop bench, exists). Delta-sigma mean case of the logic
       bench (exists).
   * - DR-2
     - Misalignment and residual frequency error form one sawtooth; adding them in power hid
       -33.2 dBc.
     - high
     - Spur budget adds the terms in amplitude (5 ps and 0.5 MHz give -40 dBc).
     - Row ref_spur at every corner (loop bench, exists). Model spur estimate: not built.
   * - DR-3
     - Three fine bits of T/64 span 31 ps at ff against a 50 ps coarse step, leaving up to 16 ps
       of misalignment.
     - high
     - Four fine bits covering 62.5 ps at ff; align is seven bits.
     - Pulse delay of each fine code printed by the blocks bench at each corner (exists).
   * - DR-4
     - The alignment search with the DAC frozen half a step off settles 9.6 ps from the null.
     - medium
     - Search with the accumulator frozen and the delta-sigma dithering.
     - The logic bench's alignment case around the model (exists); model bring-up: not built.
   * - DR-5
     - A binary bank with a fixed C0 overlaps adjacent bands by 12.6 % against 33.4 %.
     - high
     - Cx at least 1.5 Cu, so adjacent bands overlap by 1 - Cu/Cx at every code.
     - Rows band_overlap, band_low, band_high (blocks bench, exists). Bank-weight fault: not built.
   * - DR-6
     - A three-window band search never counts band 0, and a count of 3.1 % exceeds the
       nearest-band margin.
     - high
     - Counter resolves 1 % in 64 cycles; a fourth window counts the neighbour; failure state.
     - Logic-bench cases where calibration can't succeed, too slow and too fast (exist); model
       bring-up at ss and ff: not built.
   * - DR-7
     - The reference stops in tracking; the ref-clocked logic freezes with lock set, and on return
       the integral alone slips.
     - high
     - Loss of reference clears lock and gates pump and injection; restart at pump lock.
     - The logic bench's stopped-reference case (exists); make bringup: not built.
   * - DR-8
     - With the bias off, follower emitters and bank drains rise to 1.35 to 1.45 V on lv devices.
     - high
     - Bleed rppd on every follower emitter and bank drain; band held at 111 in reset.
     - Row lv_stress (blocks bench, exists).
   * - DR-9
     - The spacing row takes the worst of about 120 spacings; 0.86 ps sigma gives 3.4 ps.
     - medium
     - Sigma per spacing 0.6 ps (larger buffer input devices), systematic 1 ps.
     - Row phase_spacing (spacing bench): pending.
   * - DR-10
     - Supply and spacing decks held no DAC, so an ideal source set the ring's frequency.
     - high
     - Both benches carry bias, dac and pulsegen and find their own band and code.
     - Rows supply_jitter and phase_spacing: pending.
   * - DR-11
     - A gamma range of 0.5 rad holds 5 MHz one-sided against 5.25 MHz needed.
     - medium
     - Design target 20 MHz two-sided, row floor 10 MHz.
     - Row lock_range (gamma bench, exists).
   * - DR-12
     - At the handover the code can be 1.2 steps from balance, near the lock range's edge.
     - medium
     - Lowered integral gain; injection after 16 balanced cycles.
     - Row settle and the logic bench's handover case (both exist).
   * - DR-13
     - The whole-loop run needs 10 to 25 minutes a corner, taking CI past 30 minutes.
     - medium
     - The loop bench prints its CPU time; past 30 minutes a corner the two-run fallback applies.
     - The settle and loop benches, which print their CPU time (exist).
   * - DR-14
     - Each phase drives about 55 fF, which takes the buffers to about 21 mW.
     - low
     - Power table gives the buffers 21 mW and the margin 4 mW.
     - Row power (loop bench, exists).
   * - R2-1
     - Alignment is set once. The pulse path's delay moves with the supplies after it, so the
       integral path pulls the natural frequency off target and the spur grows. The pulse
       generator's delay moves by 0.034 ps/mV of vdd but by 0.41 ps/mV of vdig at ss (25 ps for a
       5 % fall of vdig), and the divider path slows in the same direction, so the two add.
     - high
     - Realignment in tracking, and after loss of reference, by the sequencer (omitted pulses
       compared with normal ones, fine delay stepped until they agree); the fine delay must span
       the drift. Not built.
     - Listed as logic-alignment in the pending list; the supply bench and a model drift run
       cover it once built.
   * - R2-2
     - The DAC reserve left after band search cannot follow drift after lock. The ring moves by
       -1.05 MHz/K (2.47 GHz at -40 C to 2.30 GHz at 125 C, band 2, 100 uA, tt models) and by
       0.019 MHz/mV of vdd. A band spans about 450 MHz at 2.5 GHz, so a band chosen up to
       126 MHz off its centre keeps about 100 MHz of reserve against 173 MHz of drift from cold
       to hot. Tracking has no exit once the code rails.
     - high
     - Band search again on loss of lock, and a reserve against drift in the band choice, or a
       ring bias that cancels the temperature slope. Not built.
     - Listed as logic-drift-exit in the pending list; a cold-to-hot model run covers it once
       built.
   * - R2-3
     - The divider's retime flop can be clocked near its own data edge for one phase code, and a
       later drift moves div by a ring period.
     - high
     - Already handled by the divider's retime chain: the data is retimed on a fixed phase
       first, then taken to the selected phase from whichever of two fixed phases gives margin.
       The worst setup or hold margin over the eight codes was 77 ps at ss, tt and ff.
     - The divider's development decks; the crossing runs (listed as crossings) repeat it.
   * - R2-4
     - With the bias off at 1.89 V and 125 C, the buffer's lv gates could see 1.44 V.
     - medium
     - Already handled: the inputs are AC-coupled, so with the bias off at 1.89 V and 125 C the
       follower emitters sit at 1.21 V and the lv gates at 0.64 V or less. Switching overshoot
       of lv nodes at ff (1.29 to 1.40 V in the buffer and the pulse generator) is still open.
     - Row lv_stress (blocks bench, pending), which must include that corner.
   * - R2-5
     - A frozen frequency error a quarter step off biases the alignment search by 6 ps, and a
       preset align code in the loop run hides it.
     - medium
     - Average the accumulator to a tenth of a step before freezing it; start the loop run from
       the code that the logic's search finds. Not built.
     - Listed as logic-alignment in the pending list.

Review of the first loop on transistors
---------------------------------------

The first whole-loop cut was read as netlists, benches, logic and waveforms, with short
single-block runs and the CI runs at tt and ss. The plan was fixed where a finding held, and rows
were added to the locked limits (settle, lock_count, lock_correction, lv_stress_hot, drift_hold,
bandwidth_min, bandwidth_max and the stretch row lock_range_design). The table gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - The 32 um switch only partly shorts the stage's load, and its phase response is
       one-sided (0.06 to 0.32 rad at ss, 5.1 MHz against the 10 MHz row).
     - high
     - Switch, dummies and driver sized from a gamma-bench sweep at ss first; the loop locks on
       the restoring branch at an operating correction chosen for the spur.
     - Rows lock_range and lock_range_design (gamma bench), ref_spur (loop bench).
   * - L-2
     - Band 0 tops out at 2.70 GHz at ss on the schematic, leaving nothing for extraction.
     - high
     - Schematic reaches 3.1 GHz at ss and 1.9 GHz at ff, with estimated wire loads.
     - Rows band_low, band_high, band_overlap (blocks bench).
   * - L-3
     - The loop deck measured div from 24 ns while ctl settled only at 33 to 50 ns, which gave the
       703 ps starting error.
     - high
     - The transistor run presets the control node and the DAC's gate line before the reference
       starts and places the reference from measured ring edges.
     - The loop bench prints its starting error; row lock_correction.
   * - L-4
     - With div on ref the pulse lands on the unstable side of the response and pulls the ring
       150 ps.
     - high
     - Alignment before the handover, pump off after 16 balanced cycles.
     - Rows settle, lock, lock_tt; the logic bench's alignment and handover cases.
   * - L-5
     - At ss ph0 loses rising edges when the pulse lands near stage 0's transition.
     - high
     - The divide-by-2 is clocked by ph2.
     - Row lock_count at every corner.
   * - L-6
     - Pump gain 2 gives 5.9 MHz of bandwidth at tt; the ring gain falls about as f squared
       across the bands.
     - medium
     - The logic selects the pump gain for the band in use.
     - Rows bandwidth_min and bandwidth_max (blocks bench, model).
   * - L-7
     - At ff three lv nodes of the pulse generator reach 1.31 to 1.36 V at the pulse edge.
     - high
     - The hv NMOS that meet lv nodes are gated from vdig.
     - Rows lv_stress and lv_stress_hot (blocks bench).
   * - L-8
     - The whole transistor loop costs 33 to over 70 minutes a corner, and CI took 88 minutes.
     - medium
     - The two runs of the specification replace it; the divider is cut.
     - Rows settle, lock_count, lock_correction, lock, lock_tt; each run prints its CPU time.
   * - L-9
     - Each delta-sigma toggle is a whole DAC step for one cycle, 12.4 ps of div phase at tt.
     - medium
     - A pole of about four reference cycles on the DAC's path. Measured later: the triode
       resistor of that pole follows the gate line's level, so the pole is about 36 ns at codes
       64 to 72 but 170 to 280 ns at codes 32 to 37 (tt), and the binary DAC's major carry put
       up to 14 code-cycles of charge into ctl until its re-spin (DAC glitch bench, now 0.1
       or less). The pole's resistor is a transmission gate now: 28.6 to 33.7 ns over codes 16
       to 112 at tt, 35.9 to 52.9 ns at ss and 18 to 20 ns at ff on one-LSB step decks.
     - Rows lock, settle, ref_spur; the DAC glitch figure of the blocks bench. The pole's spread
       over corners is listed as dac-pole.
   * - L-10
     - About 100 MHz of DAC reserve against 173 MHz of drift from cold to hot, and no exit
       from tracking at a rail.
     - high
     - Tracking returns to band search when the code rails or lock is lost.
     - Row drift_hold (model); the logic bench's railed-code case.
   * - L-11
     - An empty pending list failed ``make pending``, and the sign-off stopped at the first
       failing configuration without a build.
     - medium
     - The Makefile runs every configuration after the build and accepts an empty list.
     - A clean-clone CI run.
   * - L-12
     - Figures cited uncommitted decks, wire loads were missing from six blocks, and two size
       reasons were wrong.
     - low
     - Each figure names a committed bench; every block carries estimated wire loads.
     - Reading at each review.

Review of the revised plan
--------------------------

The revised plan was read once more against the specification and the new rows, hunting faults
between the parts. The table gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - The band search can leave the target a sixth of a band from a rail while drift after lock
       moves the ring about 3.5 %, and counting div resolves only 1.6 % a count.
     - high
     - The integral range of each band covers half the band step plus the drift; the counter
       counts a quarter of the ring's frequency to 0.39 % a count.
     - Row drift_hold; the logic bench's band-search cases.
   * - P-2
     - The lock range and the 3.1 GHz top at ss pull against each other through the switch's
       capacitance.
     - high
     - The switch width is swept on the gamma bench at ss first, and ring current wins the
       speed back.
     - Rows lock_range, band_high, power, ref_spur.
   * - P-3
     - Early/late changes sign twice a ring period, so a bisection of align can stop on the
       unstable crossing or a seam.
     - high
     - The sequencer scans the eight coarse phases for the restoring crossing, then bisects the
       fine bits.
     - The logic bench's alignment case; rows settle and model_agreement.
   * - P-4
     - Counting ph0 edges between div edges always gives N, and a step at the first edge has no
       baseline.
     - medium
     - count_errors counts ph2 edges between reference edges; the residual is taken against the
       mean of the last 16 cycles of a run of at least 26.
     - Rows lock_count and lock_correction.
   * - P-5
     - A settling run whose ring still draws eight 2.5 GHz phases needs about two hours a corner.
     - medium
     - The behavioural ring generates only div and what the pulse needs.
     - The settle bench's printed CPU time.
   * - P-6
     - A sparse delta-sigma pattern moves the edge 12 ps, and realignment's fine steps add up to
       8 ps at ss.
     - medium
     - The DAC-path pole; fine steps of realignment taken while the integral path holds.
     - Rows lock and ref_spur.
