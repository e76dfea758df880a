# Lock detector: the reference clock cannot be named ref

The logic's reference clock was to be the port `ref`, but `ref` is a reserved word of SystemVerilog (a port direction). Icarus with `-g2012` stops with a syntax error in the port declarations, and Yosys's read_slang fails to elaborate. The port is named `ref_clk` in `lock_detector` and in the d_cosim fragment, and every module of the logic should use the same name. Found by compiling a one-line module with `iverilog -g2012` and `yosys -p "read_slang ..."`, no corner involved.
