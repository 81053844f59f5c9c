* Irva hidden power: ${cell}, ${related_pin} toggles with side inputs ${state}; no output moves
* Two copies of the cell, each from its own DC operating point: in copy 1 the input rises
* at t_r, in copy 2 it falls at t_r. Each keeps its outputs loaded through 0 V sources.
* The run lasts until every node of each copy is back at the DC operating point of its end
* state (the other copy's t=0 point): a node left floating by the edge drains
* sub-threshold for microseconds to a millisecond. The step follows the truncation error
* (characterize.HIDDEN_TOLERANCES: chgtol far below a node's charge, trtol 1), up to ${tmax} s.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option ${options}

.param vdd=${vdd} cl=${load} ramp=${ramp} t_r=${t_r}

${side_sources}
* copy 1: input rising
VDD_1 vdd_1 0 'vdd'
VSS_1 vss_1 0 0
VIN_1 in_1 0 pwl(0 0 't_r' 0 't_r+ramp' 'vdd')
XDUT_1 ${ports_1} ${cell}
* copy 2: input falling
VDD_2 vdd_2 0 'vdd'
VSS_2 vss_2 0 0
VIN_2 in_2 0 pwl(0 'vdd' 't_r' 'vdd' 't_r+ramp' 0)
XDUT_2 ${ports_2} ${cell}
${output_loads}

.tran ${tstep} ${t_stop} 0 ${tmax}

.control
run
* the DC (leakage) currents of each copy's start state, the other copy's end state, and
* its internal nodes' DC voltages
meas tran i0vdd_1 find i(VDD_1) at=0
meas tran i0vss_1 find i(VSS_1) at=0
meas tran i0vdd_2 find i(VDD_2) at=0
meas tran i0vss_2 find i(VSS_2) at=0
${node_measures}
${output_measures}
* at each candidate end of the window (characterize.hidden_windows): each copy's charges
* over the window and over its last fifth, where its internal nodes are, the loads' energy
${window_measures}
.endc
.end
