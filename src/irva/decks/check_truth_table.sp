* Irva check: ${cell}'s truth table at ${mos_section}, ${vdd} V, ${temp} C, by one operating
* point: one copy of the cell per input state, each copy's inputs held at 0 V or VDD by
* sources of its own, every copy on the one supply
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
VDD vdd 0 ${vdd}
VSS vss 0 0
${copies}
.control
op
${prints}
.endc
.end
