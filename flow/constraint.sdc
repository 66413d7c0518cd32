# phase_register constraints
source /opt/signoff/sdc.tcl

set period 20.0
set budget [expr {0.3 * $period}]

create_clock -name strobe -period $period [get_ports strobe]

# drivers and loads (10 fF, a segment driver's gates and wire)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival
# A controller can launch the next word on the strobe edge itself, and phase[3] reaches neg_q
# through no logic, so the minimum input delay is 0 and hold is repaired against it.
# rst_n is asserted at any time, but its release comes from the controller's strobe domain, so
# it takes the same budgets and its recovery and removal checks are timed.
set outside [at_mean_arrival strobe]
set inputs [get_ports {phase[*] rst_n}]
set outputs [get_ports {seg_i[*] seg_q[*] neg_i neg_q}]
set_input_delay {*}$outside -min 0.0 $inputs
set_input_delay {*}$outside -max $budget $inputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -max $budget $outputs
