module bank_encode (
  input  logic [4:0]  coarse_code,
  input  logic [5:0]  medium_code,
  input  logic [5:0]  fine_code,
  output logic [4:0]  coarse_sel,
  output logic [62:0] medium_sel,
  output logic [31:0] fine_sel
);

  // the banks count connected capacitors, so a faster code connects fewer
  assign coarse_sel = ~coarse_code;

  always_comb begin
    for (int i = 0; i < 63; i++)
      medium_sel[i] = 7'(i) < 7'd63 - 7'(medium_code);
    for (int i = 0; i < 32; i++)
      fine_sel[i] = 7'(i) < 7'd32 - 7'(fine_code);
  end

endmodule
