# Irva: read the kit's GDS and CDL into Magic and load one cell.
# Sourced by the extract_*.tcl scripts.  Inputs (environment):
#   IRVA_GDS   the kit's standard-cell GDS
#   IRVA_CDL   the kit's CDL; `readspice` gives each cell its CDL port order
#   IRVA_CELL  the cell to load
#   IRVA_OUT   the output file (used by the calling script)
# Any failure prints a line starting with "IRVA-ERROR:" and quits.

proc irva_fail {msg} {
    puts stdout "IRVA-ERROR: $msg"
    flush stdout
    quit -noprompt
}

foreach var {IRVA_GDS IRVA_CDL IRVA_CELL IRVA_OUT} {
    if {![info exists ::env($var)]} { irva_fail "$var is not set" }
}
set irva_cell $::env(IRVA_CELL)

crashbackups stop
drc off
gds noduplicates true
if {[catch {gds read $::env(IRVA_GDS)} msg]} { irva_fail "gds read: $msg" }
if {[lsearch -exact [cellname list allcells] $irva_cell] < 0} {
    irva_fail "cell $irva_cell is not in the GDS"
}
if {[catch {readspice $::env(IRVA_CDL)} msg]} { irva_fail "readspice: $msg" }
if {[catch {load $irva_cell} msg]} { irva_fail "load: $msg" }
select top cell
