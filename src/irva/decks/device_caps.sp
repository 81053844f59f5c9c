* Irva device tables: the capacitances of ${model} ${geometry}. Three copies, copy k
* (d, g, s) with AC 1 V on its terminal k; every terminal through its own source, so
* C[j][k] = imag(-i(VC<k>_<j>)) / (2 pi f)
.lib '${mos_lib}' ${mos_section}
.option abstol=${abstol} gmin=${gmin}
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
.end
