module band_search
  import ostrel_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [4:0]         fcw,
  input  logic [20:0]        phase,
  input  logic               near_edge,
  input  logic [24:0]        inv_gain,
  output logic [20:0]        corrected_phase,
  output logic               active,
  output logic               medium_phase,
  output logic               binary,
  output logic               done,
  output logic               failed,
  output logic [4:0]         coarse_code,
  output logic [5:0]         medium_code,
  output logic [5:0]         fine_code,
  output logic signed [25:0] integral,
  output logic               load_gain,
  output logic [15:0]        gain,
  output logic               load_ratio,
  output logic               ratio_load,
  output logic [1:0]         ratio_node,
  output logic [23:0]        ratio_value
);

  localparam logic [3:0] PH_IDLE = 4'd0;
  localparam logic [3:0] PH_COARSE = 4'd1;
  localparam logic [3:0] PH_MEDIUM = 4'd2;
  localparam logic [3:0] PH_FINE_LOW = 4'd3;
  localparam logic [3:0] PH_FINE_HIGH = 4'd4;
  localparam logic [3:0] PH_RATIO = 4'd5;
  localparam logic [3:0] PH_SETTLE = 4'd6;
  localparam logic [3:0] PH_DONE = 4'd7;

  // fine codes of the gain measurement, 16 apart around mid-scale
  localparam logic [5:0] FINE_LOW_CODE = FINE_MID - 6'd8;
  localparam logic [5:0] FINE_HIGH_CODE = FINE_MID + 6'd8;

  localparam logic signed [26:0] FINE_TOP = 27'(FINE_MAX) <<< 16;
  localparam logic signed [27:0] GAIN_LOW = 28'(GAIN_MIN) <<< 8;
  localparam logic signed [27:0] GAIN_HIGH = 28'sh0FF_FF00;

  // four adjacent medium codes around the chosen one, one unit step on each node
  localparam logic [5:0] RATIO_BASE_MAX = 6'(MEDIUM_MAX) - 6'd3;

  // The settle step runs the node ratios and the fine target through the shared multiplier,
  // which finishes on tick 116, so it lasts 120 cycles rather than SEARCH_SETTLE.
  localparam logic [6:0] SETTLE_LAST = 7'd120;

  // count wrap and the noise an increment may show below a slower trial, UI
  localparam logic [21:0] WRAP_SPAN = 22'h20_0000;
  localparam logic signed [27:0] WRAP_MARGIN = 28'sh01_0000;

  logic [3:0]  search_phase;
  logic [4:0]  fcw_target;
  logic [6:0]  tick;
  logic [2:0]  bit_index;
  logic        edge_trial;
  logic [20:0] phase_last;
  logic        near_last;
  logic [20:0] rate;
  logic        rate_valid;
  logic [26:0] sum;
  logic [5:0]  medium_chosen;
  logic [1:0]  ratio_index;
  logic [3:0][27:0] ratio_error;
  logic        step_flat;

  // nearest trials on each side of the target
  logic               seen_below;
  logic               seen_above;
  logic signed [27:0] error_below;
  logic signed [27:0] error_above;

  // The nearest trials are not needed once the medium code is chosen, so the low fine trial's
  // error takes the register of the one below, and the one above shares the last ratio error.
  assign error_above = signed'(ratio_error[3]);

  assign active = search_phase != PH_IDLE;
  assign medium_phase = search_phase >= PH_MEDIUM;
  assign done = search_phase == PH_DONE;

  // phase advance over the step, against the control word
  logic               long_step;
  logic               binary_step;
  logic [6:0]         last_tick;
  logic [20:0]        increment;
  logic signed [27:0] rate_below;
  logic               wrapped;
  logic [21:0]        unwrapped;
  logic [26:0]        measured;
  logic [26:0]        target;
  logic signed [27:0] step_error;
  logic               last;
  logic               slow;

  assign long_step = search_phase == PH_FINE_LOW || search_phase == PH_FINE_HIGH ||
                     search_phase == PH_RATIO;
  assign binary_step = search_phase == PH_COARSE || search_phase == PH_MEDIUM;
  assign binary = binary_step;
  assign last_tick = long_step ? SEED_CYCLES + 7'd1 :
                     (search_phase == PH_SETTLE) ? SETTLE_LAST : SEARCH_CYCLES + 7'd1;
  assign target = long_step ? {fcw_target, 22'b0} : {3'b0, fcw_target, 19'b0};
  assign increment = corrected_phase - phase_last;

  // The 5-bit count wraps above 32 cycles a reference (8 GHz), which the fast corner's upper
  // bands reach, so such a trial would read slow. Every trial of the binary search lies above
  // the nearest slow one, so an increment more than a cycle below that trial's rate has
  // wrapped and gains 32 cycles. This holds while no band runs more than 31 cycles a reference
  // above the mid-scale trial, against about 25 at the fast corner.
  assign rate_below = (signed'({1'b0, target}) - error_below) >>> 3;
  assign wrapped = binary_step && seen_below && signed'({7'b0, increment}) < rate_below - WRAP_MARGIN;
  assign unwrapped = wrapped ? {1'b0, increment} + WRAP_SPAN : {1'b0, increment};

  assign measured = sum + 27'(unwrapped);
  assign step_error = signed'({1'b0, target}) - signed'({1'b0, measured});
  assign last = tick == last_tick;
  assign slow = step_error >= 0;

  // Near the falling edge the integer part is predicted from the last sample
  // and the rate between the last two clear samples. The rate is dropped when
  // a trial's codes reach the DCO, unless that first interval is clear, and the
  // last trial's rate never predicts that first interval.
  logic [20:0] predicted;
  logic [20:0] deviation;
  logic        clear_pair;
  logic        rate_usable;

  assign predicted = phase_last + rate;
  assign deviation = phase - predicted;
  assign rate_usable = rate_valid && tick != 7'd2;
  assign corrected_phase = (near_edge && rate_usable) ? predicted + 21'(signed'(deviation[15:0])) : phase;
  assign clear_pair = !near_edge && !near_last;

  // nearest trials after this one
  logic               below_next;
  logic               above_next;
  logic signed [27:0] error_below_next;
  logic signed [27:0] error_above_next;
  logic               lower_nearer;

  assign below_next = seen_below || slow;
  assign above_next = seen_above || !slow;
  assign error_below_next = slow ? step_error : error_below;
  assign error_above_next = slow ? error_above : -step_error;
  assign lower_nearer = error_below_next <= error_above_next;

  // successive approximation, then the nearer of the two codes around the target
  logic [5:0] trial;
  logic [5:0] trial_bit;
  logic [5:0] kept;
  logic [5:0] upper;
  logic [5:0] next_trial;
  logic [5:0] band_choice;
  logic [5:0] medium_choice;

  assign trial = (search_phase == PH_COARSE) ? {1'b0, coarse_code} : medium_code;
  assign trial_bit = 6'd1 << bit_index;
  assign kept = (slow || edge_trial) ? trial : trial & ~trial_bit;
  assign upper = kept + 6'd1;
  assign next_trial = kept | (trial_bit >> 1);
  assign band_choice = !below_next ? 6'd0 :
                       !above_next ? 6'd31 :
                       lower_nearer ? kept : upper;
  assign medium_choice = !below_next ? 6'd0 :
                         !above_next ? 6'(MEDIUM_MAX) :
                         lower_nearer ? kept : upper;

  // Gain over 16 codes and 64 cycles. The fine target and the ratios use its
  // reciprocal from the normaliser, which settles during the ratio steps.
  logic signed [27:0] error_low;
  logic signed [27:0] gain_span;
  logic signed [28:0] centre_sum;
  logic [23:0]        span_clamped;
  logic signed [26:0] fine_target;
  logic [5:0]         fine_floor;
  logic               out_of_range;

  assign error_low = error_below;
  assign gain_span = error_low - step_error;
  assign centre_sum = 29'(error_low) + 29'(step_error);

  // The ratio codes start one below the chosen code and stay inside the bank. The chosen code's
  // error is the mean of the two fine steps, so three steps measure the other codes.
  logic [5:0] ratio_base;
  logic [1:0] chosen_index;
  logic [1:0] first_index;
  logic [2:0] next_index;

  assign ratio_base = (medium_chosen == 6'd0) ? 6'd0 :
                      (medium_chosen > RATIO_BASE_MAX + 6'd1) ? RATIO_BASE_MAX : medium_chosen - 6'd1;
  assign chosen_index = 2'(medium_chosen - ratio_base);
  assign first_index = (chosen_index == 2'd0) ? 2'd1 : 2'd0;
  assign next_index = (3'(ratio_index) + 3'd1 == 3'(chosen_index)) ? 3'(ratio_index) + 3'd2
                                                                   : 3'(ratio_index) + 3'd1;

  // a code step that does not raise the rate, checked on the first three ticks of PH_SETTLE
  logic [1:0] flat_index;
  logic       flat_step;

  assign flat_index = tick[1:0];
  assign flat_step = !(signed'(ratio_error[2'(flat_index + 2'd1)]) < signed'(ratio_error[flat_index]));

  function automatic logic [16:0] inverse(input logic [4:0] word);
    inverse = '0;
    for (int w = 1; w < 32; w++)
      if (word == 5'(w))
        inverse = 17'((65536 + w / 2) / w);
  endfunction

  logic [16:0] word_inverse;

  assign word_inverse = inverse(fcw_target);

  // shared multiplier, two bits of the multiplier a cycle
  localparam logic [2:0] JOB_IDLE = 3'd0;
  localparam logic [2:0] JOB_SQUARE_FIRST = 3'd1;
  localparam logic [2:0] JOB_SQUARE = 3'd2;
  localparam logic [2:0] JOB_OFFSET = 3'd3;
  localparam logic [2:0] JOB_STEP = 3'd4;
  localparam logic [2:0] JOB_SCALE = 3'd5;
  localparam logic [2:0] JOB_FINE = 3'd6;

  logic [2:0]         job;
  logic [1:0]         job_step;
  logic [4:0]         mul_count;
  logic signed [29:0] multiplicand;
  logic signed [31:0] mul_high;
  logic [41:0]        mul_low;
  logic signed [31:0] mul_sum;
  logic signed [73:0] mul_full;
  logic signed [49:0] product_9;
  logic signed [57:0] product_13;
  logic               job_end;

  assign mul_sum = mul_high + (mul_low[0] ? 32'(multiplicand) : 32'sd0) +
                   (mul_low[1] ? 32'(multiplicand) <<< 1 : 32'sd0);
  assign mul_full = {mul_high, mul_low};
  assign product_9 = 50'(mul_full >>> 24);
  assign product_13 = 58'(mul_full >>> 16);
  assign job_end = job != JOB_IDLE && mul_count == '0;

  // The fine bank adds period, so the rate at the middle fine code is the harmonic mean of the two
  // fine steps' rates. To first order its error lies above their mean by span^2 / (256 FCW) UI,
  // which is added to the chosen code's error during the first ratio step.
  assign span_clamped = (gain_span < 0) ? '0 : (gain_span > GAIN_HIGH) ? 24'(GAIN_HIGH) : 24'(gain_span);

  // The loop spills in period, not in rate, so each step is scaled by the square of the rate at
  // the chosen code over that at the step's middle. The first-order form takes the rate offset
  // (twice the chosen code's error less the two codes' errors) over 64 cycles of the word, about
  // 4 % at slow for the step 1.5 codes from the chosen one. The step ratio is multiplied by
  // 2^16 - shift and rounded up, which equals the step ratio less its product with the shift
  // rounded down.
  localparam logic signed [22:0] SHIFT_LIMIT = 23'sh00_8000;

  // the step that the next job reads: the following one once a step's scale ends
  logic [1:0]         load_step;
  logic signed [27:0] step_low;
  logic signed [27:0] step_high;
  logic [27:0]        step_span;
  logic [1:0]         step_node;
  logic signed [29:0] rate_offset;
  logic signed [22:0] shift;
  logic [16:0]        shift_factor;
  logic [16:0]        factor_next;
  logic [23:0]        step_ratio;
  logic signed [25:0] scaled;
  logic signed [36:0] fine_offset;
  logic signed [26:0] fine_target_next;

  assign load_step = (job == JOB_SCALE) ? job_step + 2'd1 : job_step;
  assign step_low = signed'(ratio_error[load_step]);
  assign step_high = signed'(ratio_error[2'(load_step + 2'd1)]);
  assign step_span = (step_high < step_low) ? 28'(step_low - step_high) : '0;
  assign step_node = 2'((7'd62 - 7'(ratio_base) - 7'(job_step)) % 7'd3);
  assign rate_offset = (30'(signed'(ratio_error[chosen_index])) <<< 1) - 30'(step_low) - 30'(step_high);

  assign shift = (product_9 >>> 22 > 50'(SHIFT_LIMIT)) ? SHIFT_LIMIT :
                 (product_9 >>> 22 < -50'(SHIFT_LIMIT)) ? -SHIFT_LIMIT : 23'(product_9 >>> 22);
  assign factor_next = 17'(24'sh01_0000 - 24'(shift));
  assign step_ratio = (product_13[53:42] != '0) ? '1 : 24'(product_13 >>> 18);
  assign scaled = 26'(product_9 >>> 16) + 26'(product_9[15:0] != '0);

  // each node's ratio is handed to the spill ratio as its scale job ends
  assign ratio_load = !start && job_end && job == JOB_SCALE;
  assign ratio_node = ratio_load ? step_node : '0;
  assign ratio_value = !ratio_load ? '0 : (scaled < 0) ? '0 : (scaled > 26'sh0FF_FFFF) ? '1 : 24'(scaled);

  assign fine_offset = 37'(product_13 >>> 18);
  assign fine_target_next = (fine_offset > 37'sh0FF_FFFF) ? 27'sh0FF_FFFF :
                            (fine_offset < -37'sh0FF_FFFF) ? -27'sh0FF_FFFF :
                            (27'(FINE_LOW_CODE) <<< 16) + 27'(fine_offset);
  // the fine job's product stays in the multiplier until the next job starts
  assign fine_target = fine_target_next;
  assign out_of_range = fine_target < 0 || fine_target > FINE_TOP;
  assign fine_floor = (fine_target < 0) ? 6'd0 :
                      (fine_target > FINE_TOP) ? 6'(FINE_MAX) : 6'(fine_target >>> 16);

  // jobs: the square term in PH_RATIO, then offset, step and scale for each of the three steps
  // and the fine target in PH_SETTLE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      job <= JOB_IDLE;
      job_step <= '0;
      mul_count <= '0;
      multiplicand <= '0;
      mul_high <= '0;
      mul_low <= '0;
      shift_factor <= '0;
    end else if (start) begin
      job <= JOB_IDLE;
      job_step <= '0;
      mul_count <= '0;
    end else if (mul_count != '0) begin
      mul_high <= mul_sum >>> 2;
      mul_low <= {mul_sum[1:0], mul_low[41:2]};
      mul_count <= mul_count - 5'd1;
    end else begin
      if (job != JOB_IDLE && job != JOB_FINE)
        mul_high <= '0;
      case (job)
        JOB_IDLE:
          if (last && search_phase == PH_FINE_HIGH) begin
            job <= JOB_SQUARE_FIRST;
            mul_high <= '0;
            multiplicand <= 30'(span_clamped);
            mul_low <= 42'(word_inverse);
            mul_count <= 5'd9;
          end else if (search_phase == PH_SETTLE && tick == '0) begin
            job <= JOB_OFFSET;
            mul_high <= '0;
            multiplicand <= rate_offset;
            mul_low <= 42'(word_inverse);
            mul_count <= 5'd9;
          end

        JOB_SQUARE_FIRST: begin
          job <= JOB_SQUARE;
          mul_low <= 42'(product_9);
          mul_count <= 5'd21;
        end

        JOB_OFFSET: begin
          job <= JOB_STEP;
          shift_factor <= factor_next;
          multiplicand <= 30'(step_span);
          mul_low <= 42'(inv_gain);
          mul_count <= 5'd13;
        end

        JOB_STEP: begin
          job <= JOB_SCALE;
          multiplicand <= 30'(step_ratio);
          mul_low <= 42'(shift_factor);
          mul_count <= 5'd9;
        end

        JOB_SCALE:
          if (job_step == 2'd2) begin
            job <= JOB_FINE;
            multiplicand <= 30'(error_low);
            mul_low <= 42'(inv_gain);
            mul_count <= 5'd13;
          end else begin
            job <= JOB_OFFSET;
            job_step <= load_step;
            multiplicand <= rate_offset;
            mul_low <= 42'(word_inverse);
            mul_count <= 5'd9;
          end

        JOB_FINE: begin
          job <= JOB_IDLE;
          job_step <= '0;
        end

        default:
          job <= JOB_IDLE;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_phase <= PH_IDLE;
      fcw_target <= '0;
      tick <= '0;
      bit_index <= '0;
      edge_trial <= 1'b0;
      phase_last <= '0;
      near_last <= 1'b1;
      rate <= '0;
      rate_valid <= 1'b0;
      sum <= '0;
      seen_below <= 1'b0;
      seen_above <= 1'b0;
      error_below <= '0;
      ratio_error <= '0;
      ratio_index <= '0;
      step_flat <= 1'b0;
      medium_chosen <= MEDIUM_MID;
      coarse_code <= COARSE_MID;
      medium_code <= MEDIUM_MID;
      fine_code <= FINE_MID;
      integral <= 26'(FINE_MID) <<< 16;
      failed <= 1'b0;
      load_gain <= 1'b0;
      gain <= '0;
      load_ratio <= 1'b0;
    end else begin
      phase_last <= corrected_phase;
      near_last <= near_edge;
      if (clear_pair) begin
        rate <= phase - phase_last;
        rate_valid <= 1'b1;
      end else if (tick == 7'd2) begin
        rate_valid <= 1'b0;
      end
      load_gain <= 1'b0;
      load_ratio <= 1'b0;
      // New codes pass the loop filter's register before they reach the
      // DCO, so the first two increments of a step belong to the last trial.
      tick <= last ? 7'd0 : tick + 7'd1;
      sum <= (last || tick < 7'd2) ? 27'd0 : measured;

      if (start) begin
        search_phase <= PH_COARSE;
        fcw_target <= fcw;
        tick <= '0;
        sum <= '0;
        bit_index <= 3'd4;
        edge_trial <= 1'b0;
        seen_below <= 1'b0;
        seen_above <= 1'b0;
        failed <= 1'b0;
        step_flat <= 1'b0;
        coarse_code <= COARSE_MID;
        medium_code <= MEDIUM_MID;
        fine_code <= FINE_MID;
        integral <= 26'(FINE_MID) <<< 16;
      end else if (last) begin
        case (search_phase)
          PH_COARSE, PH_MEDIUM: begin
            seen_below <= below_next;
            seen_above <= above_next;
            error_below <= error_below_next;
            ratio_error[3] <= error_above_next;
            if (bit_index != 0 && !edge_trial) begin
              bit_index <= bit_index - 3'd1;
              if (search_phase == PH_COARSE)
                coarse_code <= next_trial[4:0];
              else
                medium_code <= next_trial;
            end else if (search_phase == PH_COARSE && !below_next && !edge_trial) begin
              // every trial was fast: code 0 has not been measured yet
              edge_trial <= 1'b1;
              coarse_code <= '0;
            end else if (search_phase == PH_COARSE) begin
              search_phase <= PH_MEDIUM;
              coarse_code <= band_choice[4:0];
              medium_code <= MEDIUM_MID;
              bit_index <= 3'd5;
              edge_trial <= 1'b0;
              seen_below <= 1'b0;
              seen_above <= 1'b0;
            end else begin
              search_phase <= PH_FINE_LOW;
              medium_code <= medium_choice;
              medium_chosen <= medium_choice;
              fine_code <= FINE_LOW_CODE;
            end
          end

          PH_FINE_LOW: begin
            search_phase <= PH_FINE_HIGH;
            error_below <= step_error;
            fine_code <= FINE_HIGH_CODE;
          end

          PH_FINE_HIGH: begin
            search_phase <= PH_RATIO;
            load_gain <= 1'b1;
            gain <= (gain_span < GAIN_LOW) ? GAIN_MIN :
                    (gain_span > GAIN_HIGH) ? 16'hFFFF : 16'(gain_span >>> 8);
            ratio_error[chosen_index] <= 28'(centre_sum >>> 1);
            ratio_index <= first_index;
            medium_code <= ratio_base + 6'(first_index);
            fine_code <= FINE_MID;
          end

          // The steps are measured at the chosen code rather than from the first trials of the
          // medium search, which may lie at the end of the ring's range.
          PH_RATIO: begin
            ratio_error[ratio_index] <= step_error;
            if (next_index > 3'd3) begin
              search_phase <= PH_SETTLE;
              medium_code <= medium_chosen;
            end else begin
              ratio_index <= next_index[1:0];
              medium_code <= ratio_base + 6'(next_index);
            end
          end

          PH_SETTLE: begin
            search_phase <= PH_DONE;
            failed <= out_of_range || step_flat;
            fine_code <= fine_floor;
            integral <= (fine_target < 0) ? '0 :
                        (fine_target > FINE_TOP) ? 26'(FINE_TOP) : 26'(fine_target);
          end

          default:
            search_phase <= PH_IDLE;
        endcase
      end else if (search_phase == PH_SETTLE && tick < 7'd3) begin
        // a step that does not raise the rate leaves that node no ratio to spill by
        if (flat_step)
          step_flat <= 1'b1;
      end else if (search_phase == PH_SETTLE && tick == last_tick - 7'd1) begin
        load_ratio <= 1'b1;
      end else if (search_phase == PH_DONE) begin
        search_phase <= PH_IDLE;
      end

      if (!start && job_end && job == JOB_SQUARE)
        ratio_error[chosen_index] <= ratio_error[chosen_index] + 28'(mul_full >>> 40);
    end
  end

endmodule
