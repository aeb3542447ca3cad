# SCK, 1 MHz
create_clock -name sck -period 1000 -waveform {0 500} [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n start}]
set_load 0.01 [all_outputs]

# Comparator decision
# CMP settles within 2 ns of CLK's fall, and SCK rises 3 td after that fall (td is 5.4 ns fast,
# 15 ns slow). Latest change 1000 - 3 * 5.4 + 2, earliest 1000 - 3 * 15.
set_input_delay -clock sck -max 985.8 [get_ports cmp]
set_input_delay -clock sck -min 955.0 [get_ports cmp]

# Trim codes
# The channel takes a new code at PHX's rise, 500 ns after SCK, behind 20 ns of input buffers
# and plate drivers. The old code is held until PHX falls, one td (5.4 ns at least) before SCK.
set codes [get_ports {sign coarse[*] fine[*]}]
set_output_delay -clock sck -max 520.0 $codes
set_output_delay -clock sck -min 5.4 $codes

# Status to the system logic, read in the next half cycle
set_output_delay -clock sck -max 500.0 [get_ports {done sat}]
set_output_delay -clock sck -min 0.0 [get_ports {done sat}]

# RST_N and START only reach synchroniser flops on SCK, so no path from the ports is timed.
set_false_path -from [get_ports {rst_n start}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
