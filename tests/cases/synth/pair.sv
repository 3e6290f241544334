module pair (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] d,
  output logic [11:0] q
);

  logic [7:0] middle;

  held #(.W(8)) u_low (.clk(clk), .rst_n(rst_n), .d(d[7:0]), .q(middle));
  held #(.W(4)) u_high (.clk(clk), .rst_n(rst_n), .d(d[11:8]), .q(q[11:8]));

  assign q[7:0] = middle ^ d[7:0];

endmodule
