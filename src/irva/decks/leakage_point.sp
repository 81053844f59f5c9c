* point ${point}: ${state}
${point_start}
${input_values}
op
* print all: node voltages and each source's current: vdd#branch, vss#branch, one per input
print all
destroy all
${point_end}
