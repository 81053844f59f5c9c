* Irva device tables: what flows in ${model} ${geometry} at Vd = Vs (no channel current:
* junctions, gate, GIDL), on a finer grid
.lib '${mos_lib}' ${mos_section}
.option abstol=${abstol} gmin=${gmin}
Vg4 g4 0 0
Vs4 s4 0 0
Ed4 d4 0 s4 0 1
X4 d4 g4 s4 0 ${model} ${geometry}
.end
