* Irva leakage: ${cell} at ${state}
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option reltol=1e-6 abstol=1e-18 gmin=1e-18

VDD vdd 0 ${vdd}
VSS vss 0 0
${input_sources}
XDUT ${ports} ${cell}

.control
op
print all
.endc
.end
