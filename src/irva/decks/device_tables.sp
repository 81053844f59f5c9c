* Irva device tables: ${model} ${geometry} at ${mos_section}
* One ngspice session, one circuit per sweep (`source`, then `remcirc`): each circuit holds
* only the copies its own sweep reads, because every `.dc` point and every `.ac` evaluates
* every device of the circuit (one circuit of all seven copies costs twice as much:
* bench/device_tables.py).
* Bulk at 0 V; every terminal held by an ideal source, so each current is the model's own
* at exactly the voltages asked (no Newton error in a bias). ${frame}
.control
set num_threads=1
set filetype=binary
set numdgt=12
source device_iv.sp
${iv_sweeps}
remcirc
source device_slope.sp
${slope_sweeps}
remcirc
source device_diagonal.sp
${diagonal_sweeps}
remcirc
${cap_sweeps}
.endc
.end
