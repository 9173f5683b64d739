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
     - Rows band_overlap, band_low, band_high (tune bench, exists). Bank-weight fault on tune (exists).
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
     - Row lv_stress (stress bench, exists).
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
     - Realignment in tracking by the sequencer. Every 1024 cycles the accumulator is frozen
       for 68 cycles and every fourth pulse is omitted, and the fine delay steps by one code toward
       the point where the normal cycles hold more early decisions than the omitted ones by the
       target. After a loss of reference the sequencer aligns again. Built, but off after
       reset, and whether the fine delay spans the drift has not been checked.
     - No case of the logic bench enables realignment, and the model's drift run keeps it off
       (listed as logic-alignment). Supply bench: not built.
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
     - The divider retimes the data on a fixed phase first, then takes it to the selected
       phase from whichever of two last flops gives margin. The first cut's retime gave at least
       77 ps over the eight codes in development decks that are not committed. The divider on ph2
       with its transmission-gate tree gives 31.4 ps at ss against the 70 ps aimed at, 78.9 ps at
       tt and 82.9 ps at ff (blocks bench, clean-clone run of .ci/run started 14:39), so the case
       is still open at ss.
     - The blocks bench's divider margin at every corner (exists, listed as
       divider-retime-margin). The crossing runs of ``make crossings`` have not been run.
   * - R2-4
     - With the bias off at 1.89 V and 125 C, the buffer's lv gates could see 1.44 V.
     - medium
     - Already handled: the inputs are AC-coupled, so with the bias off at 1.89 V and 125 C the
       follower emitters sit at 1.21 V and the lv gates at 0.64 V or less. Switching overshoot
       of lv nodes at ff (1.29 to 1.40 V in the buffer and the pulse generator) is still open.
     - Row lv_stress_hot (stress bench, exists, not met), with a supply-ramp deck and a deck in
       operation, so the switching overshoot is covered. The figures in this row come from short
       runs that are not committed.
   * - R2-5
     - A frozen frequency error a quarter step off biases the alignment search by 6 ps, and a
       preset align code in the loop run hides it.
     - medium
     - Bring the accumulator near balance before freezing it, and start the loop run from the
       code that the logic's search finds. Pump lock's integral step is geared down to the
       tracking step of 2/256 code before the accumulator is frozen for alignment (built). The
       transistor run still takes its alignment from its own measured edges, not from the
       logic's search (not built).
     - The logic bench's alignment_restoring case on the model (exists). Listed as
       logic-alignment in the pending list.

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
     - The schematic with estimated wire loads must reach up to at least 3.1 GHz at ss and down
       to at most 1.9 GHz at ff. The blocks bench gives 1.83 GHz at ff but only 2.75 GHz at ss
       in the clean-clone run of .ci/run started 14:39, so the ss top is not met (T-5).
     - Rows band_low, band_high, band_overlap (tune bench, exists, met on the schematic).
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
     - The divide-by-2 is clocked by ph2, from stage 2, which carries only a dummy switch
       (built).
     - Row lock_count at every corner (loop bench, exists, 0 at tt, ss and ff in the clean-clone
       run of .ci/run started 14:39). ph4, from stage 0, still loses the edge after each pulse
       (ref_spur).
   * - L-6
     - Pump gain 2 gives 5.9 MHz of bandwidth at tt; the ring gain falls about as f squared
       across the bands.
     - medium
     - The logic selects the pump gain for the band in use.
     - Rows bandwidth_min and bandwidth_max (blocks bench, model).
   * - L-7
     - At ff three lv nodes of the pulse generator reach 1.31 to 1.36 V at the pulse edge.
     - high
     - XMls2 and XMon, hv NMOS that meet lv nodes, are gated from vdig (built). XMls1 keeps its
       gate at vdd, because gated from vdig it ended the pulse about 100 ps later at ss. The lv
       nodes still reached 1.34 to 1.345 V at ff through the lv inverters' own gate-drain
       coupling, in runs of the pulse generator that are not committed.
     - Rows lv_stress and lv_stress_hot (stress bench, exists, not met). Its deck in operation
       switches the pulse generator.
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
       or less). The pole's resistor is a transmission gate now. One-LSB step decks at codes 16,
       64 and 112, which are not committed, gave 28.6 to 33.7 ns at tt, 35.9 to 52.9 ns at ss and
       18 to 20 ns at ff. The blocks bench, stepping from code 64, gave 36.6, 47.6 and 23.2 ns at
       tt, ss and ff in the clean-clone run of .ci/run started 14:39.
     - Rows lock, settle, ref_spur; the DAC glitch bench (make dac-glitch). The pole's spread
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
     - Each figure names a committed bench, and every block carries estimated wire loads. Not
       done in full: bias, buffer, pump, PFD and the divider's cells still carry no wire load
       (T-11), and some figures still came from decks that are not committed (T-12).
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
     - The integral range of each band covers half the band step plus the drift, and the
       counter counts a quarter of the ring's frequency to 0.39 % a count. The logic counts
       cnt_clk, but only the model and the settling run's ring drive it, as the transistor
       divider has no such tap (T-1), and the DAC range does not yet cover the drift (T-6).
     - Row drift_hold (exists, not met); the logic bench's calibration and rate-change cases,
       which run the band search (exist).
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
     - The sequencer scans the eight coarse phases for the restoring crossing, then steps the
       fine delay inside the bracket of that crossing, because a binary search overshot past the
       response's least point at ss (failure note 30).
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

