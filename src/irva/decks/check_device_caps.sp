* Irva check: ${model} ${geometry} at ${mos_section}, ${temp} C: the terminal capacitances
* by a direct single-frequency .ac at each point (a deck of its own, `.temp` here).
* Copy k (d, g, s) has AC 1 V on its terminal k; C[j][k] = imag(-i(VK<k>_<j>)) / (2 pi f).
.lib '${mos_lib}' ${mos_section}
.temp ${temp}
XKd kd_d kd_g kd_s kd_b ${model} ${geometry}
VKd_d kd_d 0 dc 0 ac 1
VKd_g kd_g 0 dc 0
VKd_s kd_s 0 dc 0
VKd_b kd_b 0 dc 0
XKg kg_d kg_g kg_s kg_b ${model} ${geometry}
VKg_d kg_d 0 dc 0
VKg_g kg_g 0 dc 0 ac 1
VKg_s kg_s 0 dc 0
VKg_b kg_b 0 dc 0
XKs ks_d ks_g ks_s ks_b ${model} ${geometry}
VKs_d ks_d 0 dc 0
VKs_g ks_g 0 dc 0
VKs_s ks_s 0 dc 0 ac 1
VKs_b ks_b 0 dc 0
.control
set num_threads=1
set filetype=binary
set appendwrite
${points}
.endc
.end
