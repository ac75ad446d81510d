+timescale+1ps/1ps
rtl/accumulator.sv
rtl/div_clock.sv
rtl/regs.sv
rtl/sequencer.sv
rtl/band_search.sv
rtl/offset_servo.sv
rtl/dtc_lms.sv
rtl/lock_detect.sv
rtl/pll_core.sv
