* Irva device tables: ${model} ${geometry} at ${mos_section}
* Bulk at 0 V; every terminal held by an ideal source, so each current is the model's own
* at exactly the voltages asked (no Newton error in a bias). ${frame}
.lib '${mos_lib}' ${mos_section}
* abstol: ngspice's default 1 pA lets a sweep stop Newton with sub-pA currents tens of %
* off (a weak-inversion slope copy read 0.61 x its operating point); 1e-15 A resolves
* them (1e-16 A fails gmin and source stepping on a wide pmos). gmin: a sweep can leave
* the default 1e-12 S on the gate (Ig off by gmin x Vg); at 1e-15 S that is under 1.5 fA
.option abstol=1e-15 gmin=1e-15

* I-V: Id, Ig, Is over (Vg, Vd, Vs)
Vg g 0 0
Vd d 0 0
Vs s 0 0
X1 d g s 0 ${model} ${geometry}

* the channel's slope at Vd = Vs: two copies with the source ${delta_plus} V either side of
* the drain (-dId/dVs: what the drain junction and GIDL add to dId/dVd is not in it)
Vg2 g2 0 0
Vs2 s2 0 0
Vdp dp s2 0
Vdm dm s2 0
Vsp sp s2 ${delta_plus}
Vsm sm s2 ${delta_minus}
X2 dp g2 sp 0 ${model} ${geometry}
X3 dm g2 sm 0 ${model} ${geometry}

* what flows at Vd = Vs (no channel current: junctions, gate, GIDL), on a finer grid
Vg4 g4 0 0
Vs4 s4 0 0
Ed4 d4 0 s4 0 1
X4 d4 g4 s4 0 ${model} ${geometry}

* capacitances: three copies, copy k (d, g, s) with AC 1 V on its terminal k; every
* terminal through its own source, so C[j][k] = imag(-i(VC<k>_<j>)) / (2 pi f)
XCd cd_d cd_g cd_s cd_b ${model} ${geometry}
VCd_d cd_d 0 dc 0 ac 1
VCd_g cd_g 0 dc 0
VCd_s cd_s 0 dc 0
VCd_b cd_b 0 dc 0
XCg cg_d cg_g cg_s cg_b ${model} ${geometry}
VCg_d cg_d 0 dc 0
VCg_g cg_g 0 dc 0 ac 1
VCg_s cg_s 0 dc 0
VCg_b cg_b 0 dc 0
XCs cs_d cs_g cs_s cs_b ${model} ${geometry}
VCs_d cs_d 0 dc 0
VCs_g cs_g 0 dc 0
VCs_s cs_s 0 dc 0 ac 1
VCs_b cs_b 0 dc 0

.control
set num_threads=1
set filetype=binary
${iv_sweeps}
${cap_sweeps}
.endc
.end
