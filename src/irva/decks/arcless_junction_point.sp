* point ${point}: ${pin} at ${v} V
alter @vin[dc] = ${v}
op
* every diode's charge (C, on its anode) at this operating point
show d : charge
destroy all
