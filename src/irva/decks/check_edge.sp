* Irva independent check: ${cell}, input ${related_pin}, ${what}
* Each instance below is its own copy of the cell with its own supplies and sources:
* one input edge, starting from the DC operating point (no initial conditions).
* The waveforms are written to ${waves} and measured outside ngspice.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* this check's numerics: independent.ARC_OPTIONS, HIDDEN_OPTIONS
.option ${options}

${instances}

.tran ${tstep} ${t_stop} 0 ${tmax}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* a run that takes more time points than this stops short of its end: an error
* (independent.reached_end), never a result
stop after ${max_points}
run
wrdata ${waves} ${vectors}
.endc
.end
