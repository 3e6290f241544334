module regs
  import ostrel_pkg::*;
(
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        wr_en,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  output logic        enable,
  output logic        preset_start,
  output logic        standby,
  output logic        gear_override,
  output logic        saff_dither_en,
  output logic [1:0]  preset_wait,
  output logic [4:0]  fcw,
  output logic [15:0] alpha,
  output logic [15:0] rho,
  output logic [15:0] preset_codes,
  output logic [7:0]  preset_fraction,
  output logic [15:0] period_seed,
  output logic [15:0] gain_seed,
  output logic [15:0] ratio_seed,
  output logic [15:0] duty_seed,
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        cal_failed,
  input  logic        saturated,
  input  logic        slip,
  input  logic [16:0] codes,
  input  logic [15:0] period_est,
  input  logic [15:0] gain_est,
  input  logic [15:0] ratio_est,
  input  logic [15:0] loss_count,
  input  logic [15:0] search_count,
  input  logic [15:0] phase_error
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] FCW = 4'h1;
  localparam logic [3:0] ALPHA = 4'h2;
  localparam logic [3:0] RHO = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] CODES = 4'h5;
  localparam logic [3:0] FINE = 4'h6;
  localparam logic [3:0] PERIOD = 4'h7;
  localparam logic [3:0] GAIN = 4'h8;
  localparam logic [3:0] RATIO = 4'h9;
  localparam logic [3:0] LOSSES = 4'ha;
  localparam logic [3:0] SEARCHES = 4'hb;
  localparam logic [3:0] PRESET = 4'hc;
  localparam logic [3:0] FRACTION = 4'hd;
  localparam logic [3:0] DUTY = 4'he;
  localparam logic [3:0] PHASE = 4'hf;

  // seeds out of reset: word 18 on figures midway between the slow and fast corners
  localparam logic [4:0]  FCW_RESET = 5'd18;
  localparam logic [15:0] PERIOD_RESET = 16'd6979;
  localparam logic [15:0] GAIN_RESET = 16'd3831;
  localparam logic [15:0] RATIO_RESET = 16'd3717;
  localparam logic [15:0] DUTY_RESET = 16'h8000;
  localparam logic [15:0] PRESET_RESET = {COARSE_MID, MEDIUM_MID, FINE_MID[4:0]};

  // The registers keep their reset values until the first write, so they need no reset
  // synchroniser of their own. The bus must stay idle until the core's synchroniser has
  // released, two ckr edges after rst_n.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      enable <= 1'b0;
      preset_start <= 1'b0;
      standby <= 1'b0;
      gear_override <= 1'b0;
      saff_dither_en <= 1'b0;
      preset_wait <= PRESET_WAIT_DEFAULT;
      fcw <= FCW_RESET;
      alpha <= ALPHA_DEFAULT;
      rho <= RHO_DEFAULT;
      period_seed <= PERIOD_RESET;
      gain_seed <= GAIN_RESET;
      ratio_seed <= RATIO_RESET;
      duty_seed <= DUTY_RESET;
      preset_codes <= PRESET_RESET;
      preset_fraction <= '0;
    end else if (wr_en) begin
      case (addr)
        CTRL: {preset_wait, preset_start, gear_override, saff_dither_en, standby, enable} <= wdata[6:0];
        FCW: fcw <= wdata[4:0];
        ALPHA: alpha <= wdata;
        RHO: rho <= wdata;
        PERIOD: period_seed <= wdata;
        GAIN: gain_seed <= wdata;
        RATIO: ratio_seed <= wdata;
        PRESET: preset_codes <= wdata;
        FRACTION: preset_fraction <= wdata[7:0];
        DUTY: duty_seed <= wdata;
        default: ;
      endcase
    end
  end

  // read data, one cycle after the address
  logic [15:0] read_word;
  logic [10:0] bands;
  logic [5:0]  fine;

  assign {bands, fine} = codes;

  always_comb begin
    case (addr)
      CTRL: read_word = {9'b0, preset_wait, preset_start, gear_override, saff_dither_en, standby, enable};
      FCW: read_word = {11'b0, fcw};
      ALPHA: read_word = alpha;
      RHO: read_word = rho;
      STATUS: read_word = {8'b0, slip, saturated, cal_failed, locked, state};
      CODES: read_word = {5'b0, bands};
      FINE: read_word = {10'b0, fine};
      PERIOD: read_word = period_est;
      GAIN: read_word = gain_est;
      RATIO: read_word = ratio_est;
      LOSSES: read_word = loss_count;
      SEARCHES: read_word = search_count;
      PRESET: read_word = preset_codes;
      FRACTION: read_word = {8'b0, preset_fraction};
      DUTY: read_word = duty_seed;
      PHASE: read_word = phase_error;
      default: read_word = '0;
    endcase
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      rdata <= '0;
    else
      rdata <= read_word;
  end

endmodule
