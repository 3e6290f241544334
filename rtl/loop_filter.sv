module loop_filter
  import ostrel_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      hold_mid,
  input  logic                      load_preset,
  input  logic                      search,
  input  logic [4:0]                search_coarse,
  input  logic [5:0]                search_medium,
  input  logic [5:0]                search_fine,
  input  logic signed [25:0]        search_integral,
  input  logic                      align,
  input  logic                      acquire,
  input  logic                      engage,
  input  logic                      track,
  input  logic                      wide_gear,
  input  logic [15:0]               alpha,
  input  logic [15:0]               rho,
  input  logic [15:0]               preset_codes,
  input  logic [7:0]                preset_fraction,
  input  logic signed [ERROR_W-1:0] error,
  input  logic [24:0]               inv_gain,
  input  logic [23:0]               ratio_up,
  input  logic [23:0]               ratio_down,
  output logic [4:0]                coarse_code,
  output logic [5:0]                medium_code,
  output logic [5:0]                fine_code,
  output logic signed [1:0]         dither,
  output logic signed [14:0]        code_offset,
  output logic                      saturated,
  output logic                      bank_limit,
  output logic                      spilled_up,
  output logic                      spilled_down,
  output logic signed [25:0]        integral_before,
  output logic signed [25:0]        integral_after
);

  localparam logic signed [25:0] FINE_TOP = 26'(FINE_MAX) <<< 16;
  localparam logic signed [25:0] FINE_CENTRE = 26'(FINE_MID) <<< 16;
  localparam logic signed [28:0] PROPORTIONAL_HIGH = 29'sh3F_FFFF;
  localparam logic signed [28:0] PROPORTIONAL_LOW = -29'sh40_0000;
  localparam logic signed [25:0] OFFSET_HIGH = 26'sh3F_FF00;
  localparam logic signed [25:0] OFFSET_LOW = -26'sh40_0000;

  // Loop gains in fine codes per UI (proportional 2^-16, integral 2^-24).
  // They share one multiplier and are refreshed on alternate cycles, so the
  // proportional gain stays at alpha and the wide gears double its term.
  logic        gain_select;
  logic [17:0] gain_factor;
  logic [42:0] gain_product;
  logic [23:0] gain_p;
  logic [27:0] gain_i;

  assign gain_factor = gain_select ? (wide_gear ? {rho, 2'b0} : {2'b0, rho})
                                   : {2'b0, alpha};
  assign gain_product = gain_factor * inv_gain;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_select <= 1'b0;
      gain_p <= '0;
      gain_i <= '0;
    end else begin
      gain_select <= ~gain_select;
      if (gain_select)
        gain_i <= (gain_product[42:36] != 0) ? '1 : gain_product[35:8];
      else
        gain_p <= (gain_product[42:36] != 0) ? '1 : gain_product[35:12];
    end
  end

  // proportional and integral terms, fine codes in Q.16
  logic signed [44:0] proportional_product;
  logic signed [48:0] integral_product;
  logic signed [28:0] proportional_wide;
  logic signed [29:0] proportional_twice;
  logic signed [23:0] proportional;
  logic signed [23:0] proportional_applied;
  logic               doubled;
  logic signed [24:0] integral_step;

  assign proportional_product = error * signed'({1'b0, gain_p});
  assign integral_product = error * signed'({1'b0, gain_i});
  assign proportional_wide = 29'(proportional_product >>> 16);
  assign integral_step = 25'(integral_product >>> 24);
  assign proportional = (proportional_wide > PROPORTIONAL_HIGH) ? 24'(PROPORTIONAL_HIGH) :
                        (proportional_wide < PROPORTIONAL_LOW) ? 24'(PROPORTIONAL_LOW) :
                        24'(proportional_wide);

  // type I pull-in and the override gear take twice alpha
  assign doubled = acquire || wide_gear;
  assign proportional_twice = 30'(proportional_wide) <<< 1;
  assign proportional_applied = !doubled ? proportional :
                                (proportional_twice > 30'(PROPORTIONAL_HIGH)) ? 24'(PROPORTIONAL_HIGH) :
                                (proportional_twice < 30'(PROPORTIONAL_LOW)) ? 24'(PROPORTIONAL_LOW) :
                                24'(proportional_twice);

  // integral with spill into the medium bank
  logic signed [25:0] integral;
  logic signed [25:0] integral_sum;
  logic signed [25:0] integral_relative;
  logic signed [25:0] ratio_up_fine;
  logic signed [25:0] ratio_down_fine;
  logic signed [25:0] threshold_up;
  logic signed [25:0] threshold_down;
  logic signed [25:0] integral_spilled;
  logic signed [25:0] integral_next;
  logic               spill_up;
  logic               spill_down;
  logic               integral_clamped;

  // each direction by the ratio of the node whose unit it switches
  assign integral_sum = integral + 26'(integral_step);
  assign integral_relative = integral_sum - FINE_CENTRE;
  assign ratio_up_fine = signed'({2'b0, ratio_up});
  assign ratio_down_fine = signed'({2'b0, ratio_down});
  assign threshold_up = (ratio_up_fine >>> 1) + signed'({2'b0, SPILL_MARGIN});
  assign threshold_down = (ratio_down_fine >>> 1) + signed'({2'b0, SPILL_MARGIN});
  assign spill_up = integral_relative > threshold_up && medium_code < 6'(MEDIUM_MAX);
  assign spill_down = integral_relative < -threshold_down && medium_code != 0;
  assign integral_spilled = spill_up ? integral_sum - ratio_up_fine :
                            spill_down ? integral_sum + ratio_down_fine : integral_sum;
  assign integral_clamped = integral_spilled < 0 || integral_spilled > FINE_TOP;
  assign integral_next = (integral_spilled < 0) ? '0 :
                         (integral_spilled > FINE_TOP) ? FINE_TOP : integral_spilled;

  // The integral is held while the phase is pulled in. On the last cycle of
  // acquisition it takes the normal proportional term, so that the frequency
  // does not step when the proportional gain halves.
  logic signed [25:0] integral_engaged;
  logic signed [25:0] integral_code;

  assign integral_engaged = (integral + 26'(proportional) < 0) ? '0 :
                            (integral + 26'(proportional) > FINE_TOP) ? FINE_TOP :
                            integral + 26'(proportional);
  assign integral_code = track ? integral_next : integral;

  // spills and the integral for the ratio measurement
  assign spilled_up = track && spill_up;
  assign spilled_down = track && spill_down;
  assign integral_before = integral_sum;
  assign integral_after = track ? integral_next : engage ? integral_engaged : integral;

  // fine code with its fraction carried by a first-order sigma-delta
  logic [15:0]        residual;
  logic signed [26:0] fine_sum;
  logic signed [10:0] fine_rounded;
  logic [5:0]         fine_base;
  logic               fine_clamped;

  assign fine_sum = 27'(integral_code) + 27'(proportional_applied) + 27'(residual);
  assign fine_rounded = 11'(fine_sum >>> 16);
  assign fine_clamped = fine_rounded < 0 || fine_rounded > 11'(FINE_MAX);
  assign fine_base = (fine_rounded < 0) ? '0 :
                     (fine_rounded > 11'(FINE_MAX)) ? 6'(FINE_MAX) : 6'(fine_rounded);

  // dither: first difference of a PRBS15, dropped at the ends of the bank
  logic [14:0]       prbs;
  logic              prbs_next;
  logic              prbs_last;
  logic signed [1:0] dither_raw;
  logic signed [1:0] dither_next;

  assign prbs_next = prbs[14] ^ prbs[13];
  assign dither_raw = signed'({1'b0, prbs_next}) - signed'({1'b0, prbs_last});
  assign dither_next = ((dither_raw < 0 && fine_base == 0) ||
                        (dither_raw > 0 && fine_base == 6'(FINE_MAX))) ? 2'sd0 : dither_raw;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_code <= COARSE_MID;
      medium_code <= MEDIUM_MID;
      fine_code <= FINE_MID;
      integral <= FINE_CENTRE;
      residual <= '0;
      dither <= '0;
      saturated <= 1'b0;
      prbs <= 15'h7FFF;
      prbs_last <= 1'b1;
      bank_limit <= 1'b0;
    end else if (load_preset) begin
      coarse_code <= preset_codes[15:11];
      medium_code <= preset_codes[10:5];
      fine_code <= {1'b0, preset_codes[4:0]};
      integral <= signed'({5'b0, preset_codes[4:0], preset_fraction, 8'b0});
      residual <= '0;
      dither <= '0;
      saturated <= 1'b0;
      bank_limit <= 1'b0;
    end else if (hold_mid) begin
      coarse_code <= COARSE_MID;
      medium_code <= MEDIUM_MID;
      fine_code <= FINE_MID;
      integral <= FINE_CENTRE;
      residual <= '0;
      dither <= '0;
      saturated <= 1'b0;
      bank_limit <= 1'b0;
    end else if (search) begin
      coarse_code <= search_coarse;
      medium_code <= search_medium;
      fine_code <= search_fine;
      integral <= search_integral;
      residual <= '0;
      dither <= '0;
      saturated <= 1'b0;
      bank_limit <= 1'b0;
    end else if (align) begin
      dither <= '0;
    end else if (acquire) begin
      if (engage)
        integral <= integral_engaged;
      fine_code <= fine_base;
      residual <= fine_clamped ? '0 : fine_sum[15:0];
      dither <= '0;
      saturated <= fine_clamped;
      bank_limit <= 1'b0;
    end else if (track) begin
      if (spill_up)
        medium_code <= medium_code + 6'd1;
      else if (spill_down)
        medium_code <= medium_code - 6'd1;
      integral <= integral_next;
      residual <= fine_clamped ? '0 : fine_sum[15:0];
      fine_code <= 6'(signed'({1'b0, fine_base}) + 7'(dither_next));
      dither <= dither_next;
      saturated <= integral_clamped | fine_clamped;
      bank_limit <= integral_clamped;
      prbs <= {prbs[13:0], prbs_next};
      prbs_last <= prbs_next;
    end
  end

  // applied code less the integral, Q6.8, for the gain LMS
  logic signed [25:0] offset_full;

  assign offset_full = (26'(fine_code) <<< 16) - integral;
  assign code_offset = (offset_full > OFFSET_HIGH) ? 15'sh3FFF :
                       (offset_full < OFFSET_LOW) ? -15'sh4000 : 15'(offset_full >>> 8);

endmodule
