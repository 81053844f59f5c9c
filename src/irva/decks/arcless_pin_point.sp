* point ${point}, try ${try_name}: slew ${slew} ns, run to ${t_stop} s with steps of at most ${tmax} s
alter @vin_1[pwl] = [ 0 0 ${t_r} 0 ${t_ramp_end} ${vdd} ]
alter @vin_2[pwl] = [ 0 ${vdd} ${t_r} ${vdd} ${t_ramp_end} 0 ]
tran ${tstep} ${t_stop} 0 ${tmax}
* a transient that stops short of t_stop ("timestep too small") is noted: the point's
* next try runs it again (ngspice.tried_point)
${stop_check}
* the pin's charge from the start of its edge to its input-threshold crossing: each
* integrator's value there less its value at t_r (pC)
meas tran qin_1_r find v(sum_in_1) at=${t_r}
meas tran qin50_1 find v(sum_in_1) at=${t_in_1}
meas tran qin_2_r find v(sum_in_2) at=${t_r}
meas tran qin50_2 find v(sum_in_2) at=${t_in_2}
