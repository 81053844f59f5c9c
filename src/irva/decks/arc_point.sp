* point ${point}, window ${attempt}: slew ${slew} ns, load ${load_pf} pF, window ${window} ns
alter cload_1 = ${load}
alter cload_2 = ${load}
alter @vin_1[pwl] = [ 0 0 ${t_r} 0 ${t_ramp_end} ${vdd} ]
alter @vin_2[pwl] = [ 0 ${vdd} ${t_r} ${vdd} ${t_ramp_end} 0 ]
tran ${tstep} ${t_stop} 0 ${tmax}
* a transient that stops short of t_stop ("timestep too small") is noted: the point's
* next try runs it again (ngspice.tried_point)
${stop_check}
* the load's energy is a sum of its power's samples: it is only checked against the rest
let pload_1 = v(out_1)*i(VLOAD_1)
let pload_2 = v(out_2)*i(VLOAD_2)
* copy 1: input rise, output ${out_after_rise}
meas tran delay_1${a} trig v(in_1) val=${v_in_th} rise=1 targ v(out_1) val=${v_out_th} ${out_after_rise}=1
meas tran tlo_1${a} when v(out_1)=${v_slew_lo} ${out_after_rise}=1
meas tran thi_1${a} when v(out_1)=${v_slew_hi} ${out_after_rise}=1
* the input's charge up to its 50 % crossing: the pin capacitance (see README); every
* charge is an integrator's value at its end less its value at t_r (decks/arc.sp)
meas tran qin50_1${a} find v(sum_in_1) at=${t_in_1}
* the DC (leakage) currents of the copy's start state, the other copy's end state
meas tran i0vdd_1${a} find i(VDD_1) at=0
meas tran i0vss_1${a} find i(VSS_1) at=0
* copy 2: input fall, output ${out_after_fall}
meas tran delay_2${a} trig v(in_2) val=${v_in_th} fall=1 targ v(out_2) val=${v_out_th} ${out_after_fall}=1
meas tran tlo_2${a} when v(out_2)=${v_slew_lo} ${out_after_fall}=1
meas tran thi_2${a} when v(out_2)=${v_slew_hi} ${out_after_fall}=1
meas tran qin50_2${a} find v(sum_in_2) at=${t_in_2}
meas tran i0vdd_2${a} find i(VDD_2) at=0
meas tran i0vss_2${a} find i(VSS_2) at=0
* each integrator at t_r, and at each candidate end of the window (characterize.window_ends):
* where the output is, and the charges and the load's energy up to there
${window_measures}
* a copy whose output is at no end within ${settle} V of its rail has not settled: the
* point runs again with a window ${growth} times longer (characterize.SETTLE_*)
let unsettled = ${unsettled}
