*SPEF "IEEE 1481-1998"
*DESIGN "chain4"
*DATE "Irva test case"
*VENDOR "Irva"
*PROGRAM "Irva test case"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// Lumped wire capacitance per net, to ground, at the driver; 1 ohm ties the
// loads to it (OpenSTA drops a load pin the network does not reach).

*PORTS
a I
hi I
lo I
y O

*D_NET a 3.0
*CONN
*P a I
*I u1:A I
*CAP
1 a 3.0
*RES
1 a u1:A 1.0
*END

*D_NET n1 5.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 5.0
*RES
1 u1:Y u2:A 1.0
*END

*D_NET n2 8.0
*CONN
*I u2:Y O
*I u3:A1 I
*CAP
1 u2:Y 8.0
*RES
1 u2:Y u3:A1 1.0
*END

*D_NET n3 12.0
*CONN
*I u3:Y O
*I u4:A I
*CAP
1 u3:Y 12.0
*RES
1 u3:Y u4:A 1.0
*END

*D_NET n4 4.0
*CONN
*I u4:Y O
*I u5:B1 I
*CAP
1 u4:Y 4.0
*RES
1 u4:Y u5:B1 1.0
*END

*D_NET n5 15.0
*CONN
*I u5:Y O
*I u6:B I
*CAP
1 u5:Y 15.0
*RES
1 u5:Y u6:B 1.0
*END

*D_NET y 6.0
*CONN
*I u6:Y O
*P y O
*CAP
1 u6:Y 6.0
*RES
1 u6:Y y 1.0
*END

*D_NET hi 4.0
*CONN
*P hi I
*I u2:B I
*I u3:A2 I
*I u6:A I
*CAP
1 hi 4.0
*RES
1 hi u2:B 1.0
2 hi u3:A2 1.0
3 hi u6:A 1.0
*END

*D_NET lo 4.0
*CONN
*P lo I
*I u3:B1 I
*I u5:A1 I
*I u5:A2 I
*CAP
1 lo 4.0
*RES
1 lo u3:B1 1.0
2 lo u5:A1 1.0
3 lo u5:A2 1.0
*END
