current_design bandgap_trim_reg

# SERIAL TIMING, NS
set sck_period  100.0   ;# 10 MHz
set input_setup 10.0    ;# SDI, SLD and RSTN against the rising SCK edge
set input_hold  10.0
set sdo_valid   20.0    ;# after the rising SCK edge

# CLOCK
create_clock -name sck -period $sck_period [get_ports SCK]

# INPUTS
set serial_inputs [get_ports {SDI SLD RSTN}]
set_input_delay -max [expr {$sck_period - $input_setup}] -clock sck $serial_inputs
set_input_delay -min $input_hold -clock sck $serial_inputs
set_input_transition 2.0 [all_inputs]      ;# the tester's edges through 1 kohm

# OUTPUTS
set_output_delay -max [expr {$sck_period - $sdo_valid}] -clock sck [get_ports SDO]
set_output_delay -min 0.0 -clock sck [get_ports SDO]
set_load 0.05 [get_ports SDO]              ;# wire to the chip's test controller or a pad buffer

# The macro reads TRIM as static levels that change only at load edges.
set_load 0.02 [get_ports {TRIM[*]}]
set_false_path -to [get_ports {TRIM[*]}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
