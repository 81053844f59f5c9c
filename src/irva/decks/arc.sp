* Irva arc transients: ${cell} ${related_pin} -> ${pin}, side inputs ${state}
* Two copies of the cell, each from its own DC operating point: in copy 1 the input
* rises at t_r (the output moves ${out_after_rise}), in copy 2 it falls at t_r (the output
* moves ${out_after_fall}). Each copy has its own supplies and load, so neither edge starts
* from what the other left behind (a stack's floating node takes microseconds to settle).
* One session runs every (slew, load) point of the table (decks/arc_point.sp): each point
* alters the loads and the input ramps and runs its own transient from its own DC point.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* the transient's options: characterize.transient_options
.option ${options}

.param vdd=${vdd}

${side_sources}
* copy 1: input rising
VDD_1 vdd_1 0 'vdd'
VSS_1 vss_1 0 0
VIN_1 in_1 0 pwl(0 0 1e-9 'vdd')
XDUT_1 ${ports_1} ${cell}
* the load through a 0 V source, so its current and energy are measured
VLOAD_1 out_1 outc_1 0
CLOAD_1 outc_1 0 1e-15
* copy 2: input falling
VDD_2 vdd_2 0 'vdd'
VSS_2 vss_2 0 0
VIN_2 in_2 0 pwl(0 'vdd' 1e-9 0)
XDUT_2 ${ports_2} ${cell}
VLOAD_2 out_2 outc_2 0
CLOAD_2 outc_2 0 1e-15
* Integrators: the charge through each copy's supplies and input, in pC, each the voltage
* of a 1 pF capacitor that the transient integrates with its own formula and steps. A sum
* of the current's samples (`meas integ`) misses what the integration formula puts between
* them: at 0.3 pF that is 1e-4 of the supply charge, 2 % of the internal energy, and it
* grows with the step. (A 1 F capacitor ill-conditions the matrix at a breakpoint's tiny
* first step: "timestep too small".) `.ic` holds each at 0 V while the DC point is found
* (a capacitor alone leaves its node floating there).
FQVDD_1 0 sum_vdd_1 VDD_1 1
CQVDD_1 sum_vdd_1 0 1e-12
FQVSS_1 0 sum_vss_1 VSS_1 1
CQVSS_1 sum_vss_1 0 1e-12
FQIN_1 0 sum_in_1 VIN_1 1
CQIN_1 sum_in_1 0 1e-12
FQVDD_2 0 sum_vdd_2 VDD_2 1
CQVDD_2 sum_vdd_2 0 1e-12
FQVSS_2 0 sum_vss_2 VSS_2 1
CQVSS_2 sum_vss_2 0 1e-12
FQIN_2 0 sum_in_2 VIN_2 1
CQIN_2 sum_in_2 0 1e-12
.ic v(sum_vdd_1)=0 v(sum_vss_1)=0 v(sum_in_1)=0 v(sum_vdd_2)=0 v(sum_vss_2)=0 v(sum_in_2)=0

.control
${points}
.endc
.end
