+timescale+1ps/1ps
rtl/accumulator.sv
rtl/pll_logic.sv
