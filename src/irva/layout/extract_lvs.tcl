# Irva: device-only extraction of one cell for LVS (no parasitics).
# Inputs (environment): those of load_cell.tcl, plus
#   IRVA_OUT  the SPICE file to write
# Uses the kit's (lvs) extraction variant; `ext2spice lvs` writes M devices
# and no C or R elements, the form Netgen compares against the CDL.

source [file join [file dirname [file normalize [info script]]] load_cell.tcl]

if {[catch {
    extract style ngspice(lvs)
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o $::env(IRVA_OUT)
} msg]} { irva_fail "extract: $msg" }

puts stdout "IRVA-DONE"
flush stdout
quit -noprompt