Review of the corners landing
-----------------------------

The landing of the logic, the model and the corners was read as netlists, benches, logic, model
and waveforms, with the clean-clone run of .ci/run started 14:39 and a few short runs at ss and
ff made for the review. The figures below come from that run and from the review's own reading
and short runs, which are not committed. No limit moved. The locked limits now take the band rows
from a bench ``tune``, the lv rows from a bench ``stress`` (supply ramps and operation) and
jitter_rms from a bench ``jitter``, model_agreement names the event-driven model, and a stretch row
edge_jitter is added. The table gives each finding, with the state of its test in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The logic counts cnt_clk (the ring divided by 4) for the band search and the lock check,
       but the transistor top has no such port and the divider no such tap. Only the settling
       run's behavioural ring makes one. On silicon the count stays 0, the band search fails and
       tracking flags loss of lock every window.
     - high
     - The divider gives cnt from a TSPC /2 on its /2 output, loaded like the rest, and the top
       exports it to every transistor deck. Built. The divider_top deck (make divider-top) shows
       div stopping at the ss top of band 0, code 0 (2.75 GHz) with or without the cnt stage
       (pending row divider-ss-top).
     - The transistor run with the product logic (T-2, loop bench, exists): its lock flag rises
       from a counted window of cnt at tt and ff, not at ss (project row lock_flag, pending).
   * - T-2
     - The transistor run drives DAC and pump from a stand-in (peglock_core, with the integral
       path and a three-state mode), so the counter and the lock and loss-of-reference detectors
       never see transistors. T-1 went unseen for that reason.
     - high
     - The run uses peglock_logic through d_cosim, entered in tracking by a calibration restore
       of band, code, align and pump gain, which a driver can also use for a warm start. The
       restore and the lock window register are built in the logic, and the loop bench runs
       peglock_logic with its outputs through kit buffers. peglock_core and its wrapper are gone.
     - Rows lock, lock_count and the project row lock_flag on the loop bench (exist; both met at
       tt, ss and ff in signoff sim runs on branch fix13, failure note 67). The logic bench's restore cases (exist).
   * - T-3
     - model_agreement compares the transistors with a pulse map that reads only the deck's own
       phase response and lag, not the event-driven model behind lock_time, bandwidth and
       drift_losses. The map returns to the aimed phase by construction, so the figure measures
       the preset. At ss the transistors settle 14.2 ps off the aim (47.45 %), because the
       response in the loop at 8 ns spacing lies 0.065 rad above the probe's at 2.8 ns.
     - high
     - The event-driven model runs the step from the deck's measured start state, with the phase
       response and free-running period taken at the loop's rhythm. The pulse map stays as a
       diagnostic (pulse_map_error_pct). Built as peglock-model deck. The loop bench's probe
       pulses now come at the loop's 8 ns rhythm (failure note 67).
     - Row model_agreement on the event-driven comparison (loop bench, exists), with known-answer
       tests of the deck command.
   * - T-4
     - The spur is the operating correction c. Every clean phase carries a sawtooth of c, and ph4
       loses (tt) or delays (ss) the edge after each pulse. The reset offset of 0.75 code alone
       gives c of 7.6 ps at tt and 8.9 ps at ss, -34.4 and -33 dBc before any other term. The
       edges after the pulse move by up to 56 ps pp (ss, ph4) while lock_error_pp_ps, taken on
       one edge a cycle, reads 1.7 and 4.8 ps.
     - high
     - c at most 4.5 ps at every corner (offset reset near 0.35 code, presets in fractional
       codes), a narrower pulse at ss, a buffer that ignores the switch's common-mode kick, and
       every edge measured. Only the measurement of every edge is built.
     - Row ref_spur (loop bench, exists, not met). Stretch row edge_jitter (loop bench,
       peglock-measure edgejitter with known-answer tests, exists).
   * - T-5
     - One ring node carries 189 fF at ss (the switch or a dummy 48 fF where its comment says
       30), so band 0 tops out at 2.75 GHz on the schematic, short of the 3.1 to 3.25 GHz that
       extraction needs.
     - high
     - At most 165 fF: switch and dummies folded with shared diffusion, bank switches halved
       with shared drains, Rb raised to hold the overlap, then the ring drawn. Not built.
     - Rows band_high and band_overlap on the bench tune (exists). The extracted ring: not
       built.
   * - T-6
     - The code rails in the drift run (10, 7 and 3 losses at tt, ss and ff). The ring moves
       -352 ppm/K at ss, 5.8 % over the range, while a band's DAC range is 10.8 to 19.2 % of f
       and the band search can leave the code a sixth of a band from a rail. Realignment is off
       after reset while the pulse path moves 106 ps over the sweep.
     - high
     - The offset current into ctl gets its own temperature slope, about -0.41 uA/K against the
       PTAT total, leaving about 1 %, and realignment is on after reset. Not built.
     - Row drift_hold (blocks bench and model, exists, not met).
   * - T-7
     - The pump's four gains are 1.94, 1.46 and 1.27 times apart and chosen from a table by
       band, while the ring gain at the chosen band spreads 1.7 times over the corners, which
       gives 3.22 to 5.50 MHz.
     - high
     - 16 pump steps no coarser than 1.125 times, set by the logic from the ring gain that it
       measures in the chosen band. Not built.
     - Rows bandwidth_min, bandwidth_max and lock_time (blocks bench and model, exist,
       bandwidth_max not met).
   * - T-8
     - The stress deck's trap integrator with a 100 ps largest step rings on 50 ps edges, and
       the 1.896 V at ff and 125 C and the PFD's 1.41 V are ringing. With gear and 20 ps steps
       the worst is 1.444 V, real, in the divider's TSPC flops. A stopped TSPC chain at 125 C
       leaks and clocks itself within 50 ns, and the same race may occur at 2.5 GHz, where
       nothing checks it.
     - high
     - Gear with 20 ps steps in the stress decks, the buffers resting low while the bias is off,
       reset devices on the flops whose outputs are clocks, and the flops' inner nodes checked at
       2.5 GHz, ff and 125 C. The gear decks are built; the circuit fixes are not.
     - Rows lv_stress and lv_stress_hot on the bench stress, in supply ramps with gear and 20 ps
       steps and in operation (exists, not met). Its operation deck runs the ring at 2.56 to
       2.71 GHz rather than 2.5 GHz.
   * - T-9
     - The benches spend 26,400 s of CPU, about 220 minutes on two cores. The ff loop bench alone
       takes 3,162 s, the two circuit faults would rerun the whole blocks bench at three corners
       (11,300 s more), and settle, queued last, would time out on a small machine.
     - medium
     - A verification budget of 14,000 s of CPU in all, the benches split so that the faults
       rerun short ones, and each bench's time limit set from the budget. The split into tune,
       blocks and stress and the cheaper gamma bench are built; the budget is not met (25,737 s
       in the clean-clone run of .ci/run started 05:10 on 2026-12-22, with the loop run at 42
       cycles).
     - CI time and the sum of the benches' CPU printed by .ci/run (exist). The bank-weight fault
       on tune and the pump fault on blocks (exist).
   * - T-10
     - The settling run's behavioural ring loads injg with a 32 um switch, a third of the real
       gate, while the pulse width is fitted on the real load.
     - medium
     - The load is the 96 um switch as drawn in ring_stage. Not in the product: trial runs met
       the settle row at tt and ss with it, and the ff deck stopped on a time step too small
       (pending row settle-switch-load).
     - Row settle (settle bench, exists). The 96 um load: not built.
   * - T-11
     - bias, buffer, cp and pfd carry no wire load, nor div2 and div23 inside the divider, and
       buffer, pfd and div23 give no reason for any size, so L-12's "every block" is not true.
     - low
     - Wire loads and size reasons on every block. Not done.
     - Reading at each review.
   * - T-12
     - Claims without a run. A differential-input buffer was described as built, but its
       netlist is not in the repository. R2-3 gave a 77 ps retime margin where the blocks bench
       gives 31.4 ps at ss. R2-1 and R2-5 said not built where realignment exists. Several
       figures cited decks that are not committed.
     - low
     - Each claim names a committed bench or run, or is removed. The README, the pending list,
       the attempt records and this table now say that the buffer is not committed, and R2-1,
       R2-3, R2-5, L-5, L-7 and L-9 follow the code and the runs. The buffer's netlist and its
       bench are not committed.
     - Reading at each review.
   * - T-13
     - Retries of pump lock and alignment can cycle for ever without the failure flag.
     - medium
     - The fourth retry in a row ends in the failure state.
     - The logic bench's retry case (exists).

