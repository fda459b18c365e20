# SAR sequencer constraints

current_design sar_logic

set clk_period 83.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's NAND latch decides at the falling edge and holds until the next strobe, so DEC
# moves only just after a falling edge, half a period before the rising edge that captures it.
set_input_delay 0 -clock clk -clock_fall [get_ports dec]

# PD is false-pathed rather than timed for recovery and removal. Its release can land anywhere near an
# edge without harm, because the synchroniser holds the sequence in park for the next edge, at which
# every register that PD clears or sets loads its own reset value. The synchroniser's first stage is
# the one exception, and it is there to resolve that.
set_input_delay 0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# The enables feed the phase generator's DVDD gates, which need them settled a quarter period after
# the launching edge, so a quarter period ahead of the half-period phases that they select. The code
# and its strobes take the same budget.
set rising [get_ports {en_shr_l en_smp en_az en_az4 en_int en_fix en_cmp_l en_wake en_park dout[*] valid ready}]
set_output_delay -max [expr {0.75 * $clk_period}] -clock clk $rising
set_output_delay -min 0 -clock clk $rising

# The high-half enables leave the falling-edge registers.
set high_half [get_ports {en_rst_h en_az_h}]
set_output_delay -max [expr {0.75 * $clk_period}] -clock clk -clock_fall $high_half
set_output_delay -min 0 -clock clk -clock_fall $high_half
