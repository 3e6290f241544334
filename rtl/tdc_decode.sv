module tdc_decode
  import ostrel_pkg::*;
(
  input  logic [TAPS-1:0] word,
  output logic [2:0][4:0] position,
  output logic [2:0]      valid,
  output logic [2:0]      rising
);

  logic [TAPS-1:0] level;
  logic [TAPS-1:0] earlier;
  logic [TAPS-1:0] later;
  logic [TAPS-1:0] clean;

  // odd taps are inverted
  assign level = word ^ {(TAPS / 2){2'b10}};

  // bubble correction by a majority of three, ends repeated
  assign earlier = {level[TAPS-2:0], level[0]};
  assign later = {level[TAPS-1], level[TAPS-1:1]};
  assign clean = (earlier & level) | (level & later) | (earlier & later);

  // first three transitions
  always_comb begin : find_edges
    int found;
    found = 0;
    position = '0;
    valid = '0;
    rising = '0;
    for (int k = 1; k < TAPS; k++) begin
      if (clean[k] != clean[k-1] && found < 3) begin
        position[found] = 5'(k);
        valid[found] = 1'b1;
        rising[found] = clean[k-1];
        found = found + 1;
      end
    end
  end

endmodule
