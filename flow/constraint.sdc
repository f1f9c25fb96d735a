# Dewpa decoder timing as the chip drives it
current_design dewpa_decoder

set period 100.0
set strobe [get_ports gain_load]

# The latches have no clock of their own. gain_load comes from the chip's register
# logic, which we assume runs at 10 MHz at most, so it is timed as a clock of that period.
create_clock -name gain_load -period $period -waveform [list 0 [expr {$period / 2}]] $strobe

# Inputs come from kit buffers. Each output drives a switch gate in the core, the
# largest of them (W 32, L 0.5) about 0.15 pF with its wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.15 [all_outputs]

# The chip changes gain_code and rst_n only while gain_load is low, and settles them
# within a fifth of the period. The minimum of zero lets them change right as the strobe
# falls, which is the hold case of the latches.
set_input_delay -clock_fall -max [expr {0.2 * $period}] -clock gain_load [get_ports {gain_code[*] rst_n}]
set_input_delay -clock_fall -min 0 -clock gain_load [get_ports {gain_code[*] rst_n}]

# The core's gain switches must take a new code within a period of the strobe, and
# the last fifth of it is left for the switches and the wiring into the core.
set_output_delay [expr {0.2 * $period}] -clock gain_load [get_ports {rs_sel[*] sh_en[*]}]

# pd is an asynchronous level from the chip's power manager and has no clock of its
# own, so an input delay against gain_load would time a relation that does not exist.
# It only has to reach the power-down switches quickly next to the microseconds the
# analog cells take, so the path to sleep and sleep_n is bounded by a fifth of the
# strobe period, the margin the other outputs get. No hold check applies to a level.
set_max_delay [expr {0.2 * $period}] -from [get_ports pd] -to [get_ports {sleep sleep_n}]
