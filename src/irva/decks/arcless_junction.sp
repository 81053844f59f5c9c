* Irva junction charge: ${cell}, pin ${pin} at DC levels from 0 to VDD, the other held pins ${state}
* A cell of diodes alone: at each DC level of the pin (decks/arcless_junction_point.sp) the
* operating point, and the charge each junction holds there (`show d : charge`: depletion
* and diffusion, as the model's transient would integrate them).
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* the DC point's options: decks/leakage.sp's
.option reltol=1e-5 abstol=1e-15 gmin=1e-15

VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 dc 0
${held_sources}
XDUT ${ports} ${cell}

.control
${points}
.endc
.end
