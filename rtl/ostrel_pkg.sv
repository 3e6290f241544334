package ostrel_pkg;

  localparam int TAPS = 32;

  // phase in UI, 8 integer and 16 fraction bits, modulo 256 UI
  localparam int PHASE_W = 24;
  localparam int PHASE_FRAC = 16;

  // phase error, signed, 2^-16 UI, saturates at +-8 UI
  localparam int ERROR_W = 20;

  // loop gain defaults: alpha in 2^-16, rho in 2^-20 (reference frequency per UI)
  localparam logic [15:0] ALPHA_DEFAULT = 16'd6029;
  localparam logic [15:0] RHO_DEFAULT = 16'd1426;

  localparam int SETPOINT_STEPS = 4;

  // acquisition: type I at twice alpha until the error stays within two TDC
  // steps for ACQUIRE_SETTLE cycles, or for ACQUIRE_LIMIT cycles at most
  localparam logic [3:0] ACQUIRE_SETTLE = 4'd8;
  localparam logic [6:0] ACQUIRE_LIMIT = 7'd64;
  localparam int ACQUIRE_STEPS = 2;

  // The held count includes one more rising edge when the DCO is low at the
  // reference edge, because the retimer waits for the next falling edge.
  // COUNT_OFFSET takes up any fixed skew between the counter and the TDC.
  localparam logic [4:0] COUNT_OFFSET = 5'd0;

  // The retimer and the first SAFF may disagree about a DCO falling edge this
  // close to the reference edge, so the count there is not trusted in a search.
  localparam int EDGE_GUARD_STEPS = 4;

  // band search: cycles a fine measurement waits for the gain reciprocal
  localparam logic [6:0] SEARCH_SETTLE = 7'd16;

  // The fine trials and the ratio codes are read over 64 cycles. Both ends of a trial are read to
  // one TDC step, which over 16 cycles left a node's ratio seed up to 4.7 % off at fast.
  localparam logic [6:0] SEARCH_CYCLES = 7'd8;
  localparam logic [6:0] SEED_CYCLES = 7'd64;

  // lock within LOCK_STEPS TDC steps for LOCK_CYCLES cycles, lost beyond a
  // quarter UI for LOSS_CYCLES cycles
  localparam int LOCK_STEPS = 4;
  localparam logic [6:0] LOCK_CYCLES = 7'd64;
  localparam logic [2:0] LOSS_CYCLES = 3'd4;
  localparam logic [19:0] QUARTER_UI = 20'h0_4000;

  // a slip that the count shows on this many cycles in a row realigns the integer part
  localparam logic [2:0] SLIP_CYCLES = 3'd4;

  // bank ranges in the frequency sense
  localparam int MEDIUM_MAX = 63;
  localparam int FINE_MAX = 32;
  localparam logic [4:0] COARSE_MID = 5'd16;
  localparam logic [5:0] MEDIUM_MID = 6'd32;
  localparam logic [5:0] FINE_MID = 6'd16;

  // normaliser filters, as right shifts
  localparam int PERIOD_SHIFT = 5;
  localparam int SEARCH_PERIOD_SHIFT = 1;
  localparam int DUTY_SHIFT = 6;
  localparam int GAIN_SHIFT = 11;

  // The gain LMS steps down to GAIN_SHIFT_HELD after GAIN_GEAR_CYCLES tracking cycles from a
  // search or preset start. At 2^-11 throughout, the quantised phase steps left the estimate
  // wandering by up to 10 % with doubled wire loads.
  localparam int GAIN_SHIFT_HELD = 13;
  localparam logic [14:0] GAIN_GEAR_CYCLES = 15'd16384;

  // estimate floors: 4 TDC steps (Q8.8) and 2^-12 UI per fine code
  localparam logic [15:0] PERIOD_MIN = 16'd1024;
  localparam logic [15:0] GAIN_MIN = 16'd64;

  // spill margin beyond half the ratio, fine codes in Q8.16
  localparam logic [23:0] SPILL_MARGIN = 24'h02_0000;

  // SAFF clock dither: three stages of eight levels, each size in TDC steps
  // (Q2.24) learned at 2^-12 a cycle within half a step and two
  localparam int DITHER_STAGES = 3;
  localparam int DITHER_SIZE_SHIFT = 12;
  localparam logic [25:0] DITHER_SIZE_LOW = 26'h080_0000;
  localparam logic [25:0] DITHER_SIZE_HIGH = 26'h200_0000;

  // medium-to-fine ratio of each ring node, measured over two windows after a spill
  localparam int RING_NODES = 3;
  localparam logic [10:0] RATIO_WINDOW = 11'd512;

  // least medium-to-fine ratio of a node, fine codes in Q8.16
  localparam logic [23:0] RATIO_MIN = 24'h02_0000;

  // preset start's wait out of reset, its last cycle counted from 0
  localparam logic [1:0] PRESET_WAIT_DEFAULT = 2'd3;

  // sequencer states
  localparam logic [3:0] ST_RESET = 4'd0;
  localparam logic [3:0] ST_PRESET_WAIT = 4'd1;
  localparam logic [3:0] ST_ALIGN = 4'd2;
  localparam logic [3:0] ST_TRACK = 4'd3;
  localparam logic [3:0] ST_BAND_SEARCH = 4'd4;
  localparam logic [3:0] ST_MEDIUM_SEARCH = 4'd5;
  localparam logic [3:0] ST_ACQUIRE = 4'd6;
  localparam logic [3:0] ST_STANDBY = 4'd7;
  localparam logic [3:0] ST_WAKE = 4'd8;
  localparam logic [3:0] ST_FAILURE = 4'd9;

endpackage
