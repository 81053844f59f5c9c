* Hidden power from DC to DC, reference: ${cell}, ${related_pin} toggles with side inputs ${state}; no output moves
* The deck of src/irva/decks/hidden.sp (two copies of the cell, each from its own DC operating
* point; in copy 1 the input rises at t_r, in copy 2 it falls), run as long, to the DC operating
* point of each copy's end state (the other copy's t=0 point), on the same candidate windows and
* by the same rule, with tighter tolerances: the step is at most ${tmax} s and within it
* follows the truncation error with chgtol 1e-19 C (Irva's 1e-18), reltol 1e-5 (1e-4), trtol 1.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option reltol=1e-5 abstol=1e-14 vntol=1e-7 gmin=1e-15 chgtol=1e-19 trtol=1 method=gear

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
* the internal nodes' DC voltages
meas tran i0vdd_1 find i(VDD_1) at=0
meas tran i0vss_1 find i(VSS_1) at=0
meas tran i0vdd_2 find i(VDD_2) at=0
meas tran i0vss_2 find i(VSS_2) at=0
${node_measures}
${output_measures}
* at each window's end: each copy's charges over the window and over its last fifth, and
* where its internal nodes are
${window_measures}
.endc
.end
