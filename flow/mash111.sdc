set clk_period 79.404

# fdiv at ratio 32 from 403 MHz, high for 2.2 ns as div_cosim measures it
create_clock -name fdiv -period $clk_period -waveform {0 2.2} [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# p leaves the falling-edge registers and must be settled before the
# divider's earliest sample of it, 75.7 ns after fdiv falls at 403 MHz
# (div_cosim's p_window_ns at typ, 75.75 ns, net of the kit inverters that
# drive the p pins), so the capture is the next fall less that window
set p_window 75.7
set_output_delay -clock fdiv -clock_fall -max [expr {$clk_period - $p_window}] [get_ports p*]
set_output_delay -clock fdiv -clock_fall -min 0 [get_ports p*]

# one kit inv_1 input and its wire
set_load 0.005 [get_ports p*]

# channel words and reset come from registers on the same falling edge,
# with half the period left for their wiring
set inputs [list [get_ports nint*] [get_ports frac*] [get_ports seed*] [get_ports rst_n]]
set_input_delay -clock fdiv -clock_fall -max [expr {$clk_period / 2}] $inputs
set_input_delay -clock fdiv -clock_fall -min 0 $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs

# fdiv's last inverter in div (1.6/0.8 um) is a little stronger than an inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clk]
