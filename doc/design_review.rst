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
       bench: pending.
   * - DR-2
     - Misalignment and residual frequency error form one sawtooth; adding them in power hid
       -33.2 dBc.
     - high
     - Spur budget adds the terms in amplitude (5 ps and 0.5 MHz give -40 dBc).
     - Row ref_spur at every corner (loop bench, exists). Model spur estimate: pending.
   * - DR-3
     - Three fine bits of T/64 span 31 ps at ff against a 50 ps coarse step, leaving up to 16 ps
       of misalignment.
     - high
     - Four fine bits covering 62.5 ps at ff; align is seven bits.
     - Fine span and step printed by the blocks bench at each corner: pending.
   * - DR-4
     - The alignment search with the DAC frozen half a step off settles 9.6 ps from the null.
     - medium
     - Search with the accumulator frozen and the delta-sigma dithering.
     - Model bring-up and a logic-bench case: pending.
   * - DR-5
     - A binary bank with a fixed C0 overlaps adjacent bands by 12.6 % against 33.4 %.
     - high
     - Cx at least 1.5 Cu, so adjacent bands overlap by 1 - Cu/Cx at every code.
     - Rows band_overlap, band_low, band_high (blocks bench): pending. Bank-weight fault: pending.
   * - DR-6
     - A three-window band search never counts band 0, and a count of 3.1 % exceeds the
       nearest-band margin.
     - high
     - Counter resolves 1 % in 64 cycles; a fourth window counts the neighbour; failure state.
     - Logic-bench cases where calibration can't succeed; model bring-up at ss and ff: pending.
   * - DR-7
     - The reference stops in tracking; the ref-clocked logic freezes with lock set, and on return
       the integral alone slips.
     - high
     - Loss of reference clears lock and gates pump and injection; restart at pump lock.
     - Stopped-reference scenario of make bringup and a logic-bench case: pending.
   * - DR-8
     - With the bias off, follower emitters and bank drains rise to 1.35 to 1.45 V on lv devices.
     - high
     - Bleed rppd on every follower emitter and bank drain; band held at 111 in reset.
     - Row lv_stress (blocks bench): pending.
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
     - Row lock_range (gamma bench): pending.
   * - DR-12
     - At the handover the code can be 1.2 steps from balance, near the lock range's edge.
     - medium
     - Lowered integral gain; injection after 16 balanced cycles.
     - Rows lock_tt and lock (loop bench prints the error at the handover, exists). Model
       bring-up: pending.
   * - DR-13
     - The whole-loop run needs 10 to 25 minutes a corner, taking CI past 30 minutes.
     - medium
     - The loop bench prints its CPU time; past 30 minutes a corner the two-run fallback applies.
     - Loop bench's printed CPU time (exists).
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
