module reciprocal #(
  parameter int IN_W = 16,
  parameter int OUT_W = 24,
  parameter int SHIFT = 32,
  parameter logic [IN_W-1:0] MIN = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [IN_W-1:0]  value,
  output logic [OUT_W-1:0] result
);

  localparam int ERR_FRAC = 18;
  localparam int A_W = (IN_W > ERR_FRAC ? IN_W : ERR_FRAC) + 2;
  localparam int PROD_W = A_W + OUT_W + 1;

  // One multiplier serves both halves of a Newton step, so the result
  // moves every second cycle: operand * result first, then the correction.
  logic                       correct_phase;
  logic signed [ERR_FRAC:0]   residual;
  logic [IN_W-1:0]            operand;
  logic signed [A_W-1:0]      factor;
  logic signed [PROD_W-1:0]   product;
  logic                       in_range;
  logic signed [PROD_W-1:0]   residual_full;
  logic [OUT_W-1:0]           seed;

  assign operand = (value < MIN) ? MIN : value;
  assign factor = correct_phase ? A_W'(residual) : signed'(A_W'(operand));
  assign product = factor * signed'({1'b0, result});

  // Newton steps need operand * result within 0.5 to 1.5, otherwise reseed
  assign in_range = product >= (PROD_W'(1) <<< (SHIFT - 1)) && product < (PROD_W'(3) <<< (SHIFT - 1));
  assign residual_full = (PROD_W'(1) <<< SHIFT) - product;

  // seed from the leading one and the two bits below it, within 12 %
  function automatic logic [7:0] seed_mantissa(input logic [1:0] bits);
    case (bits)
      2'd0: return 8'd228;
      2'd1: return 8'd186;
      2'd2: return 8'd158;
      default: return 8'd137;
    endcase
  endfunction

  // leading one at bit 2 or above
  logic [3:0] lead;
  logic       lead_found;
  logic [1:0] below_lead;

  always_comb begin
    lead = '0;
    lead_found = 1'b0;
    for (int b = 2; b < IN_W; b++)
      if (operand[b]) begin
        lead = 4'(b);
        lead_found = 1'b1;
      end
  end

  assign below_lead = 2'(operand >> (lead - 4'd2));
  assign seed = lead_found ? OUT_W'(seed_mantissa(below_lead)) << (SHIFT - 8 - int'(lead)) : '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      result <= '0;
      residual <= '0;
      correct_phase <= 1'b0;
    end else if (correct_phase) begin
      result <= OUT_W'(signed'({1'b0, result}) + (product >>> ERR_FRAC));
      correct_phase <= 1'b0;
    end else if (in_range) begin
      residual <= (ERR_FRAC + 1)'(residual_full >>> (SHIFT - ERR_FRAC));
      correct_phase <= 1'b1;
    end else begin
      result <= seed;
    end
  end

endmodule
