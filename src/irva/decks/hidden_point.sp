* point ${point}, try ${try_name}: slew ${slew} ns, run to ${t_stop} s with steps of at most ${tmax} s
alter @vin_1[pwl] = [ 0 0 ${t_r} 0 ${t_ramp_end} ${vdd} ]
alter @vin_2[pwl] = [ 0 ${vdd} ${t_r} ${vdd} ${t_ramp_end} 0 ]
tran ${tstep} ${t_stop} 0 ${tmax}
* a transient that stops short of t_stop ("timestep too small") is noted: the point's
* next try runs it again (ngspice.tried_point)
${stop_check}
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