Review of the plan revised after the corners landing
----------------------------------------------------

The plan revised after the corners landing was read once more against the specification, the
locked limits and the measured figures, hunting faults between its new parts, and each finding
was checked by arithmetic on the cited figures. The table gives each finding, with the state of
its test in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q-1
     - With c at most 4.5 ps and a least advance of about 1 ps, the fast-side hold-in at ss is
       3.5 ps (1.1 MHz), while the integral path's mean error (2.95 ps), the dither after the
       pole (about 2 ps) and the supply row's ripple (about 3 ps) need about 8 ps. The probe also
       reads the ss response 4 ps low against the loop.
     - high
     - c less the least advance, both taken at the loop's 8 ns rhythm, must cover the fast
       disturbances at ss. Either a restoring null (least advance -3.5 ps or lower) at today's
       terms, or the terms shrunk to about 4 ps with the least advance near zero. Switch width
       alone did not reach a null at ss, so both levers stand. Not built.
     - Rows ref_spur, lock and drift_hold (exist). The gamma bench at the loop's rhythm: not
       built, as the bench spaces its pulses seven ring periods apart.
   * - Q-2
     - One offset slope cannot cancel the drift in every band, because a current moves f in
       proportion to the band's DAC range (17.4 % in band 1 and 10.8 % in band 7 at ss). That
       leaves 1.4 % plus 0.7 % of supply against band 7's 1.8 % margin.
     - high
     - The slope scales with the band, or the cancellation sits inside the stage, and the drift
       run covers the highest and lowest band in use. Not built.
     - Row drift_hold at both bands: not built. The drift slopes are measured at one band and
       code today.
   * - Q-3
     - Two calibration windows add 1.15 us to a worst lock time of 9.16 us, and one count of a
       64-cycle window is 7 % of the gain in band 7, so the pump setting could miss the whole
       bandwidth window.
     - medium
     - One added window against the band search's count at 64 cycles, with the divider's /2 and
       /4 state read at the window's ends (about 2 % a count), and 0.6 us in the lock-time
       budget. Not built.
     - Rows lock_time, bandwidth_min and bandwidth_max (blocks bench and model, exist). The
       measured ring gain: not built.
   * - Q-4
     - The CPU table summed to 12,490 s before the faults' reruns (1,800 s more), over the
       ceiling and 119 minutes on two cores before the build.
     - medium
     - Each line of the budget set from its measured deck and a named cut, the faults' reruns
       counted and their benches short, about 14,000 s in all. Not built.
     - CI time printed by .ci/run and each bench's own CPU figure (exist). The budget's split of
       the benches: not built.
   * - Q-5
     - The transistor run (26 cycles) is shorter than a 64-cycle lock window, so a restored flag
       proves nothing and a dead counting clock still passes.
     - high
     - A restore never sets the flag. The window is a register, 16 cycles in the run, which
       must see the flag rise from a counted window. A logic-bench case restores a code 5 MHz
       fast. The restore, the window register and the logic-bench restore cases are built.
     - The logic-bench restore cases and the loop bench's lock_flag_cycle with the project row
       lock_flag (exist).

