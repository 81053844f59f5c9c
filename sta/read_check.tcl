# Irva read check: OpenSTA reads every file it is given, in order: liberty, verilog
# (linked), SPEF, SDF. irva.sta fails the check on any Warning or Error line.
source [file join [file dirname [info script]] params.tcl]

set params [irva_read_params]
irva_read_design $params
irva_read_annotations $params
puts "irva-done read_check"
