// ---------------------------------------------------------------- peglock_sequencer.sv  start-up, band search, alignment and tracking
`timescale 1ns / 1ps

module peglock_sequencer #(
  parameter int WINDOW           = 64,
  parameter int COUNT_DIVIDE     = 4,
  parameter int BIAS_CYCLES      = 64,
  parameter int SETTLE_CYCLES    = 8,
  parameter int PUMP_TIMEOUT     = 512,
  parameter int ALIGN_SETTLE     = 20,
  parameter int HANDOVER_TIMEOUT = 256,
  parameter int REALIGN_INTERVAL = 1024,
  parameter int OMIT_LATENCY     = 4
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic [1:0] rate,
  input  logic       injection_enable,
  input  logic       band_override_enable,
  input  logic [2:0] band_override,
  input  logic       align_override_enable,
  input  logic [6:0] align_override,
  input  logic       realign_enable,
  input  logic [4:0] realign_target,
  input  logic [2:0] tracking_drop,
  input  logic [1:0] lock_window,

  input  logic       restore_request,
  input  logic [2:0] restore_band,
  input  logic [6:0] restore_align,
  input  logic [1:0] restore_gain,

  input  logic       early,
  input  logic       count_done,
  input  logic [9:0] count,
  input  logic       balance_done,
  input  logic [4:0] early_count,
  input  logic       balanced,
  input  logic       window_settled,
  input  logic       lock_loss,
  input  logic       reference_lost,
  input  logic [6:0] code,

  output logic [2:0] band,
  output logic [6:0] align,
  output logic       pump_en,
  output logic       inj_en,
  output logic       freeze,
  output logic       track,
  output logic       load,
  output logic       offset_apply,
  output logic [2:0] gear,
  output logic       count_restart,
  output logic       balance_restart,
  output logic       lock_enable,
  output logic       realigning,
  output logic       reference_clear,
  output logic       failure,
  output logic [9:0] target,
  output logic [7:0] window,
  output logic       restore_load,
  output logic       restore_taken,
  output logic       gain_restored,
  output logic [1:0] restored_gain,
  output logic [2:0] state
);

  // ---------------------------------------------------------------- states
  localparam logic [2:0] RESET    = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] PUMP     = 3'd3;
  localparam logic [2:0] ALIGN    = 3'd4;
  localparam logic [2:0] HANDOVER = 3'd5;
  localparam logic [2:0] TRACK    = 3'd6;
  localparam logic [2:0] FAIL     = 3'd7;

  localparam int MEASURE     = 64;
  localparam int RAIL_LIMIT  = 16;
  localparam int HALF        = 8;
  localparam int RETRY_LIMIT = 4;

  // ---------------------------------------------------------------- count window and target
  // Tracking counts over the lock window of CONTROL (16 << code cycles), every
  // other state over WINDOW. A count is one cnt_clk cycle (f_ring /
  // COUNT_DIVIDE), so the target is window * N / COUNT_DIVIDE: 256, 288 and
  // 320 over 64 cycles. Rate code 3 divides by 20 like code 2.
  function automatic logic [9:0] target_count(input logic [1:0] rate_code, input logic [7:0] cycles);
    int ratio;
    case (rate_code)
      2'b00:   ratio = 16;
      2'b01:   ratio = 18;
      default: ratio = 20;
    endcase
    return 10'(int'(cycles) * ratio / COUNT_DIVIDE);
  endfunction

  logic [1:0] rate_used;
  logic [1:0] window_used;

  assign window = (state == TRACK) ? 8'd16 << window_used : 8'(WINDOW);
  assign target = target_count(rate_used, window);

  // ---------------------------------------------------------------- registers
  logic [11:0] timer;
  logic        waiting;

  logic [1:0]  search_step;
  logic [2:0]  first_band;
  logic [9:0]  first_count;

  logic [2:0]  scan;
  logic        stepping;
  logic        ascending;
  logic        raised;
  logic        refining;
  logic [7:0]  early_map;
  logic [3:0]  least_count;
  logic [2:0]  least_phase;

  logic [4:0]  rail_cycles;
  logic        settled;
  logic        window_seen;
  logic        direction_known;
  logic        direction_early;

  logic [6:0]              realign_position;
  logic [OMIT_LATENCY-1:0] omit_history;
  logic [4:0]              omitted_early;
  logic [4:0]              normal_early;

  // ---------------------------------------------------------------- band search decision
  // The binary search keeps a trial band when its count is at or above the
  // target, because a higher band adds capacitance and runs slower. Its
  // result b and b + 1 straddle the target, and the last trial counted one of
  // them, so the fourth window counts the other. The failure test takes half
  // the measured step between the two, since the step differs across bands.
  logic       keep_trial;
  logic [2:0] kept_result;
  logic [2:0] neighbour;
  logic [9:0] first_error, second_error, step_size;
  logic [2:0] nearer_band;
  logic [9:0] nearer_error;

  assign keep_trial  = count >= target;
  assign kept_result = keep_trial ? band : (band & ~(3'b100 >> search_step));

  always_comb begin
    if (keep_trial)
      neighbour = (kept_result == 3'd7) ? 3'd6 : kept_result + 3'd1;
    else
      neighbour = kept_result;
  end

  assign first_error  = (first_count >= target) ? first_count - target : target - first_count;
  assign second_error = (count >= target) ? count - target : target - count;
  assign step_size    = (first_count >= count) ? first_count - count : count - first_count;

  assign nearer_band  = (second_error < first_error) ? band : first_band;
  assign nearer_error = (second_error < first_error) ? second_error : first_error;

  // ---------------------------------------------------------------- alignment decision
  // Each align step is judged on ALIGN_MEASURE early decisions taken after
  // ALIGN_SETTLE cycles. A step of the retime phase across the ring's period
  // moves div by most of a period, and with the pump and the pulses both on
  // that takes about 25 cycles to settle. The restoring crossing is early at
  // coarse phase k and late at k + 1, since a later landing must weaken the
  // pulse's advance, and the scan stops at the first one. Without a crossing
  // the phase closest to balance is taken instead.
  //
  // The scan runs at mid-scale fine delay, so that the crossing lies between
  // (k, 8), early, and (k + 1, 8), late. The fine delay is then stepped down
  // from 8 at phase k + 1 by FINE_STRIDE codes until a step is early, and if
  // code 0 is still late, up from 8 at phase k until a step is late. The code
  // between the last two steps is tried last. Every step stays inside that
  // bracket. A binary search of the fine bits from phase k was not, because
  // at ss the fine range is more than two coarse steps: its top bit moved the
  // pulse 61 ps past phase k, beyond the response's least point, where early
  // came back from the unstable branch and the search ran to code 15.
  localparam int ALIGN_MEASURE = 8;
  localparam int FINE_MIDDLE   = 8;
  localparam int FINE_STRIDE   = 2;
  localparam int FINE_TOP      = 16 - FINE_STRIDE;

  // A scan with every phase early means the target correction lies at or
  // below the response's least, where no restoring point exists: the ss
  // inputs at 2.25 GHz had every phase early at the reset offset of 0.75 code
  // (0.12 rad against a least of 0.08 rad). The offset is then added once
  // more to the frozen level and the phases are scanned again.

  logic       is_early;
  logic       mixed;
  logic [3:0] align_tally;
  logic [3:0] align_total;
  logic       align_early;
  logic [7:0] map_now;
  logic [2:0] crossing;
  logic       crossing_found;
  logic       scan_done;
  logic [2:0] least_now;
  logic       fine_done;
  logic [3:0] fine_final;

  assign is_early    = early_count > 5'(HALF);
  assign mixed       = early_count != 5'd0 && early_count != 5'(2 * HALF);
  assign align_total = align_tally + 4'(early);
  assign align_early = align_total > 4'(ALIGN_MEASURE / 2);

  always_comb begin
    map_now       = early_map;
    map_now[scan] = align_early;
    least_now     = (align_total < least_count) ? scan : least_phase;

    crossing       = scan - 3'd1;
    crossing_found = scan != 3'd0 && map_now[scan - 3'd1] && !align_early;
    if (!crossing_found && scan == 3'd7) begin
      crossing_found = align_early && !map_now[0];
      crossing       = crossing_found ? 3'd7 : least_now;
    end
    scan_done = crossing_found || scan == 3'd7;
  end

  assign fine_done  = stepping && (refining || (ascending && align_early && align[3:0] >= 4'(FINE_TOP)));
  assign fine_final = !refining ? 4'd15 : align_early ? align[3:0] : align[3:0] - 4'd1;

  // ---------------------------------------------------------------- realignment
  // An omitted pulse shows in early OMIT_LATENCY cycles after the decision:
  // one edge for the pulse, one for the ring's next div edge and two for the
  // early flop and its retiming flop.
  logic       omit_now;
  logic [5:0] realign_difference;
  logic       realign_active;

  assign realign_active     = realign_enable && !align_override_enable && injection_enable;
  assign omit_now           = realigning && realign_position < 7'(MEASURE) &&
                              realign_position[1:0] == 2'd0;
  assign realign_difference = {1'b0, normal_early} - {1'b0, omitted_early};

  // ---------------------------------------------------------------- calibration restore
  // A restore enters tracking from any state. The integral path loads its
  // level on the same edge, so restore_load is not registered.
  assign restore_load = restore_request && !restore_taken;

  // ---------------------------------------------------------------- retries
  // Timeouts of pump lock and handover are retries. The last one allowed
  // ends in the failure state, and entering tracking clears the count.
  logic [1:0] retries;
  logic       retry_spent;

  assign retry_spent = retries == 2'(RETRY_LIMIT - 1);

  // ---------------------------------------------------------------- next state
  logic [2:0] next_state;
  logic       start;
  logic       timed_out;
  logic       at_rail;
  logic       active;

  assign at_rail = code == 7'd0 || code == 7'd127;
  assign active  = state == PUMP || state == ALIGN || state == HANDOVER || state == TRACK;

  always_comb begin
    next_state = state;
    start      = 1'b0;
    timed_out  = 1'b0;

    case (state)
      RESET: begin
        next_state = BIAS;
        start      = 1'b1;
      end

      BIAS:
        if (timer == 12'(BIAS_CYCLES - 1)) begin
          next_state = SEARCH;
          start      = 1'b1;
        end

      SEARCH:
        if (band_override_enable) begin
          next_state = PUMP;
          start      = 1'b1;
        end else if (waiting && count_done && search_step == 2'd3) begin
          next_state = (2 * nearer_error > step_size) ? FAIL : PUMP;
          start      = 1'b1;
        end

      PUMP:
        if (settled && window_settled) begin
          next_state = injection_enable ? ALIGN : TRACK;
          start      = 1'b1;
        end else if (timer == 12'(PUMP_TIMEOUT - 1)) begin
          next_state = (rail_cycles >= 5'(RAIL_LIMIT) || retry_spent) ? FAIL : SEARCH;
          start      = 1'b1;
          timed_out  = 1'b1;
        end

      ALIGN:
        if (align_override_enable ||
            (waiting && timer == 12'(ALIGN_MEASURE - 1) && fine_done)) begin
          next_state = HANDOVER;
          start      = 1'b1;
        end

      // The integral path hunts for longer than a balance window, so the pump
      // goes off at the first window that holds both early and late.
      HANDOVER:
        if (balance_done && mixed) begin
          next_state = TRACK;
          start      = 1'b1;
        end else if (timer == 12'(HANDOVER_TIMEOUT - 1)) begin
          next_state = retry_spent ? FAIL : PUMP;
          start      = 1'b1;
          timed_out  = 1'b1;
        end

      TRACK:
        if (lock_loss || rail_cycles == 5'(RAIL_LIMIT)) begin
          next_state = SEARCH;
          start      = 1'b1;
        end else if (inj_en != injection_enable && !realigning) begin
          next_state = PUMP;
          start      = 1'b1;
        end

      default: ;
    endcase

    // A restore goes straight to tracking. A new rate or band override starts
    // the search again. After a loss of reference the loop restarts on the
    // pump with band, code and align kept.
    if (restore_load) begin
      next_state = TRACK;
      start      = 1'b1;
      timed_out  = 1'b0;
    end else if (state != RESET && state != BIAS && rate != rate_used) begin
      next_state = SEARCH;
      start      = 1'b1;
      timed_out  = 1'b0;
    end else if (active && band_override_enable && band_override != band) begin
      next_state = SEARCH;
      start      = 1'b1;
      timed_out  = 1'b0;
    end else if (reference_lost && active) begin
      next_state = PUMP;
      start      = 1'b1;
      timed_out  = 1'b0;
    end else if (reference_lost && state == SEARCH) begin
      next_state = SEARCH;
      start      = 1'b1;
      timed_out  = 1'b0;
    end
  end

  // ---------------------------------------------------------------- state and controls
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= RESET;
      band             <= 3'b111;
      align            <= '0;
      pump_en          <= 1'b0;
      inj_en           <= 1'b0;
      freeze           <= 1'b1;
      track            <= 1'b0;
      load             <= 1'b1;
      offset_apply     <= 1'b0;
      gear             <= '0;
      count_restart    <= 1'b0;
      balance_restart  <= 1'b0;
      lock_enable      <= 1'b0;
      reference_clear  <= 1'b0;
      failure          <= 1'b0;
      rate_used        <= 2'b10;
      window_used      <= 2'd2;
      restore_taken    <= 1'b0;
      gain_restored    <= 1'b0;
      restored_gain    <= '0;
      retries          <= '0;
      timer            <= '0;
      waiting          <= 1'b0;
      search_step      <= '0;
      first_band       <= '0;
      first_count      <= '0;
      scan             <= '0;
      stepping         <= 1'b0;
      ascending        <= 1'b0;
      raised           <= 1'b0;
      refining         <= 1'b0;
      early_map        <= '0;
      least_count      <= '0;
      align_tally      <= '0;
      least_phase      <= '0;
      rail_cycles      <= '0;
      settled          <= 1'b0;
      window_seen      <= 1'b0;
      direction_known  <= 1'b0;
      direction_early  <= 1'b0;
      realigning       <= 1'b0;
      realign_position <= '0;
      omit_history     <= '0;
      omitted_early    <= '0;
      normal_early     <= '0;
    end else begin
      state           <= next_state;
      count_restart   <= 1'b0;
      balance_restart <= 1'b0;
      load            <= 1'b0;
      offset_apply    <= 1'b0;
      reference_clear <= reference_lost;
      omit_history    <= {omit_history[OMIT_LATENCY-2:0], omit_now};

      if (restore_load)
        restore_taken <= 1'b1;
      else if (!restore_request)
        restore_taken <= 1'b0;

      if (align_override_enable)
        align <= align_override;

      if (start) begin
        timer           <= '0;
        waiting         <= 1'b0;
        realigning      <= 1'b0;
        rail_cycles     <= '0;
        lock_enable     <= 1'b0;
        failure         <= 1'b0;
        gear            <= '0;
        settled         <= 1'b0;
        window_seen     <= 1'b0;
        direction_known <= 1'b0;

        if (next_state == TRACK || next_state == FAIL)
          retries <= '0;
        else if (timed_out)
          retries <= retries + 1'b1;

        case (next_state)
          // bias wait
          BIAS: begin
            band    <= 3'b111;
            pump_en <= 1'b0;
            inj_en  <= 1'b0;
            freeze  <= 1'b1;
            track   <= 1'b0;
            load    <= 1'b1;
          end

          // band search
          SEARCH: begin
            rate_used     <= rate;
            gain_restored <= 1'b0;
            band          <= 3'b100;
            search_step   <= '0;
            pump_en       <= 1'b0;
            inj_en        <= 1'b0;
            freeze        <= 1'b1;
            track         <= 1'b0;
            load          <= 1'b1;
          end

          // pump lock
          PUMP: begin
            if (band_override_enable)
              band <= band_override;
            else if (state == SEARCH)
              band <= nearer_band;
            pump_en       <= 1'b1;
            inj_en        <= 1'b0;
            freeze        <= 1'b0;
            track         <= 1'b0;
            count_restart <= 1'b1;
          end

          // alignment
          // The accumulator is frozen with the ring offset slow by the
          // operating correction, so early/late balances where the pulse
          // makes up that correction on the restoring side of its response.
          ALIGN: begin
            if (!align_override_enable)
              align <= {3'd0, 4'(FINE_MIDDLE)};
            scan         <= '0;
            stepping     <= 1'b0;
            ascending    <= 1'b0;
            raised       <= 1'b0;
            refining     <= 1'b0;
            early_map    <= '0;
            least_count  <= 4'(ALIGN_MEASURE);
            least_phase  <= '0;
            offset_apply <= 1'b1;
            pump_en      <= 1'b1;
            inj_en       <= 1'b1;
            freeze       <= 1'b1;
            track        <= 1'b0;
          end

          // handover
          HANDOVER: begin
            if (state == ALIGN && !align_override_enable)
              align[3:0] <= fine_final;
            pump_en         <= 1'b1;
            inj_en          <= 1'b1;
            freeze          <= 1'b0;
            track           <= 1'b1;
            balance_restart <= 1'b1;
          end

          // tracking, or a restore
          // A restore keeps the pump off even with injection disabled.
          TRACK: begin
            if (restore_load) begin
              rate_used     <= rate;
              band          <= restore_band;
              gain_restored <= 1'b1;
              restored_gain <= restore_gain;
              if (!align_override_enable)
                align <= restore_align;
            end
            window_used   <= lock_window;
            pump_en       <= !injection_enable && !restore_load;
            inj_en        <= injection_enable;
            freeze        <= 1'b0;
            track         <= 1'b1;
            lock_enable   <= 1'b1;
            count_restart <= 1'b1;
          end

          // calibration failure
          FAIL: begin
            if (state == SEARCH)
              band <= nearer_band;
            pump_en <= 1'b0;
            inj_en  <= 1'b0;
            freeze  <= 1'b1;
            track   <= 1'b0;
            failure <= 1'b1;
          end

          default: ;
        endcase
      end else begin
        case (state)
          BIAS:
            timer <= timer + 1'b1;

          // band search windows
          SEARCH:
            if (!waiting) begin
              if (timer == 12'(SETTLE_CYCLES - 1)) begin
                count_restart <= 1'b1;
                waiting       <= 1'b1;
              end else begin
                timer <= timer + 1'b1;
              end
            end else if (count_done) begin
              waiting <= 1'b0;
              timer   <= '0;
              if (search_step == 2'd2) begin
                first_band  <= band;
                first_count <= count;
                band        <= neighbour;
                search_step <= 2'd3;
              end else begin
                band        <= kept_result | (3'b010 >> search_step);
                search_step <= search_step + 1'b1;
              end
            end

          // pump lock
          // The integral step starts large to pull in fast and drops one
          // octave at every balance window that is balanced or whose
          // majority reverses the previous one's. A large step hunts with
          // the loop's delay of about a dozen cycles, so its windows
          // saturate in turn and a good count window cannot be awaited
          // before the step comes down. The first window is skipped because
          // it holds the phase detector's wrap from an arbitrary start. At
          // the tracking step the next count window judges the lock. A code
          // that still sits at a rail when the timeout expires is a
          // calibration failure rather than a reason to search again.
          PUMP: begin
            timer <= timer + 1'b1;

            if (balance_done) begin
              window_seen <= 1'b1;
              if (window_seen) begin
                direction_known <= 1'b1;
                direction_early <= is_early;
                if (gear < tracking_drop &&
                    (balanced || (direction_known && is_early != direction_early)))
                  gear <= gear + 1'b1;
              end
            end

            if (gear >= tracking_drop)
              settled <= 1'b1;

            if (!at_rail)
              rail_cycles <= '0;
            else if (rail_cycles != 5'd31)
              rail_cycles <= rail_cycles + 1'b1;
          end

          // coarse scan, then fine steps
          ALIGN:
            if (!waiting) begin
              if (timer == 12'(ALIGN_SETTLE - 1)) begin
                timer       <= '0;
                align_tally <= '0;
                waiting     <= 1'b1;
              end else begin
                timer <= timer + 1'b1;
              end
            end else if (timer != 12'(ALIGN_MEASURE - 1)) begin
              timer       <= timer + 1'b1;
              align_tally <= align_total;
            end else begin
              waiting <= 1'b0;
              timer   <= '0;
              if (!stepping) begin
                early_map   <= map_now;
                least_phase <= least_now;
                if (align_total < least_count)
                  least_count <= align_total;
                if (scan_done && !crossing_found && &map_now && !raised) begin
                  raised       <= 1'b1;
                  offset_apply <= 1'b1;
                  scan         <= '0;
                  early_map    <= '0;
                  least_count  <= 4'(ALIGN_MEASURE);
                  least_phase  <= '0;
                  if (!align_override_enable)
                    align <= {3'd0, 4'(FINE_MIDDLE)};
                end else if (scan_done) begin
                  stepping <= 1'b1;
                  if (!align_override_enable)
                    align <= {crossing + 3'd1, 4'(FINE_MIDDLE - FINE_STRIDE)};
                end else begin
                  scan <= scan + 1'b1;
                  if (!align_override_enable)
                    align <= {scan + 3'd1, 4'(FINE_MIDDLE)};
                end
              end else if (!ascending && !refining) begin
                if (align_early) begin
                  refining <= 1'b1;
                  if (!align_override_enable)
                    align[3:0] <= align[3:0] + 4'd1;
                end else if (align[3:0] == 4'd0) begin
                  ascending <= 1'b1;
                  if (!align_override_enable)
                    align <= {align[6:4] - 3'd1, 4'(FINE_MIDDLE + FINE_STRIDE)};
                end else if (!align_override_enable) begin
                  align[3:0] <= align[3:0] - 4'(FINE_STRIDE);
                end
              end else if (!refining) begin
                if (!align_early)
                  refining <= 1'b1;
                if (!align_override_enable)
                  align[3:0] <= align_early ? align[3:0] + 4'(FINE_STRIDE) : align[3:0] - 4'd1;
              end
            end

          HANDOVER:
            timer <= timer + 1'b1;

          // tracking and realignment
          TRACK: begin
            rail_cycles <= at_rail ? rail_cycles + 1'b1 : '0;

            if (!realigning) begin
              if (realign_active && timer == 12'(REALIGN_INTERVAL - 1)) begin
                realigning       <= 1'b1;
                realign_position <= '0;
                omitted_early    <= '0;
                normal_early     <= '0;
                freeze           <= 1'b1;
                timer            <= '0;
              end else if (timer != 12'(REALIGN_INTERVAL - 1)) begin
                timer <= timer + 1'b1;
              end
            end else begin
              realign_position <= realign_position + 1'b1;
              inj_en           <= !omit_now;
              if (omit_history[OMIT_LATENCY-1] && early)
                omitted_early <= omitted_early + 1'b1;
              if (omit_history[OMIT_LATENCY-2] && early)
                normal_early <= normal_early + 1'b1;
              if (realign_position == 7'(MEASURE + OMIT_LATENCY)) begin
                realigning <= 1'b0;
                freeze     <= 1'b0;
                inj_en     <= 1'b1;
                if (!align_override_enable) begin
                  if ($signed(realign_difference) > $signed({1'b0, realign_target}) &&
                      align[3:0] != 4'd15)
                    align[3:0] <= align[3:0] + 1'b1;
                  else if ($signed(realign_difference) < $signed({1'b0, realign_target}) &&
                           align[3:0] != 4'd0)
                    align[3:0] <= align[3:0] - 1'b1;
                end
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
