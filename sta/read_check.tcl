# Irva read check: OpenSTA reads every file it is given, in order: liberty, verilog
# (linked), SPEF, SDF. irva.sta fails the check on any Warning or Error line.
source [file join [file dirname [info script]] params.tcl]

set params [irva_read_params]
irva_read_design $params
foreach spef [irva_all $params spef] {
  read_spef $spef
}
foreach sdf [irva_all $params sdf] {
  read_sdf $sdf
}
puts "irva-done read_check"
