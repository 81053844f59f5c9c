* Irva leakage: ${cell}, one DC operating point per input state (decks/leakage_point.sp),
* each found by Newton from scratch (`op` starts from its initial junction voltages)
.lib '${mos_lib}' ${mos_section}
.include '${netlist}'
.temp ${temp}
* The operating point must come from Newton itself (a transient-op fallback leaves nA of
* capacitor current in the answer; Irva rejects it).
* abstol 1e-15 A is the convergence aid. Newton stops when every source's branch current
* changes by less than reltol x |I| + abstol, and that change does not settle much under
* 1e-16 A: with a source carrying under about 10 pA (an input's gates; most often an input at
* VDD drawing a few fA) Newton may never stop. Over the 2130 states of the 52 combinational
* kit cells at tt 1.20 V 25 C, ss 1.08 V and 1.35 V 125 C, ff 1.32 V and 1.65 V -40 C, abstol
* 1e-18 fell back on 151 states (at tt: and2_1/2, and3_1/2, and4_1/2, nand2_2, nand2b_2),
* 1e-17 on 97, 5e-17 on 27, 1e-16 and 1e-15 on none. At 1e-18, itl1 5000 and a `.nodeset` of
* every node from the converged point both still fell back (nand2_2 A high, B low: VA carries
* 5 fA), and a 1 Mohm load on VA converged with the same VDD and VSS currents. 1e-15 A is ten
* times the least that converged everywhere. The leakage it gives agrees per state within
* 5e-6 (the six printed digits) with a tighter solve (each input at VDD also loaded by 1 Mohm,
* whose current is taken back out; reltol 1e-6, vntol 1e-9, abstol 1e-18) on all 2130 states,
* within 7e-6 with abstol 1e-18 on the 1979 that converge both ways, and within 5e-6 with a
* 100 s transient at DC inputs on the 151 that did not.
* gmin 1e-15 S: at 1e-18 a state whose stack nodes hang on off devices only (a221oi_1 with
* A1 A2 B1 B2 high) gives a singular matrix; 1e-15 S moves under 1.2 fA per node, 1e-4 of a
* cell's leakage. reltol 1e-5: 1e-4 and 1e-3 give the same leakage within 7e-6 (tt, 426
* states); at abstol 1e-18, 1e-6 failed on irva_maj3 (A B high, C low), the same branch test.
.option reltol=1e-5 abstol=1e-15 gmin=1e-15

VDD vdd 0 ${vdd}
VSS vss 0 0
${input_sources}
XDUT ${ports} ${cell}

.control
${points}
.endc
.end
