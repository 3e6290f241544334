module ostrel_ctrl (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [31:0] tdc_q,
  input  logic [4:0]  count,
  input  logic        wr_en,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic [4:0]  coarse_sel,
  output logic [62:0] medium_sel,
  output logic [31:0] fine_sel,
  output logic        dco_en,
  output logic        bypass,
  output logic        ref_en,
  output logic [8:0]  saff_dither
);

  // settings
  logic        enable;
  logic        preset_start;
  logic        standby;
  logic        gear_override;
  logic        saff_dither_en;
  logic [1:0]  preset_wait;
  logic [4:0]  fcw;
  logic [15:0] alpha;
  logic [15:0] rho;
  logic [15:0] preset_codes;
  logic [7:0]  preset_fraction;
  logic [15:0] period_seed;
  logic [15:0] gain_seed;
  logic [15:0] ratio_seed;
  logic [15:0] duty_seed;

  // status
  logic [3:0]  state;
  logic        locked;
  logic        cal_failed;
  logic        saturated;
  logic        slip;
  logic [16:0] codes;
  logic [15:0] period_est;
  logic [15:0] gain_est;
  logic [15:0] ratio_est;
  logic [15:0] loss_count;
  logic [15:0] search_count;
  logic [15:0] phase_error;

  regs u_regs (
    .ckr(ckr), .rst_n(rst_n),
    .wr_en(wr_en), .addr(addr), .wdata(wdata), .rdata(rdata),
    .enable(enable), .preset_start(preset_start), .standby(standby), .gear_override(gear_override),
    .saff_dither_en(saff_dither_en), .preset_wait(preset_wait), .fcw(fcw), .alpha(alpha), .rho(rho),
    .preset_codes(preset_codes), .preset_fraction(preset_fraction),
    .period_seed(period_seed), .gain_seed(gain_seed), .ratio_seed(ratio_seed), .duty_seed(duty_seed),
    .state(state), .locked(locked), .cal_failed(cal_failed), .saturated(saturated), .slip(slip),
    .codes(codes), .period_est(period_est), .gain_est(gain_est), .ratio_est(ratio_est),
    .loss_count(loss_count), .search_count(search_count), .phase_error(phase_error)
  );

  ostrel_core u_core (
    .ckr(ckr), .rst_n(rst_n), .tdc_q(tdc_q), .count(count),
    .enable(enable), .preset_start(preset_start), .preset_wait(preset_wait),
    .gear_override(gear_override), .saff_dither_en(saff_dither_en), .fcw(fcw),
    .preset_codes(preset_codes), .preset_fraction(preset_fraction),
    .gain_seed(gain_seed), .period_seed(period_seed), .ratio_seed(ratio_seed), .duty_seed(duty_seed),
    .alpha(alpha), .rho(rho),
    .coarse_sel(coarse_sel), .medium_sel(medium_sel), .fine_sel(fine_sel),
    .dco_en(dco_en), .bypass(bypass), .ref_en(ref_en), .saff_dither(saff_dither),
    .phase_error(phase_error), .state(state),
    .period_est(period_est), .gain_est(gain_est), .ratio_est(ratio_est),
    .slip(slip), .saturated(saturated), .locked(locked), .cal_failed(cal_failed),
    .loss_count(loss_count), .search_count(search_count), .codes(codes)
  );

endmodule
