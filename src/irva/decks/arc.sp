* Irva arc transient: ${cell} ${related_pin} -> ${pin}, side inputs ${state}
* Two copies of the cell, each from its own DC operating point: in copy 1 the input
* rises at t_r (the output moves ${out_after_rise}), in copy 2 it falls at t_r (the output
* moves ${out_after_fall}). Each copy has its own supplies and load, so neither edge starts
* from what the other left behind (a stack's floating node takes microseconds to settle).
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* the transient's options: characterize.transient_options
.option ${options}

.param vdd=${vdd} cl=${load} ramp=${ramp} t_r=${t_r}

${side_sources}
* copy 1: input rising
VDD_1 vdd_1 0 'vdd'
VSS_1 vss_1 0 0
VIN_1 in_1 0 pwl(0 0 't_r' 0 't_r+ramp' 'vdd')
XDUT_1 ${ports_1} ${cell}
* the load through a 0 V source, so its current and energy are measured
VLOAD_1 out_1 outc_1 0
CLOAD_1 outc_1 0 'cl'
* copy 2: input falling
VDD_2 vdd_2 0 'vdd'
VSS_2 vss_2 0 0
VIN_2 in_2 0 pwl(0 'vdd' 't_r' 'vdd' 't_r+ramp' 0)
XDUT_2 ${ports_2} ${cell}
VLOAD_2 out_2 outc_2 0
CLOAD_2 outc_2 0 'cl'

.tran ${tstep} ${t_stop} 0 ${tmax}

.control
run
let pload_1 = v(out_1)*i(VLOAD_1)
let pload_2 = v(out_2)*i(VLOAD_2)
* copy 1: input rise, output ${out_after_rise}
meas tran delay_1 trig v(in_1) val=${v_in_th} rise=1 targ v(out_1) val=${v_out_th} ${out_after_rise}=1
meas tran tlo_1 when v(out_1)=${v_slew_lo} ${out_after_rise}=1
meas tran thi_1 when v(out_1)=${v_slew_hi} ${out_after_rise}=1
* the input's charge up to its 50 % crossing: the pin capacitance (see README)
meas tran qin50_1 integ i(VIN_1) from=${t_r} to=${t_in_1}
* the DC (leakage) currents of the copy's start state, the other copy's end state
meas tran i0vdd_1 find i(VDD_1) at=0
meas tran i0vss_1 find i(VSS_1) at=0
* copy 2: input fall, output ${out_after_fall}
meas tran delay_2 trig v(in_2) val=${v_in_th} fall=1 targ v(out_2) val=${v_out_th} ${out_after_fall}=1
meas tran tlo_2 when v(out_2)=${v_slew_lo} ${out_after_fall}=1
meas tran thi_2 when v(out_2)=${v_slew_hi} ${out_after_fall}=1
meas tran qin50_2 integ i(VIN_2) from=${t_r} to=${t_in_2}
meas tran i0vdd_2 find i(VDD_2) at=0
meas tran i0vss_2 find i(VSS_2) at=0
* at each candidate end of the window (characterize.window_ends): where the output
* is, and the charges and the load's energy up to there
${window_measures}
.endc
.end
