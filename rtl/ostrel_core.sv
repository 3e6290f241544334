module ostrel_core
  import ostrel_pkg::*;
(
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [31:0] tdc_q,
  input  logic [4:0]  count,
  input  logic        enable,
  input  logic        preset_start,
  input  logic [1:0]  preset_wait,
  input  logic        gear_override,
  input  logic        saff_dither_en,
  input  logic [4:0]  fcw,
  input  logic [15:0] preset_codes,
  input  logic [7:0]  preset_fraction,
  input  logic [15:0] gain_seed,
  input  logic [15:0] period_seed,
  input  logic [15:0] ratio_seed,
  input  logic [15:0] duty_seed,
  input  logic [15:0] alpha,
  input  logic [15:0] rho,
  output logic [4:0]  coarse_sel,
  output logic [62:0] medium_sel,
  output logic [31:0] fine_sel,
  output logic        dco_en,
  output logic        bypass,
  output logic        ref_en,
  output logic [8:0]  saff_dither,
  output logic [15:0] phase_error,
  output logic [3:0]  state,
  output logic [15:0] period_est,
  output logic [15:0] gain_est,
  output logic [15:0] ratio_est,
  output logic        slip,
  output logic        saturated,
  output logic        locked,
  output logic        cal_failed,
  output logic [15:0] loss_count,
  output logic [15:0] search_count,
  output logic [16:0] codes
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // The SAFFs and the count hold register change just after the rising edge
  // of ckr, so both are taken on the falling edge, half a cycle later.
  logic [31:0] tdc_word;
  logic [4:0]  count_word;

  always_ff @(negedge ckr or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      tdc_word <= '0;
      count_word <= '0;
    end else begin
      tdc_word <= tdc_q;
      count_word <= count;
    end
  end

  // sequencer
  logic load_seeds;
  logic hold_mid;
  logic load_preset;
  logic load_duty;
  logic align;
  logic acquire;
  logic engage;
  logic track;
  logic locked_loop;
  logic settled;
  logic search_start;
  logic fcw_changed;
  logic use_corrected;
  logic bank_limit;

  // band search
  logic               search_active;
  logic               search_medium;
  logic               search_binary;
  logic               search_done;
  logic               search_failed;
  logic [4:0]         search_coarse;
  logic [5:0]         search_medium_code;
  logic [5:0]         search_fine;
  logic signed [25:0] search_integral;
  logic               load_gain;
  logic [15:0]        search_gain;
  logic               load_ratio;
  logic               ratio_load;
  logic [1:0]         ratio_node;
  logic [23:0]        ratio_value;

  sequencer u_sequencer (
    .clk(ckr), .rst_n(rst_sync_n),
    .enable(enable), .preset_start(preset_start), .preset_wait(preset_wait), .fcw(fcw), .settled(settled),
    .search_medium(search_medium), .search_done(search_done), .search_failed(search_failed),
    .bank_limit(bank_limit), .saturated(saturated),
    .state(state), .load_seeds(load_seeds), .hold_mid(hold_mid),
    .load_preset(load_preset), .load_duty(load_duty), .search_start(search_start),
    .fcw_changed(fcw_changed), .align(align), .acquire(acquire), .engage(engage), .track(track),
    .cal_failed(cal_failed), .use_corrected(use_corrected), .dco_en(dco_en), .bypass(bypass), .ref_en(ref_en)
  );

  // the phase detector and the normaliser run alike in acquisition and tracking
  assign locked_loop = acquire || track;

  // edges in the TDC word
  logic [2:0][4:0] position;
  logic [2:0]      valid;
  logic [2:0]      rising;

  tdc_decode u_tdc_decode (
    .word(tdc_word), .position(position), .valid(valid), .rising(rising)
  );

  // phase error
  logic [23:0]               inv_period;
  logic [15:0]               high_steps;
  logic signed [ERROR_W-1:0] error;
  logic signed [15:0]        phase_step;
  logic                      phase_valid;
  logic                      slip_now;
  logic [20:0]               count_phase;
  logic [20:0]               corrected_phase;
  logic                      near_edge;
  logic [11:0]               dither_steps;

  phase_detect u_phase_detect (
    .clk(ckr), .rst_n(rst_sync_n),
    .align(align), .acquire(acquire), .track(locked_loop), .fcw(fcw),
    .position(position), .valid(valid), .rising(rising), .count(count_word),
    .inv_period(inv_period), .high_steps(high_steps), .dither_steps(dither_steps),
    .use_corrected(use_corrected), .corrected_phase(corrected_phase),
    .error(error), .phase_step(phase_step), .phase_valid(phase_valid), .slip(slip_now),
    .settled(settled), .count_phase(count_phase), .near_edge(near_edge)
  );

  // normaliser
  logic [24:0]        inv_gain;
  logic signed [1:0]  dither;
  logic signed [14:0] code_offset;

  band_search u_band_search (
    .clk(ckr), .rst_n(rst_sync_n),
    .start(search_start), .fcw(fcw), .phase(count_phase), .near_edge(near_edge),
    .inv_gain(inv_gain), .corrected_phase(corrected_phase),
    .active(search_active), .medium_phase(search_medium), .binary(search_binary), .done(search_done),
    .failed(search_failed),
    .coarse_code(search_coarse), .medium_code(search_medium_code), .fine_code(search_fine),
    .integral(search_integral),
    .load_gain(load_gain), .gain(search_gain), .load_ratio(load_ratio), .ratio_load(ratio_load),
    .ratio_node(ratio_node), .ratio_value(ratio_value)
  );

  normalise u_normalise (
    .clk(ckr), .rst_n(rst_sync_n),
    .load_seeds(load_seeds), .load_duty(load_duty), .track(locked_loop), .tracking(track),
    .restart(search_start), .learn(search_active),
    .follow(search_binary), .load_gain(load_gain), .gain_value(search_gain),
    .period_seed(period_seed), .gain_seed(gain_seed), .duty_seed(duty_seed),
    .position(position), .valid(valid), .rising(rising),
    .phase_step(phase_step), .phase_valid(phase_valid),
    .dither(dither), .code_offset(code_offset),
    .period_est(period_est), .high_steps(high_steps), .inv_period(inv_period),
    .gain_est(gain_est), .inv_gain(inv_gain)
  );

  clock_dither u_clock_dither (
    .clk(ckr), .rst_n(rst_sync_n),
    .enable(saff_dither_en), .track(track), .word_valid(valid[0]),
    .phase_step(phase_step), .period_est(period_est),
    .levels(saff_dither), .dither_steps(dither_steps)
  );

  // medium-to-fine ratio of each node
  logic [23:0]        ratio_up;
  logic [23:0]        ratio_down;
  logic               spilled_up;
  logic               spilled_down;
  logic signed [25:0] integral_before;
  logic signed [25:0] integral_after;

  // loop filter
  logic [4:0] coarse_code;
  logic [5:0] medium_code;
  logic [5:0] fine_code;

  loop_filter u_loop_filter (
    .clk(ckr), .rst_n(rst_sync_n),
    .hold_mid(hold_mid), .load_preset(load_preset),
    .search(search_active), .search_coarse(search_coarse), .search_medium(search_medium_code),
    .search_fine(search_fine), .search_integral(search_integral),
    .align(align), .acquire(acquire),
    .engage(engage), .track(track), .wide_gear(gear_override), .alpha(alpha), .rho(rho),
    .preset_codes(preset_codes), .preset_fraction(preset_fraction),
    .error(error), .inv_gain(inv_gain), .ratio_up(ratio_up), .ratio_down(ratio_down),
    .coarse_code(coarse_code), .medium_code(medium_code), .fine_code(fine_code),
    .dither(dither), .code_offset(code_offset), .saturated(saturated), .bank_limit(bank_limit),
    .spilled_up(spilled_up), .spilled_down(spilled_down),
    .integral_before(integral_before), .integral_after(integral_after)
  );

  spill_ratio u_spill_ratio (
    .clk(ckr), .rst_n(rst_sync_n),
    .load_seeds(load_seeds), .ratio_seed(ratio_seed),
    .learn(search_active), .load_ratio(load_ratio), .ratio_load(ratio_load), .ratio_node(ratio_node),
    .ratio_value(ratio_value),
    .running(locked_loop), .medium_code(medium_code),
    .spill_up(spilled_up), .spill_down(spilled_down),
    .integral_before(integral_before), .integral_after(integral_after),
    .ratio_up(ratio_up), .ratio_down(ratio_down), .ratio_est(ratio_est)
  );

  assign codes = {coarse_code, medium_code, fine_code};

  bank_encode u_bank_encode (
    .coarse_code(coarse_code), .medium_code(medium_code), .fine_code(fine_code),
    .coarse_sel(coarse_sel), .medium_sel(medium_sel), .fine_sel(fine_sel)
  );

  lock_detect u_lock_detect (
    .clk(ckr), .rst_n(rst_sync_n),
    .track(track), .search_start(search_start), .retune(fcw_changed),
    .error(error), .inv_period(inv_period), .slip(slip_now), .bank_limit(bank_limit),
    .locked(locked), .loss_count(loss_count), .search_count(search_count)
  );

  // debug outputs, aligned with the codes
  always_ff @(posedge ckr or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase_error <= '0;
      slip <= 1'b0;
    end else begin
      phase_error <= 16'(error >>> 4);
      slip <= slip_now;
    end
  end

endmodule
