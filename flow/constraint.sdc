# Tester strobe and static pins

current_design walk_sequencer

set strobe_period 100.0
set pin_delay [expr {0.2 * $strobe_period}]

create_clock -name strobe -period $strobe_period [get_ports strobe]

set_input_delay $pin_delay -clock strobe [all_inputs -no_clocks]
set_output_delay $pin_delay -clock strobe [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# router decoder inputs
set_load 0.02 [all_outputs]
