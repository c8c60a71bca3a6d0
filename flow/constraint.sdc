current_design verta_ctrl

# clocks
# LE is timed as a clock of the SCLK period that rises half a period after SCLK. This is the serial timing that
# the frame check relies on: LE rises at least half a period after the last SCLK rising edge, and the next SCLK
# rising edge comes at least half a period after LE.
set period 20.0
create_clock -name sclk -period $period [get_ports SCLK]
create_clock -name le -period $period -waveform [list [expr {$period / 2}] $period] [get_ports LE]
set_clock_uncertainty 0.1 [all_clocks]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SDI comes from the falling edge of the element ahead, up to 3 ns of skew either way.
set_input_delay -clock sclk -clock_fall -max 3.0 [get_ports SDI]
set_input_delay -clock sclk -clock_fall -min -3.0 [get_ports SDI]

# serial or parallel mode, width strap and parallel word
set_input_delay -clock le -max 4.0 [get_ports {PS MODE6 D[*]}]
set_input_delay -clock le -min 1.0 [get_ports {PS MODE6 D[*]}]

# reset release, checked for recovery and removal
set_input_delay -clock sclk -max 4.0 [get_ports RST_N]
set_input_delay -clock sclk -min 1.0 [get_ports RST_N]

# SDO is sampled by the next element on its rising edge, whose clock may lag by 3 ns.
set_output_delay -clock sclk -max 3.0 [get_ports SDO]
set_output_delay -clock sclk -min -3.0 [get_ports SDO]

# attenuator drivers
set_output_delay -clock le -max 4.0 [get_ports {ATT[*] ERR}]
set_output_delay -clock le -min 0.0 [get_ports {ATT[*] ERR}]
