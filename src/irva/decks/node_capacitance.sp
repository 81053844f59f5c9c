* Irva node capacitance: ${cell} at the DC operating point of ${state}, outputs loaded.
* Each internal node in turn (decks/node_capacitance_point.sp) takes a 1 A AC current at
* ${freq} Hz: its admittance 1/v is G + j*2*pi*f*C. C is what moving the node takes from
* the rest of the circuit (the rails, the inputs, the other nodes); G, the leakage's small
* signal conductance (under 1e-8 S at a node between two off devices), is not counted.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option ${options}

VDD vdd 0 ${vdd}
VSS vss 0 0
${input_sources}
XDUT ${ports} ${cell}
${output_loads}
${probes}

.control
${points}
.endc
.end
