# PRBS7 block constraints

# Take the period from the timing bench when it sets one, else the tt clock
set clk_period 1.0
if {[info exists ::prbs_clock_ns]} {
    set clk_period $::prbs_clock_ns
}
create_clock -name clk -period $clk_period [get_ports clk]

# Budget a fifth of the period outside the block on each side
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Load each output with its shared 50 fF net
set_load 0.05 [all_outputs]
