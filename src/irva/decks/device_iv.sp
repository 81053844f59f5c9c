* Irva device tables, I-V: Id, Ig, Is of ${model} ${geometry} over (Vg, Vd, Vs)
.lib '${mos_lib}' ${mos_section}
* abstol: ngspice's default 1 pA lets a sweep stop Newton with sub-pA currents tens of %
* off (a weak-inversion slope copy read 0.61 x its operating point); 1e-15 A resolves
* them (1e-16 A fails gmin and source stepping on a wide pmos). gmin: a sweep can leave
* the default 1e-12 S on the gate (Ig off by gmin x Vg); at 1e-15 S that is under 1.5 fA
.option abstol=${abstol} gmin=${gmin}
Vg g 0 0
Vd d 0 0
Vs s 0 0
X1 d g s 0 ${model} ${geometry}
.end