Review of the product-logic landing
-----------------------------------

The landing of the product logic on transistors was read as netlists, benches, logic and
waveforms, with a clean-clone run of .ci/run at commit 394a319 read item by item, every rising
edge of the loop decks folded on the grid locked to the reference at tt, ss and ff, and the model
run on cases that it had not been tuned on. The locked limits gained the row lock_edges and no
limit moved. The table gives each finding, with the state of its test in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U-1
     - The buffer on stage 0's outputs loses or delays the edge after every pulse (tt ph4 and ss
       ph0 lose it, ff ph0's comes 72 ps late). The pulse collapses stage 0's swing and moves its
       common mode, and the pseudo-differential CMOS input takes that as signal. lock_count reads
       ph2 alone, so it passed.
     - high
     - A stage that switches on the differential crossing alone, behind the followers, with
       every phase's edges counted.
     - Row lock_edges (loop bench's phase_missing_edges, exists), edge_jitter and ref_spur.
   * - U-2
     - The failure state is left only by writing another rate and then the first one again, so
       a driver can only reset the block.
     - medium
     - A self-clearing restart bit in CONTROL, and a band override written or cleared restarts
       the band search, from any state. Not built.
     - Logic-bench cases and ``make bringup``: not built.
   * - U-3
     - An override to a band that cannot reach the rate fails only after four pump time-outs
       (about 17 us at tt), since the early flop's decisions are near random far from lock.
     - medium
     - Pump lock fails after two count windows off by more than half a band. Not built.
     - A logic-bench case: not built.
   * - U-4
     - The stress deck in operation runs the ring at 2.65 to 2.68 GHz, so lv_stress in
       operation is read off the operating point.
     - medium
     - The deck sets its code at the rate and prints its ring frequency, within 0.5 % of
       2.5 GHz. The frequency is printed; the code is not yet at the rate (pending row
       stress-operation-rate).
     - Row lv_stress (stress bench, exists).
   * - U-5
     - At ss, 2.5 GHz sits in band 0, the fastest band. A drawn ring at 0.84 of the schematic
       would reach no band at the rate at ss.
     - high
     - Node capacitance at most 165 fF and band 0's top at ss at least 3.25 GHz before the ring
       is drawn (T-5). Not done.
     - Rows band_high and lock at ss on the extracted ring: not built.
   * - U-6
     - The loop bench's time limit is the whole landing limit, and CPU seconds of runs on
       different machines and loads differ by 1.7 times.
     - medium
     - Time limits from the slowest corner, CI figures from a run made alone, and each deck's
       time points and Newton iterations printed beside its CPU. Printed by the gamma and phases
       benches; not yet by the others.
     - CI time and bench CPU printed by .ci/run (exist).
   * - U-7
     - Documented lock times at ss differed from the model's on the same inputs, and the model's
       tt and ff test inputs are first-cut figures.
     - low
     - Every documented figure names its run, and the ss test inputs come from the benches by
       their generator.
     - ctest (exists) and reading at each review.
   * - U-8
     - Lock time at ss is 9.28 us against 10 us and bandwidth_min 3.216 against 3.2 MHz.
     - medium
     - No change now. The bandwidth calibration must keep lock_time under 10 us with its
       window.
     - Rows lock_time and bandwidth_min (blocks bench, exist).

Review of the plan revised after the product-logic landing
----------------------------------------------------------

The revised plan was read once more by hand calculation, hunting faults between its parts, and
each finding was checked against the kit's model files, the landed logic and the measured
figures. The table gives each finding, with the state of its test in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SP-1
     - A pair fed straight from the followers takes their Vbe mismatch (the kit's 10 % area
       sigma, 4.85 mV a pair at 125 C) as offset, about 1 ps a spacing, and the spacing row lands
       near 4 ps.
     - high
     - The followers AC-coupled into the pair, its bases biased from one shared node through
       matched rppd. The buffer's npn pair is built so, with single npn13G2 devices whose own
       offset the spacing bench has not judged.
     - Row phase_spacing: not built.
   * - CI-1
     - About 20,000 s of CPU is 167 minutes on two cores against the 120-minute landing limit,
       and a time limit of 1.5 times the slowest corner fails on a machine 1.7 times slower.
     - medium
     - About 22,000 s in all, about 60 minutes on eight cores. The two-core risk is accepted
       rather than a row's bench cut. Time limits twice the slowest corner.
     - CI time and bench CPU printed by .ci/run (exist).
   * - SEQ-1
     - A self-clearing restart bit sampled by the register handshake is mostly lost, and always
       while the reference is stopped. The same override written twice leaves the word as it
       was.
     - medium
     - Restart and override writes cross as requests held until the reference domain takes
       them, as the restore does. Not built.
     - Logic-bench cases: not built.
   * - LT-1
     - A DAC-path pole of 16 reference cycles during gain calibration leaves the window 15 %
       short, and settling it adds 0.35 us, about 10.2 us of lock time at ss.
     - medium
     - The pole is about 4 cycles until the handover and about 16 from it, at a constant code.
       Not built (pending row dac-pole).
     - Rows lock_time, bandwidth_min and bandwidth_max (exist).
   * - ORD-1
     - The drift fix and the stage's supply sensitivity would change the ring cell after it is
       drawn, since the offset mirror sits in ring.sp.
     - medium
     - The offset current enters the ring through a port from the bias block, and the supply
       sensitivity is measured before drawing. Not built.
     - Tune bench's supply sensitivity and the drawn ring's LVS: not built.

Findings at the crossings and in the register guide
---------------------------------------------------

The table gives each finding met after the product-logic landing, with the state of its test in
this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X-1
     - At ss, -40 C and 1.71/1.14 V no phase switched: the ring's PTAT tail leaves 0.24 V pp a
       side, too little for the self-biased inverters to flip their cross coupling.
     - high
     - An npn limiting pair behind the input followers, AC-coupled, ahead of the CMOS stage.
     - Rows phase_edges_18 and phase_edges_20 (crossings configuration, exist).
   * - X-2
     - At ss and -40 C the transmission-gate select tree left clk short of mid-rail, so div had
       no edge at the rates.
     - high
     - Gated-inverter muxes at every level, the upper levels wider, and 5 fF on held.
     - Rows div_count_18 and div_count_20 (crossings configuration, exist).
   * - X-3
     - The register guide read the calibration restore as a fast relock, while it never aligns
       div to ref and locks only where div already lies within the pulses' hold.
     - low
     - The guide's restore section says so.
     - Reading at each review.
