module reciprocal #(
  parameter int IN_W = 16,
  parameter int OUT_W = 24,
  parameter int SHIFT = 32,
  parameter logic [IN_W-1:0] MIN = 1,
  parameter int BITS = 4
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [IN_W-1:0]  value,
  output logic [OUT_W-1:0] result
);

  // 2^SHIFT / value by long division, BITS quotient bits a cycle. The operand is held for the
  // STEPS cycles of a division and the result moves at its end, exact to the floor.
  localparam int STEPS = (OUT_W + BITS - 1) / BITS;
  localparam int Q_W = STEPS * BITS;
  localparam logic [3:0] LAST = 4'(STEPS - 1);

  // the dividend's one, as the remainder before the first quotient bit; below MIN, so the
  // quotient fits in Q_W bits
  localparam logic [IN_W-1:0] START = IN_W'(1) << (SHIFT - Q_W);

  logic [IN_W-1:0] operand;
  logic [IN_W-1:0] divisor;
  logic [IN_W-1:0] remainder;
  logic [Q_W-1:0]  quotient;
  logic [3:0]      count;
  logic [IN_W-1:0] remainder_next;
  logic [Q_W-1:0]  quotient_next;
  logic [IN_W:0]   doubled;

  assign operand = (value < MIN) ? MIN : value;

  always_comb begin
    remainder_next = remainder;
    quotient_next = quotient;
    doubled = '0;
    for (int b = 0; b < BITS; b++) begin
      doubled = {remainder_next, 1'b0};
      if (doubled >= {1'b0, divisor}) begin
        remainder_next = IN_W'(doubled - {1'b0, divisor});
        quotient_next = {quotient_next[Q_W-2:0], 1'b1};
      end else begin
        remainder_next = doubled[IN_W-1:0];
        quotient_next = {quotient_next[Q_W-2:0], 1'b0};
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= '0;
      divisor <= MIN;
      remainder <= START;
      quotient <= '0;
      count <= '0;
    end else if (count == LAST) begin
      result <= OUT_W'(quotient_next);
      divisor <= operand;
      remainder <= START;
      quotient <= quotient_next;
      count <= '0;
    end else begin
      remainder <= remainder_next;
      quotient <= quotient_next;
      count <= count + 4'd1;
    end
  end

endmodule
