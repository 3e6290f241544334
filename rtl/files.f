ostrel_pkg.sv
reciprocal.sv
tdc_decode.sv
phase_detect.sv
normalise.sv
loop_filter.sv
clock_dither.sv
spill_ratio.sv
band_search.sv
lock_detect.sv
sequencer.sv
bank_encode.sv
ostrel_core.sv
regs.sv
ostrel_ctrl.sv
