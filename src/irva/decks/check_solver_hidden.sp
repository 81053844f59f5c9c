* Irva solver check: ${cell}, hidden power of ${related_pin} ${in_edge}, side inputs ${state}, slew ${slew} s, load ${load} F on every output
* One point of one hidden-power event (an input edge that moves no output), by ngspice on
* the kit's models, measured in batch mode with .measure: the reference the solver's
* transient is held to (signoff/solver_check.py). The window of the supply charges is the
* solver's run (0 to ${t_stop} s).
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
.option ${options}

VDD vdd 0 ${vdd}
VSS vss 0 0
VIN in 0 pwl(0 ${v_from} ${t0} ${v_from} ${t1} ${v_to})
${side_sources}
XDUT ${ports} ${cell}
${loads}

.tran ${tstep} ${t_stop} 0 ${tmax}

.measure tran t_in when v(in)=${v_in} ${in_dir}=1
.measure tran q_vdd integ i(vdd) from=0 to=${t_stop}
.measure tran q_vss integ i(vss) from=0 to=${t_stop}
.end
