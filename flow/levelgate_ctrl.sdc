# ---------------------------------------------------------------------------
# levelgate_ctrl.sdc    Timing constraints of the controller
# ---------------------------------------------------------------------------

current_design levelgate_ctrl

set clk_period 400

create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Inputs and outputs
# ---------------------------------------------------------------------------
# The comparator latches when clk falls, so bit_in changes half a period
# after the edge that samples it. en and rst leave on the falling edge, so
# their output paths are half a period long.
set_input_delay  [expr {$clk_period * 0.5}]  -clock clk [get_ports bit_in]
set_output_delay [expr {$clk_period * 0.25}] -clock clk [get_ports {en rst dout dvalid ovl}]

set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {arst_n enable bit_in}]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------
# enable passes through a two-flop synchroniser. arst_n is asynchronous to
# clk, and its release is not timed here.
set_false_path -from [get_ports {arst_n enable}]
