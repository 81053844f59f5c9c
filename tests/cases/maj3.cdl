* Irva test case: a majority-3 cell in static CMOS, written for the tests.
*   Y = A*B + A*C + B*C
* First stage: mirror-style inverting majority on net MB; second stage: an inverter.
* The netlist exercises the CDL reader: *.PININFO, `+` continuation lines,
* `$` end-of-line comments, SI suffixes, `ng` and `m`.

.SUBCKT irva_maj3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
* pull-down of MB: A*B + C*(A+B)
MN0 MB A nx1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nx1 B VSS VSS sg13_lv_nmos m=1 w=740.00n
+ l=130.00n ng=1                                       $ continued on this line
MN2 nx2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 nx2 B VSS VSS sg13_lv_nmos m=1 w=740n l=130n ng=1  $ a `$` comment
MN4 MB C nx2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* pull-up of MB: !A*!B + !C*(!A+!B)
MP0 MB A px1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 px1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 px2 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 px2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 MB C px2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverter: two fingers, and m=2 on the pmos
MN5 Y MB VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP5 Y MB VDD VDD sg13_lv_pmos
+ m=2
+ w = 1.12u l = 130.00n ng=2
.ENDS

* A second cell in the same file, so that the reader must pick the right one.
.SUBCKT irva_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
