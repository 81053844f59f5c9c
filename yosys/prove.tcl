# Prove a mapped netlist equivalent to its RTL.
#
# Run as:  yosys -c yosys/prove.tcl   (or sourced at the end of map.tcl)
# Inputs come from the environment:
#   IRVA_LIB        Liberty whose cell `function`s model the netlist's cells: the
#                   library the netlist was mapped onto, and no other
#   IRVA_RTL        Verilog source of the design
#   IRVA_TOP        top module name
#   IRVA_NETLIST    mapped gate-level Verilog netlist
# Exits non-zero (sat -verify) if any input assignment makes an output differ.

set lib       $::env(IRVA_LIB)
set rtl       $::env(IRVA_RTL)
set top       $::env(IRVA_TOP)
set netlist   $::env(IRVA_NETLIST)

yosys log -header "Prove mapped $top equivalent to the RTL"
yosys design -reset
yosys read_verilog $rtl
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt_clean
yosys rename $top gold
yosys design -stash gold

# Without -lib, read_liberty turns each cell's `function` into a model.
yosys read_liberty $lib
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys flatten
yosys opt_clean
yosys rename $top gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert -ignore_gold_x gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports -enable_undef miter
yosys log "IRVA: EQUIVALENT"
