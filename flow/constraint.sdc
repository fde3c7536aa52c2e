# CLOCK
# lclk is phi1. The pointer moves on its rise and the comparators decide after
# its fall. The default waveform stands in for phi1, which falls about 5 ns
# before half period, because ORFS drops a set waveform after global routing.
create_clock -name lclk -period 390.625 [get_ports lclk]
set_clock_uncertainty -setup 0.2 [get_clocks lclk]
set_clock_uncertainty -hold 0.05 [get_clocks lclk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 -pin Y [get_ports lclk]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand3_1 -pin Y [get_ports {c[*]}]  ;# SR latch NAND
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.010 [get_ports {sel[*]}]  ;# two dacdrv gate inputs and wire
set_load 0.020 [get_ports {dout[*]}]

# comparator word
set_input_delay -clock lclk -clock_fall -max 5 [get_ports {c[*]}]
set_input_delay -clock lclk -clock_fall -min 3 [get_ports {c[*]}]

# DAC select
# sel is due 9 ns after phi1 falls. dacdrv takes 3 ns and phi2dac closes the
# DAC switches at 15 ns, which leaves 3 ns in reserve.
set_output_delay -clock lclk -clock_fall -max -9 [get_ports {sel[*]}]
set_output_delay -clock lclk -clock_fall -min 0 [get_ports {sel[*]}]

# Capture c to sel on the phi1 fall that launched it. The combinational path
# then gets 4 ns (9 ns less the comparator's 5 ns) of the 15 ns from decision
# to DAC switch.
set_multicycle_path 0 -setup -from [get_ports {c[*]}] -to [get_ports {sel[*]}]

# output code
set_output_delay -clock lclk -max 2 [get_ports {dout[*]}]
set_output_delay -clock lclk -min 0 [get_ports {dout[*]}]

# RESET
# Bound rst_n only by its delay, with no hold check. It is asynchronous to lclk
# and its release passes two synchronising flops.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
