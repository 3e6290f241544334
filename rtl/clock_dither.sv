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

  // size by correlation of the phase step with the centred level
  logic [4:0]       words;
  logic [2:0][23:0] sum;
  logic [2:0][23:0] sum_next;
  logic [2:0][23:0] held;

  for (genvar stage = 0; stage < DITHER_STAGES; stage++) begin : g_stage
    logic signed [3:0]  centred;
    logic signed [19:0] term;

    assign level_delay[stage] = size[stage] * word_levels[3 * stage +: 3];

    assign centred = signed'({word_levels[3 * stage +: 3], 1'b0}) - 4'sd7;
    assign term = centred * phase_step;
    assign sum_next[stage] = sum[stage] + 24'(term);
  end

  assign dither_steps = 12'(((31'd1 << 18) + 31'(level_delay[0]) + 31'(level_delay[1]) +
                              31'(level_delay[2])) >> 19);

  // The correlations are summed over a block of 32 words, and each block's sums are scaled to
  // TDC steps by the period on one shared multiplier, two bits of the period a cycle. The sizes
  // move 9, 18 and 27 cycles after the block's last word. A block takes 32 cycles at least, so
  // the three products of a block end before the next block does.
  localparam logic [4:0] BLOCK_LAST = 5'd31;
  localparam logic [3:0] PERIOD_STEPS = 4'd8;

  logic               block_end;
  logic [1:0]         job;
  logic [1:0]         index;
  logic [3:0]         mul_count;
  logic signed [23:0] multiplicand;
  logic signed [25:0] mul_high;
  logic [15:0]        mul_low;
  logic signed [25:0] mul_sum;
  logic signed [28:0] correlation;
  logic signed [28:0] size_sum;
  logic [25:0]        size_next;

  assign block_end = enable && track && word_valid && words == BLOCK_LAST;
  assign index = job - 2'd1;
  assign multiplicand = signed'(held[index]);
  assign mul_sum = mul_high + (mul_low[0] ? 26'(multiplicand) : 26'sd0) +
                   (mul_low[1] ? 26'(multiplicand) <<< 1 : 26'sd0);
  assign correlation = 29'(signed'({mul_high, mul_low}) >>> DITHER_SIZE_SHIFT);
  assign size_sum = signed'({3'b0, size[index]}) + correlation;
  assign size_next = (size_sum < signed'({3'b0, DITHER_SIZE_LOW})) ? DITHER_SIZE_LOW :
                     (size_sum > signed'({3'b0, DITHER_SIZE_HIGH})) ? DITHER_SIZE_HIGH :
                     size_sum[25:0];

  // block sums
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words <= '0;
      sum <= '0;
      held <= '0;
    end else if (!(enable && track)) begin
      words <= '0;
      sum <= '0;
    end else if (word_valid) begin
      words <= words + 5'd1;
      if (block_end) begin
        sum <= '0;
        held <= sum_next;
      end else
        sum <= sum_next;
    end
  end

  // products and sizes, one stage a job
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      size <= {DITHER_STAGES{SIZE_ONE}};
      job <= '0;
      mul_count <= '0;
      mul_high <= '0;
      mul_low <= '0;
    end else if (block_end) begin
      job <= 2'd1;
      mul_count <= PERIOD_STEPS;
      mul_high <= '0;
      mul_low <= period_est;
    end else if (mul_count != '0) begin
      mul_high <= mul_sum >>> 2;
      mul_low <= {mul_sum[1:0], mul_low[15:2]};
      mul_count <= mul_count - 4'd1;
    end else if (job != '0) begin
      size[index] <= size_next;
      job <= (job == 2'd3) ? 2'd0 : job + 2'd1;
      mul_count <= (job == 2'd3) ? 4'd0 : PERIOD_STEPS;
      mul_high <= '0;
      mul_low <= period_est;
    end
  end

endmodule
