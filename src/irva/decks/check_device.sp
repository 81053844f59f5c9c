* Irva check: ${model} ${geometry} at ${mos_section}, ${temp} C, by operating points
* (a deck of its own: `.temp` here, where the tables deck sets `option temp`)
.lib '${mos_lib}' ${mos_section}
.temp ${temp}
Vg g 0 0
Vd d 0 0
Vs s 0 0
X1 d g s 0 ${model} ${geometry}
.control
set num_threads=1
set numdgt=12
${points}
.endc
.end
