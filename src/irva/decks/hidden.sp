* Irva hidden power: ${cell}, ${related_pin} toggles with side inputs ${state}; no output moves
* Two copies of the cell, each from its own DC operating point: in copy 1 the input rises
* at t_r, in copy 2 it falls at t_r. Each keeps its outputs loaded through 0 V sources.
* Each run lasts until every node of each copy is back at the DC operating point of its end
* state (the other copy's t=0 point): a node left floating by the edge drains
* sub-threshold for microseconds to a millisecond. The step follows the truncation error
* (characterize.HIDDEN_TOLERANCES: chgtol far below a node's charge, trtol 1).
* One session runs every slew of the table (decks/hidden_point.sp): each point alters the
* input ramps and runs its own transient from its own DC point.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option ${options}

.param vdd=${vdd} cl=${load}

${side_sources}
* copy 1: input rising
VDD_1 vdd_1 0 'vdd'
VSS_1 vss_1 0 0
VIN_1 in_1 0 pwl(0 0 1e-9 'vdd')
XDUT_1 ${ports_1} ${cell}
* copy 2: input falling
VDD_2 vdd_2 0 'vdd'
VSS_2 vss_2 0 0
VIN_2 in_2 0 pwl(0 'vdd' 1e-9 0)
XDUT_2 ${ports_2} ${cell}
${output_loads}

.control
${points}
.endc
.end
