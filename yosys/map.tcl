# Map a small combinational design onto the cells of one Liberty library and
# prove the mapped netlist equivalent to the RTL.
#
# Run as:  yosys -c yosys/map.tcl   (the proof step is prove.tcl, sourced at the end)
# Inputs come from the environment:
#   IRVA_LIB        Liberty used for mapping (read_liberty, stat -liberty), and whose
#                   cell functions model the mapped cells in prove.tcl's proof
#   IRVA_ABC_LIB    the same library with every table cut to its template's points,
#                   for abc -liberty (ABC's Liberty reader asserts that a table's own
#                   index is as long as its template's; a refined table's is longer)
#   IRVA_RTL        Verilog source of the design
#   IRVA_TOP        top module name
#   IRVA_OUT        output directory (mapped.v and mapped.json are written here)
#   IRVA_NETLIST    set by this script to $IRVA_OUT/mapped.v for prove.tcl
#   IRVA_TIES       optional: the tie cells and their pins, `HICELL HIPIN LOCELL LOPIN`
#                   (sg13g2_tiehi L_HI sg13g2_tielo L_LO): `hilomap` drives every constant
#                   of the mapped netlist from one of them, and the proof models each by its
#                   Liberty `function` ("1", "0") like every other cell
# Yosys exits non-zero if any cell outside the library remains or the proof fails.

set lib       $::env(IRVA_LIB)
set abc_lib   $::env(IRVA_ABC_LIB)
set rtl       $::env(IRVA_RTL)
set top       $::env(IRVA_TOP)
set out       $::env(IRVA_OUT)
set here       [file dirname [file normalize [info script]]]
set abc_script [file join $here abc.script]

# --- 1. map -------------------------------------------------------------
yosys log -header "Map $top onto $lib"
yosys read_liberty -lib $lib
yosys read_verilog $rtl
yosys synth -flatten -top $top
yosys abc -liberty $abc_lib -script $abc_script
if {[info exists ::env(IRVA_TIES)] && $::env(IRVA_TIES) ne ""} {
    lassign $::env(IRVA_TIES) hicell hipin locell lopin
    yosys hilomap -hicell $hicell $hipin -locell $locell $lopin
}
yosys opt_clean -purge
# Only library cells may remain: no internal gates, no processes, no memories.
yosys select -assert-none t:\$*
yosys stat -liberty $lib
yosys write_verilog -noattr -noexpr $out/mapped.v
yosys write_json $out/mapped.json

# --- 2. prove -----------------------------------------------------------
set ::env(IRVA_NETLIST) $out/mapped.v
source [file join $here prove.tcl]
