# Slacks of the routed register at both corners, or phase timing at its pins
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

set out [open $::env(REPORT) w]
set pins [expr {$::env(PINS) == 1}]

# Block timing reads the budgets against the built tree. Pin timing reads them against the strobe
# port, with the phase delays at 0, so a slack gives the setup or hold time at the pins directly.
if {!$pins} { set ::clock_tree_built 1 }
source [file dirname [info script]]/constraint.sdc
if {$pins} {
  set_propagated_clock [all_clocks]
  set_input_delay -clock strobe 0.0 [get_ports {phase[*]}]
}
puts $out "period [get_property [get_clocks strobe] period]"

proc report_paths {out label corner side args} {
  foreach path [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1000 \
                  -endpoint_path_count 1 {*}$args] {
    set check [expr {$side eq "max" ? "setup" : "hold"}]
    puts $out [list $label $corner $check [get_full_name [get_property $path startpoint]] \
                 [get_full_name [get_property $path endpoint]] [get_property $path slack]]
  }
}

foreach corner {slow fast} {
  foreach side {max min} {
    if {$pins} {
      foreach port [get_ports {phase[*]}] {
        report_paths $out pin $corner $side -from $port
      }
    } else {
      report_paths $out path $corner $side
    }
  }
}
close $out
