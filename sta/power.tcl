# Irva design-power check, OpenSTA side: a design's power under the activity of the
# check's input sequence, read from the VCD of its zero-delay logic simulation.
#
# Parameters: liberty, verilog, top, optionally spef (wire capacitances), vcd (the
# sequence's activity, every port at the top scope and every instance pin in its
# instance's scope), slew (ns, on every primary input), load (pF on output), output,
# clock_period (ns: a virtual clock, no pin; read_vcd of OpenSTA 3.1.0 refuses to run
# while no clock is defined, and its period does not enter the activities), one
# `tie <port> <0|1>` per held input (set_case_analysis, as the path check does).
#
# Prints `irva-activity <pin> <density 1/s> <duty> <origin>` for every instance pin and
# every port, report_power's own text for the design and per instance, then the numbers
# read off that text: `irva-power design <internal> <switching> <leakage> <total>` (W) from
# its Total row and `irva-power-instance <instance> <internal> <switching> <leakage>
# <total>` per instance row. A row that does not read as five fields prints nothing, so
# that the caller finds the line missing.
source [file join [file dirname [info script]] params.tcl]

set params [irva_read_params]
irva_read_design $params
irva_read_annotations $params
irva_apply_ties $params
set_input_transition [irva_one $params slew] [all_inputs]
set_load [irva_one $params load] [get_ports [irva_one $params output]]
create_clock -name irva_vclk -period [irva_one $params clock_period]
read_vcd -scope [irva_one $params top] [irva_one $params vcd]

foreach pin [get_pins -hierarchical *] {
  puts "irva-activity [get_full_name $pin] [get_property $pin activity]"
}
foreach port [get_ports *] {
  puts "irva-activity [get_full_name $port] [get_property $port activity]"
}

proc irva_number {text} {
  return [string is double -strict $text]
}

sta::redirect_string_begin
report_power -digits 6
set design_report [sta::redirect_string_end]
puts $design_report
foreach line [split $design_report "\n"] {
  if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$} $line -> i s l t]} {
    puts "irva-power design $i $s $l $t"
  }
}

sta::redirect_string_begin
report_power -instances [get_cells *] -digits 6
set instance_report [sta::redirect_string_end]
puts $instance_report
foreach line [split $instance_report "\n"] {
  if {[regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> i s l t name]
      && [irva_number $i] && [irva_number $s] && [irva_number $l] && [irva_number $t]} {
    puts "irva-power-instance $name $i $s $l $t"
  }
}
puts "irva-done power"
