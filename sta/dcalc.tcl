# Irva dcalc: the delay and slew OpenSTA computes from the library for one arc of a
# one-instance design, at each (input edge, input slew, load) point.
#
# Parameters: liberty, verilog, top, instance, from (input port = instance pin name),
# to (output port), and one `point <rise|fall> <slew ns> <load pF>` line per point.
#
# For every point it prints `irva-point <k> <edge> <slew> <load>`, then one
# `irva-edge <when>` line per timing edge between the pins (`-` for an unconditional
# one), in the order report_dcalc walks them (the from-vertex's out-edge iterator),
# then report_dcalc's own output.
source [file join [file dirname [info script]] params.tcl]

set params [irva_read_params]
irva_read_design $params
set inst [irva_one $params instance]
set from [irva_one $params from]
set to [irva_one $params to]
set from_pin [get_pins $inst/$from]
set to_pin [get_pins $inst/$to]

set k 0
foreach point [irva_all $params point] {
  lassign $point edge slew load
  set_input_transition $slew [get_ports $from]
  set_load $load [get_ports $to]
  puts "irva-point $k $edge $slew $load"
  foreach from_vertex [$from_pin vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set e [$iter next]
        if {[$e to] == $to_vertex} {
          set cond [$e cond]
          if {$cond eq ""} {
            set cond "-"
          }
          puts "irva-edge $cond"
        }
      }
      $iter finish
    }
  }
  report_dcalc -from $inst/$from -to $inst/$to -digits 6
  incr k
}
puts "irva-done dcalc"
