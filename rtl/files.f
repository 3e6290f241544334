ostrel_pkg.sv
reciprocal.sv
tdc_decode.sv
phase_detect.sv
normalise.sv
loop_filter.sv
band_search.sv
lock_detect.sv
sequencer.sv
bank_encode.sv
ostrel_ctrl.sv
