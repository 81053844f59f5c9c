# Irva whole-path check, OpenSTA side: time a chain from its input port to its output
# port, for a rising and a falling input.
#
# Parameters: liberty, verilog, top, input, output, slew (ns), load (pF),
# clock_period, input_delay, output_delay (ns; the delays refer to a virtual clock of
# that period), one `tie <port> <0|1>` per held input, then either spef (parasitics;
# with write_sdf, the SDF is written there) or sdf (delays read back from an SDF instead).
#
# Prints `irva-arrival <rise|fall> <seconds|none>` per input edge and, before it,
# `irva-path <pin> <^|v> <arrival seconds>` for each point on that path; arrivals
# include the input delay.
source [file join [file dirname [info script]] params.tcl]

set params [irva_read_params]
irva_read_design $params
irva_read_annotations $params
irva_apply_ties $params
set in [get_ports [irva_one $params input]]
set out [get_ports [irva_one $params output]]
create_clock -name irva_vclk -period [irva_one $params clock_period]
set_input_delay [irva_one $params input_delay] -clock irva_vclk $in
set_output_delay [irva_one $params output_delay] -clock irva_vclk $out
set_input_transition [irva_one $params slew] $in
set_load [irva_one $params load] $out

foreach edge {rise fall} {
  report_checks -${edge}_from $in -to $out -path_delay max -digits 6 \
    -fields {slew cap input_pins}
  set ends [find_timing_paths -${edge}_from $in -to $out -path_delay max]
  if {[llength $ends] == 0} {
    # no path for this edge: a library whose arcs contradict the held inputs
    puts "irva-arrival $edge none"
    continue
  }
  set end [lindex $ends 0]
  foreach p [get_property $end points] {
    puts "irva-path [get_full_name [$p pin]] [$p edge] [$p arrival]"
  }
  puts "irva-arrival $edge [$end data_arrival_time]"
}
foreach sdf_out [irva_all $params write_sdf] {
  write_sdf -digits 6 $sdf_out
}
puts "irva-done chain"
