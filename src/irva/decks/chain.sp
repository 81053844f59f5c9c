* Irva whole-path check: ${design}, ${input} -> ${output}, transistor level
* input rises at t_r and falls at t_f, a linear ramp whose ${slew_lo_pct}-${slew_hi_pct} % time is the
* slew set in OpenSTA; wire capacitances from the SPEF as capacitors to ground
.lib '${mos_lib}' ${mos_section}
.include '${cells}'
.temp ${temp}
.option reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15 method=gear

.param vdd=${vdd} ramp=${ramp} t_r=${t_r} t_f=${t_f}

VDD vdd 0 'vdd'
VSS vss 0 0
* held inputs
${ties}
VIN ${input} 0 pwl(0 0 't_r' 0 't_r+ramp' 'vdd' 't_f' 'vdd' 't_f+ramp' 0)

* the cells
${instances}

* wire capacitance per net
${wire_caps}
* the output load
CLOAD ${output} 0 ${load}

.tran ${tstep} ${t_stop} 0 ${tmax}

.control
run
* path delay: 50 % of the input to the output's first crossing after the input edge
meas tran delay_rise trig v(${input}) val=${v_in_th} rise=1 targ v(${output}) val=${v_out_th} cross=1 td=${t_r}
meas tran delay_fall trig v(${input}) val=${v_in_th} fall=1 targ v(${output}) val=${v_out_th} cross=1 td=${t_f}
${stage_measures}
meas tran vend_rise find v(${output}) at=${t_f}
meas tran vend_fall find v(${output}) at=${t_stop}
.endc
.end
