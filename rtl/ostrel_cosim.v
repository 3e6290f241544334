`timescale 1ps/1ps

// The d_cosim shim of ngspice handles ports of up to 32 bits, and Verilator
// lists ports of one size class in the order declared. Both vectors are
// therefore split into 32-bit words, most significant first, so that an
// instance bracket still runs from din[159] down to din[0] and from
// dout[191] down to dout[0].
//
// The core is instantiated without the register block and its settings are
// driven from the input vector, because each bus write would cost the deck one
// reference cycle, about 1,600 transistor time steps.
module ostrel_cosim (
  input  wire [31:0] din_4,
  input  wire [31:0] din_3,
  input  wire [31:0] din_2,
  input  wire [31:0] din_1,
  input  wire [31:0] din_0,
  output wire [31:0] dout_5,
  output wire [31:0] dout_4,
  output wire [31:0] dout_3,
  output wire [31:0] dout_2,
  output wire [31:0] dout_1,
  output wire [31:0] dout_0
);

  wire [159:0] din;
  wire [191:0] dout;

  assign din = {din_4, din_3, din_2, din_1, din_0};
  assign {dout_5, dout_4, dout_3, dout_2, dout_1, dout_0} = dout;

  wire [4:0]  coarse_sel;
  wire [62:0] medium_sel;
  wire [31:0] fine_sel;
  wire        dco_en;
  wire        bypass;
  wire        ref_en;
  wire [8:0]  saff_dither;
  wire [15:0] phase_error;
  wire [3:0]  state;
  wire [15:0] period_est;
  wire [15:0] gain_est;
  wire [15:0] ratio_est;
  wire        slip;
  wire        saturated;
  wire        locked;
  wire        cal_failed;

  ostrel_core u_core (
    .ckr(din[0]),
    .rst_n(din[1]),
    .tdc_q(din[33:2]),
    .count(din[38:34]),
    .fcw(din[43:39]),
    .preset_codes(din[59:44]),
    .gain_seed(din[75:60]),
    .period_seed(din[91:76]),
    .ratio_seed(din[107:92]),
    .enable(din[108]),
    .preset_start(din[109]),
    .preset_wait(din[129:128]),
    .preset_fraction(din[117:110]),
    .gear_override(1'b0),
    .saff_dither_en(din[118]),
    // the nine free bits carry the duty seed to 2^-9
    .duty_seed({din[127:119], 7'b0}),
    .alpha(ostrel_pkg::ALPHA_DEFAULT),
    .rho(ostrel_pkg::RHO_DEFAULT),
    .coarse_sel(coarse_sel),
    .medium_sel(medium_sel),
    .fine_sel(fine_sel),
    .dco_en(dco_en),
    .bypass(bypass),
    .ref_en(ref_en),
    .saff_dither(saff_dither),
    .phase_error(phase_error),
    .state(state),
    .period_est(period_est),
    .gain_est(gain_est),
    .ratio_est(ratio_est),
    .slip(slip),
    .saturated(saturated),
    .locked(locked),
    .cal_failed(cal_failed),
    .loss_count(),
    .search_count(),
    .codes()
  );

  assign dout = {24'b0, saff_dither, cal_failed, locked, gain_est, period_est, saturated, slip, state,
                 phase_error, ref_en, bypass, dco_en, fine_sel, medium_sel, coarse_sel};

endmodule
