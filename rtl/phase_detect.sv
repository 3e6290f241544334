module phase_detect
  import ostrel_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      align,
  input  logic                      acquire,
  input  logic                      track,
  input  logic [4:0]                fcw,
  input  logic [2:0][4:0]           position,
  input  logic [2:0]                valid,
  input  logic [2:0]                rising,
  input  logic [4:0]                count,
  input  logic [23:0]               inv_period,
  input  logic [15:0]               high_steps,
  input  logic [11:0]               dither_steps,
  input  logic                      use_corrected,
  input  logic [20:0]               corrected_phase,
  output logic signed [ERROR_W-1:0] error,
  output logic signed [15:0]        phase_step,
  output logic                      phase_valid,
  output logic                      slip,
  output logic                      settled,
  output logic [20:0]               count_phase,
  output logic                      near_edge
);

  localparam logic [PHASE_W-1:0] HALF_UI = PHASE_W'(1) << (PHASE_FRAC - 1);
  localparam logic [16:0] SETPOINT_Q8 = 17'(SETPOINT_STEPS) << 8;
  localparam logic [16:0] SETTLED_Q8 = 17'(ACQUIRE_STEPS) << 8;
  localparam logic signed [PHASE_W-1:0] ERROR_HIGH = PHASE_W'((1 << (ERROR_W - 1)) - 1);
  localparam logic signed [PHASE_W-1:0] ERROR_LOW = -PHASE_W'(1 << (ERROR_W - 1));

  logic [PHASE_W-1:0] ref_phase;
  logic [PHASE_W-1:0] dco_phase;

  logic [16:0]        steps;
  logic signed [17:0] steps_seen;
  logic signed [40:0] fraction_product;
  logic [40:0]        setpoint_product;
  logic [40:0]        settled_product;
  logic [PHASE_W-1:0] settled_band;
  logic [PHASE_W-1:0] fraction;
  logic [PHASE_W-1:0] setpoint;
  logic [PHASE_W-1:0] fcw_phase;
  logic [PHASE_W-1:0] prediction;
  logic [PHASE_W-1:0] deviation;
  logic [PHASE_W-1:0] phase_tracked;
  logic               dco_low;
  logic [4:0]         count_cycles;
  logic [PHASE_W-1:0] phase_counted;
  logic [PHASE_W-1:0] aligned_target;
  logic [PHASE_W-1:0] ref_aligned;
  logic [PHASE_W-1:0] ref_next;
  logic [PHASE_W-1:0] dco_next;
  logic signed [PHASE_W-1:0] error_full;

  // steps since the last rising edge, Q8.8
  assign steps = !valid[0] ? '0 :
                 rising[0] ? {4'b0, position[0], 8'b0} :
                 valid[1] ? {4'b0, position[1], 8'b0} :
                 {4'b0, position[0], 8'b0} + {1'b0, high_steps};

  // the SAFF clock's dither delay comes off the reading
  assign steps_seen = signed'({1'b0, steps}) - (valid[0] ? signed'({6'b0, dither_steps}) : 18'sd0);

  // fraction and setpoint in UI, through the same arithmetic
  assign fraction_product = steps_seen * signed'({1'b0, inv_period});
  assign setpoint_product = SETPOINT_Q8 * inv_period;
  assign fraction = fraction_product[16 +: PHASE_W];
  assign setpoint = setpoint_product[16 +: PHASE_W];
  assign settled_product = SETTLED_Q8 * inv_period;
  assign settled_band = settled_product[16 +: PHASE_W];

  // integer part nearest the prediction
  assign fcw_phase = PHASE_W'(fcw) << PHASE_FRAC;
  assign prediction = dco_phase + fcw_phase;
  assign deviation = fraction - prediction;
  assign phase_step = signed'(deviation[15:0]);
  assign phase_tracked = prediction + PHASE_W'(phase_step);

  // integer part from the held count
  assign dco_low = valid[0] & ~rising[0];
  assign count_cycles = count - 5'(dco_low) + COUNT_OFFSET;
  assign phase_counted = (PHASE_W'(count_cycles) << PHASE_FRAC) + fraction;
  assign count_phase = phase_counted[20:0];

  // falling edge within the guard on either side of the reference edge
  localparam logic [16:0] GUARD_Q8 = 17'(EDGE_GUARD_STEPS) << 8;

  assign near_edge = valid[0] && (rising[0] ? {4'b0, position[0], 8'b0} + GUARD_Q8 >= {1'b0, high_steps}
                                            : position[0] <= 5'(EDGE_GUARD_STEPS));

  // after a band search the integer part comes from the search's corrected phase
  logic [PHASE_W-1:0] phase_start;

  assign phase_start = use_corrected ? {3'b0, corrected_phase} : phase_counted;

  // alignment: reference on the integer that puts the error within half a UI
  assign aligned_target = phase_start - setpoint + HALF_UI;
  assign ref_aligned = {aligned_target[PHASE_W-1:PHASE_FRAC], PHASE_FRAC'(0)};

  // A count that differs from the tracked integer part by the same number of cycles on
  // SLIP_CYCLES samples in a row is a true slip, not a misread. Both accumulators move by it,
  // so the flag clears and the phase error does not step.
  logic [4:0]         slip_offset;
  logic [4:0]         slip_last;
  logic [2:0]         slip_run;
  logic [2:0]         run_next;
  logic               resync;
  logic [PHASE_W-1:0] slip_shift;

  assign slip_offset = phase_counted[PHASE_FRAC +: 5] - phase_tracked[PHASE_FRAC +: 5];
  assign run_next = !slip ? 3'd0 : (slip_run != 0 && slip_offset == slip_last) ? slip_run + 3'd1 : 3'd1;
  assign resync = run_next == SLIP_CYCLES;
  assign slip_shift = resync ? {{(PHASE_W - PHASE_FRAC - 5){slip_offset[4]}}, slip_offset, PHASE_FRAC'(0)} : '0;

  // In acquisition the integer part comes from the count, so that a ring a fraction of a cycle
  // a reference off the word shows as a growing error instead of the nearest whole word. The
  // count spans 32 UI, so it is placed within 16 UI of the prediction. With a falling edge
  // within the guard of the first tap the retimer and the SAFFs may see it on either side, so
  // the integer part nearest the prediction stands in for the count.
  logic [20:0]        count_offset;
  logic [PHASE_W-1:0] phase_acquired;

  assign count_offset = phase_start[20:0] - prediction[20:0];
  assign phase_acquired = prediction + {{(PHASE_W - 21){count_offset[20]}}, count_offset};

  assign ref_next = track ? ref_phase + fcw_phase + slip_shift : ref_aligned;
  assign dco_next = !track ? phase_start : !valid[0] ? prediction :
                    acquire ? (near_edge ? phase_tracked : phase_acquired) : phase_tracked + slip_shift;
  assign error_full = signed'(ref_next - dco_next + setpoint);
  assign error = !(align || track) ? '0 :
                 (error_full > ERROR_HIGH) ? ERROR_W'(ERROR_HIGH) :
                 (error_full < ERROR_LOW) ? ERROR_W'(ERROR_LOW) : ERROR_W'(error_full);

  assign settled = error_full <= signed'(settled_band) && error_full >= -signed'(settled_band);

  assign phase_valid = track & valid[0];
  assign slip = phase_valid && !acquire && (phase_tracked[PHASE_FRAC +: 5] != phase_counted[PHASE_FRAC +: 5]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_phase <= '0;
      dco_phase <= '0;
      slip_last <= '0;
      slip_run <= '0;
    end else begin
      ref_phase <= ref_next;
      dco_phase <= dco_next;
      slip_last <= slip_offset;
      slip_run <= resync ? 3'd0 : run_next;
    end
  end

endmodule
