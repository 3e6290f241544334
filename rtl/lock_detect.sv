module lock_detect
  import ostrel_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      track,
  input  logic                      search_start,
  input  logic                      retune,
  input  logic signed [ERROR_W-1:0] error,
  input  logic [23:0]               inv_period,
  input  logic                      slip,
  input  logic                      bank_limit,
  output logic                      locked,
  output logic [15:0]               loss_count,
  output logic [15:0]               search_count
);

  localparam logic [16:0] LOCK_Q8 = 17'(LOCK_STEPS) << 8;

  logic [40:0]        band_product;
  logic [23:0]        lock_band;
  logic [ERROR_W-1:0] magnitude;
  logic               in_band;
  logic               wide;
  logic [6:0]         band_count;
  logic [2:0]         wide_count;
  logic               loss;

  // four TDC steps in UI, Q.16
  assign band_product = LOCK_Q8 * inv_period;
  assign lock_band = band_product[16 +: 24];

  assign magnitude = (error < 0) ? ERROR_W'(-error) : ERROR_W'(error);
  assign in_band = 24'(magnitude) <= lock_band;
  assign wide = magnitude > QUARTER_UI;
  // A new control word moves the prediction and shows as a slip on that
  // edge, so the search it starts is not counted as a loss.
  assign loss = locked && !retune &&
                (slip || bank_limit || (wide && wide_count == LOSS_CYCLES - 3'd1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      band_count <= '0;
      wide_count <= '0;
      loss_count <= '0;
      search_count <= '0;
    end else begin
      if (!track) begin
        locked <= 1'b0;
        band_count <= '0;
        wide_count <= '0;
      end else begin
        wide_count <= !wide ? 3'd0 : (wide_count == LOSS_CYCLES) ? wide_count : wide_count + 3'd1;
        if (loss) begin
          locked <= 1'b0;
          band_count <= '0;
        end else if (!in_band || slip) begin
          band_count <= '0;
        end else if (!locked) begin
          if (band_count == LOCK_CYCLES - 7'd1)
            locked <= 1'b1;
          band_count <= band_count + 7'd1;
        end
      end

      if (loss && loss_count != 16'hFFFF)
        loss_count <= loss_count + 16'd1;
      if (search_start && search_count != 16'hFFFF)
        search_count <= search_count + 16'd1;
    end
  end

endmodule
