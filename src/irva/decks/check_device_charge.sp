* Irva capacitance check, independent of the AC table: one bias point, transient.
* ${model} ${geometry}, bulk 0, bias vg=${vg} vd=${vd} vs=${vs} (device frame, volts).
* Copy k (k = d, g, s) holds every terminal at the bias but terminal k, which goes
*   V0-dv/2 (hold th) -> ramp tr -> V0+dv/2 (hold th) -> ramp tr -> V0-dv/2 (hold th).
* Window U = [th/2, th+tr+th/2] (up), window N = [th+tr+th/2, 2th+2tr+th/2] (down):
* both are half-hold low + ramp + half-hold high, so the conduction charge is the same in
* both and cancels, and the gate-resistance lag has settled at the window ends (th >> RC).
*   C[j][k] = (QU_jk - QN_jk) / (2 dv),  Q = integral of the current INTO terminal j
* (minus its source current), integrated by signoff/devices.py from check.raw (full precision;
* .meas results carry 7 digits only, too few for the conduction charge to cancel).
.lib '${mos_lib}' ${mos_section}
.temp ${temp}
.option reltol=1e-5 abstol=1e-14 vntol=1e-8 method=trap
.param vg=${vg} vd=${vd} vs=${vs} dv=${dv} tr=${tr} th=${th}
.param t1='th' t2='th+tr' t3='2*th+tr' t4='2*th+2*tr' t5='3*th+2*tr'
.param lo='-dv/2' hi='dv/2'

XKd kd_d kd_g kd_s kd_b ${model} ${geometry}
VKd_d kd_d 0 pwl(0 'vd+lo' 't1' 'vd+lo' 't2' 'vd+hi' 't3' 'vd+hi' 't4' 'vd+lo' 't5' 'vd+lo')
VKd_g kd_g 0 'vg'
VKd_s kd_s 0 'vs'
VKd_b kd_b 0 0
XKg kg_d kg_g kg_s kg_b ${model} ${geometry}
VKg_d kg_d 0 'vd'
VKg_g kg_g 0 pwl(0 'vg+lo' 't1' 'vg+lo' 't2' 'vg+hi' 't3' 'vg+hi' 't4' 'vg+lo' 't5' 'vg+lo')
VKg_s kg_s 0 'vs'
VKg_b kg_b 0 0
XKs ks_d ks_g ks_s ks_b ${model} ${geometry}
VKs_d ks_d 0 'vd'
VKs_g ks_g 0 'vg'
VKs_s ks_s 0 pwl(0 'vs+lo' 't1' 'vs+lo' 't2' 'vs+hi' 't3' 'vs+hi' 't4' 'vs+lo' 't5' 'vs+lo')
VKs_b ks_b 0 0

.tran ${tstep} ${tstop} 0 ${tstep}

.control
set filetype=binary
run
write check.raw i(vkd_d) i(vkd_g) i(vkd_s) i(vkd_b) i(vkg_d) i(vkg_g) i(vkg_s) i(vkg_b) i(vks_d) i(vks_g) i(vks_s) i(vks_b)
.endc
.end
