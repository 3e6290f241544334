module normalise
  import ostrel_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load_seeds,
  input  logic               load_duty,
  input  logic               track,
  input  logic               tracking,
  input  logic               restart,
  input  logic               learn,
  input  logic               follow,
  input  logic               load_gain,
  input  logic [15:0]        gain_value,
  input  logic [15:0]        period_seed,
  input  logic [15:0]        gain_seed,
  input  logic [15:0]        duty_seed,
  input  logic [2:0][4:0]    position,
  input  logic [2:0]         valid,
  input  logic [2:0]         rising,
  input  logic signed [15:0] phase_step,
  input  logic               phase_valid,
  input  logic signed [1:0]  dither,
  input  logic signed [14:0] code_offset,
  output logic [15:0]        period_est,
  output logic [15:0]        high_steps,
  output logic [23:0]        inv_period,
  output logic [15:0]        gain_est,
  output logic [24:0]        inv_gain
);

  localparam logic [23:0] DUTY_LOW = 24'h40_0000;
  localparam logic [23:0] DUTY_HIGH = 24'hC0_0000;
  localparam logic [23:0] DUTY_HALF = 24'h80_0000;
  localparam logic [23:0] PERIOD_FLOOR = {PERIOD_MIN, 8'b0};
  localparam logic [23:0] GAIN_FLOOR = {GAIN_MIN, 8'b0};

  logic [23:0] period_acc;
  logic [23:0] duty_acc;
  logic [23:0] gain_acc;
  logic [15:0] duty;
  logic [5:0]  duty_samples;
  logic        duty_learned;
  logic [23:0] duty_loaded;

  assign period_est = period_acc[23:8];
  assign duty = duty_acc[23:8];
  assign gain_est = gain_acc[23:8];
  assign duty_learned = &duty_samples;

  // a preset start takes its duty ratio as learned, because in lock the line may show only
  // a half period and nothing else would correct the period seed
  assign duty_loaded = ({duty_seed, 8'b0} < DUTY_LOW) ? DUTY_LOW :
                       ({duty_seed, 8'b0} > DUTY_HIGH) ? DUTY_HIGH : {duty_seed, 8'b0};

  // spans between the visible edges, TDC steps
  logic [4:0]  span_first;
  logic [4:0]  span_second;
  logic [4:0]  span_whole;
  logic [31:0] high_product;
  logic [15:0] low_steps;

  assign span_first = position[1] - position[0];
  assign span_second = position[2] - position[1];
  assign span_whole = position[2] - position[0];
  assign high_product = duty * period_est;
  assign high_steps = high_product[31:16];
  assign low_steps = period_est - high_steps;

  // Period: a whole period when three edges show, else one half scaled by
  // the duty ratio. Half periods are used only once the duty has been learned
  // from whole periods, because the seed is closer than a half period scaled
  // by a duty ratio that is still at its reset value.
  logic signed [19:0] whole_error;
  logic signed [19:0] half_error;
  logic signed [19:0] period_error;
  logic signed [27:0] period_sum;
  logic [23:0]        period_next;

  assign whole_error = signed'({7'b0, span_whole, 8'b0}) - signed'({4'b0, period_est});
  assign half_error = signed'({7'b0, span_first, 8'b0}) - signed'({4'b0, rising[0] ? low_steps : high_steps});
  assign period_error = valid[2] ? whole_error : half_error <<< 1;
  // The coarse and medium trials jump by up to 14 cycles a reference, and the fractions of
  // their samples are read with this estimate, so it follows them closely.
  assign period_sum = signed'({4'b0, period_acc}) +
                      ((28'(period_error) <<< 8) >>> (follow ? SEARCH_PERIOD_SHIFT : PERIOD_SHIFT));
  assign period_next = (period_sum < signed'({4'b0, PERIOD_FLOOR})) ? PERIOD_FLOOR :
                       (period_sum > 28'sh0FF_FFFF) ? 24'hFF_FFFF : period_sum[23:0];

  // duty ratio from the high half of a whole period
  logic [4:0]         high_measured;
  logic signed [17:0] duty_error;

  assign high_measured = rising[0] ? span_second : span_first;
  assign duty_error = signed'({5'b0, high_measured, 8'b0}) - signed'({2'b0, high_steps});

  // During band search the phase rolls through every value, so half periods
  // show the high and the low time in turn. Both halves teach the duty ratio
  // and the period, and no whole period is needed at the slower words.
  // Tracking updates the duty only on a whole period, which takes the same sum.
  logic signed [17:0] half_duty_error;
  logic signed [17:0] learn_duty_error;
  logic signed [25:0] duty_sum;
  logic [23:0]        duty_next;

  assign half_duty_error = rising[0] ? signed'({2'b0, low_steps}) - signed'({5'b0, span_first, 8'b0})
                                     : signed'({5'b0, span_first, 8'b0}) - signed'({2'b0, high_steps});
  assign learn_duty_error = valid[2] ? duty_error : half_duty_error;
  assign duty_sum = signed'({2'b0, duty_acc}) + 26'((34'(learn_duty_error) <<< 16) >>> (DUTY_SHIFT + 5));
  assign duty_next = (duty_sum < signed'({2'b0, DUTY_LOW})) ? DUTY_LOW :
                     (duty_sum > signed'({2'b0, DUTY_HIGH})) ? DUTY_HIGH : duty_sum[23:0];

  // tracking cycles since the last search or preset start
  logic [14:0] gear_count;
  logic        gear_held;

  assign gear_held = gear_count == GAIN_GEAR_CYCLES;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gear_count <= '0;
    else if (load_seeds || restart)
      gear_count <= '0;
    else if (tracking && !gear_held)
      gear_count <= gear_count + 15'd1;
  end

  // fine gain by LMS against the dither of the same interval
  logic signed [21:0] code_increment;
  logic signed [1:0]  interval_dither;
  logic signed [31:0] increment_product;
  logic signed [22:0] lms_error;
  logic signed [32:0] lms_step;
  logic signed [33:0] gain_sum;
  logic [23:0]        gain_next;

  assign increment_product = signed'({1'b0, gain_est}) * code_offset;
  assign lms_error = 23'(phase_step) - 23'(code_increment);
  assign lms_step = (33'(lms_error) <<< 10) >>> (gear_held ? GAIN_SHIFT_HELD : GAIN_SHIFT);
  assign gain_sum = (interval_dither > 0) ? signed'({10'b0, gain_acc}) + 34'(lms_step)
                                          : signed'({10'b0, gain_acc}) - 34'(lms_step);
  assign gain_next = (gain_sum < signed'({10'b0, GAIN_FLOOR})) ? GAIN_FLOOR :
                     (gain_sum > 34'sh0FF_FFFF) ? 24'hFF_FFFF : gain_sum[23:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_increment <= '0;
      interval_dither <= '0;
    end else begin
      code_increment <= 22'(increment_product >>> 10);
      interval_dither <= dither;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period_acc <= PERIOD_FLOOR;
      duty_acc <= DUTY_HALF;
      gain_acc <= GAIN_FLOOR;
      duty_samples <= '0;
    end else if (load_seeds) begin
      period_acc <= (period_seed < PERIOD_MIN) ? PERIOD_FLOOR : {period_seed, 8'b0};
      duty_acc <= load_duty ? duty_loaded : DUTY_HALF;
      gain_acc <= (gain_seed < GAIN_MIN) ? GAIN_FLOOR : {gain_seed, 8'b0};
      duty_samples <= load_duty ? '1 : '0;
    end else if (track) begin
      if (valid[2] || (valid[1] && duty_learned))
        period_acc <= period_next;
      if (valid[2]) begin
        duty_acc <= duty_next;
        if (!duty_learned)
          duty_samples <= duty_samples + 6'd1;
      end
      if (phase_valid && interval_dither != 0)
        gain_acc <= gain_next;
    end else if (learn) begin
      if (valid[1]) begin
        period_acc <= period_next;
        duty_acc <= duty_next;
        if (!duty_learned)
          duty_samples <= duty_samples + 6'd1;
      end
      if (load_gain)
        gain_acc <= (gain_value < GAIN_MIN) ? GAIN_FLOOR : {gain_value, 8'b0};
    end
  end

  // reciprocals: 2^-24 UI per TDC step and 2^-12 fine codes per UI
  reciprocal #(
    .IN_W(16), .OUT_W(24), .SHIFT(32), .MIN(PERIOD_MIN)
  ) u_inv_period (
    .clk(clk), .rst_n(rst_n), .value(period_est), .result(inv_period)
  );

  reciprocal #(
    .IN_W(16), .OUT_W(25), .SHIFT(30), .MIN(GAIN_MIN)
  ) u_inv_gain (
    .clk(clk), .rst_n(rst_n), .value(gain_est), .result(inv_gain)
  );

endmodule
