* Irva pin charge: ${cell}, pin ${pin} driven by a linear ramp, the other held pins ${state}
* Two copies of the cell, each from its own DC operating point: in copy 1 the pin rises at
* t_r, in copy 2 it falls at t_r. The charge the pin's source delivers is read off an
* integrator, as in decks/arc.sp: a 1 pF capacitor fed by a current-controlled source that
* copies the source's current, which the transient integrates with its own formula and
* steps, held at 0 V by `.ic` while the DC point is found.
* One session runs every slew (decks/arcless_pin_point.sp): each point alters the ramps and
* runs its own transient from its own DC point.
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* the transient's options: characterize.ARC_STEP, the arcs' step rule
.option ${options}

.param vdd=${vdd}

${held_sources}
* copy 1: the pin rising
VDD_1 vdd_1 0 'vdd'
VSS_1 vss_1 0 0
VIN_1 in_1 0 pwl(0 0 1e-9 'vdd')
XDUT_1 ${ports_1} ${cell}
* copy 2: the pin falling
VDD_2 vdd_2 0 'vdd'
VSS_2 vss_2 0 0
VIN_2 in_2 0 pwl(0 'vdd' 1e-9 0)
XDUT_2 ${ports_2} ${cell}
FQIN_1 0 sum_in_1 VIN_1 1
CQIN_1 sum_in_1 0 1e-12
FQIN_2 0 sum_in_2 VIN_2 1
CQIN_2 sum_in_2 0 1e-12
.ic v(sum_in_1)=0 v(sum_in_2)=0

.control
${points}
.endc
.end
