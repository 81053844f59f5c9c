* Irva device tables: the channel's slope of ${model} ${geometry} at Vd = Vs, from two
* copies with the source ${delta_plus} V either side of the drain (-dId/dVs: what the drain
* junction and GIDL add to dId/dVd is not in it)
.lib '${mos_lib}' ${mos_section}
.option abstol=${abstol} gmin=${gmin}
Vg2 g2 0 0
Vs2 s2 0 0
Vdp dp s2 0
Vdm dm s2 0
Vsp sp s2 ${delta_plus}
Vsm sm s2 ${delta_minus}
X2 dp g2 sp 0 ${model} ${geometry}
X3 dm g2 sm 0 ${model} ${geometry}
.end
