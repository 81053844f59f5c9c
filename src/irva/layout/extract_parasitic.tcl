# Irva: parasitic (C only) extraction of one cell for simulation.
# Inputs (environment): those of load_cell.tcl, plus
#   IRVA_OUT       the SPICE file to write
#   IRVA_COUPLING  1 to extract net-to-net coupling capacitance too, 0 for
#                  capacitance to substrate only (area and perimeter)
# Writes `.subckt <cell> <ports in CDL order>` with X ... sg13_lv_nmos/pmos
# devices (one per finger, with ad as pd ps) and C elements.

source [file join [file dirname [file normalize [info script]]] load_cell.tcl]

if {[catch {
    extract style ngspice()
    extract no all
    extract do capacitance
    if {[info exists ::env(IRVA_COUPLING)] && $::env(IRVA_COUPLING)} {
        extract do coupling
    }
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $::env(IRVA_OUT)
} msg]} { irva_fail "extract: $msg" }

puts stdout "IRVA-DONE"
flush stdout
quit -noprompt
