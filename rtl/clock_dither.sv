module clock_dither
  import ostrel_pkg::*;
(
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               track,
  input  logic               word_valid,
  input  logic signed [15:0] phase_step,
  input  logic [15:0]        period_est,
  output logic [8:0]         levels,
  output logic [11:0]        dither_steps
);

  localparam logic [25:0] SIZE_ONE = 26'h100_0000;

  // next levels, three fresh bits of the PRBS23 a stage
  logic [22:0] prbs;
  logic [22:0] prbs_next;
  logic [8:0]  levels_next;

  always_comb begin
    prbs_next = prbs;
    levels_next = '0;
    for (int stage = 0; stage < DITHER_STAGES; stage++) begin
      for (int shift = 0; shift < 3; shift++)
        prbs_next = {prbs_next[21:0], prbs_next[22] ^ prbs_next[17]};
      levels_next[3 * stage +: 3] = prbs_next[2:0];
    end
  end

  // The levels move the SAFF clock, so they change on the falling edge of ckr,
  // while the reference is low. The levels of the word taken on the same edge
  // are kept for its subtraction.
  logic [8:0] word_levels;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs <= '1;
      levels <= '0;
      word_levels <= '0;
    end else begin
      word_levels <= levels;
      if (enable && track) begin
        prbs <= prbs_next;
        levels <= levels_next;
      end else
        levels <= '0;
    end
  end

  // stage sizes, TDC steps in Q2.24
  logic [2:0][25:0] size;

  // subtraction: each level times its stage's size over the number of levels, Q4.8
  logic [2:0][28:0] level_delay;

  // size by correlation of the phase step, in TDC steps, with the centred level
  logic signed [32:0] step_steps;
  logic [2:0][25:0]   size_next;

  assign step_steps = phase_step * signed'({1'b0, period_est});

  for (genvar stage = 0; stage < DITHER_STAGES; stage++) begin : g_stage
    logic signed [3:0]  centred;
    logic signed [27:0] correlation;
    logic signed [27:0] size_sum;

    assign level_delay[stage] = size[stage] * word_levels[3 * stage +: 3];

    assign centred = signed'({word_levels[3 * stage +: 3], 1'b0}) - 4'sd7;
    assign correlation = 28'((37'(centred) * 37'(step_steps)) >>> DITHER_SIZE_SHIFT);
    assign size_sum = signed'({2'b0, size[stage]}) + correlation;
    assign size_next[stage] = (size_sum < signed'({2'b0, DITHER_SIZE_LOW})) ? DITHER_SIZE_LOW :
                              (size_sum > signed'({2'b0, DITHER_SIZE_HIGH})) ? DITHER_SIZE_HIGH :
                              size_sum[25:0];
  end

  assign dither_steps = 12'(((31'd1 << 18) + 31'(level_delay[0]) + 31'(level_delay[1]) +
                              31'(level_delay[2])) >> 19);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      size <= {DITHER_STAGES{SIZE_ONE}};
    else if (enable && track && word_valid)
      size <= size_next;
  end

endmodule
