*SPEF "IEEE 1481-1998"
*DESIGN "chain5"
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

*D_NET n1 6.0
*CONN
*I u1:X O
*I u2:S I
*CAP
1 u1:X 6.0
*RES
1 u1:X u2:S 1.0
*END

*D_NET n2 9.0
*CONN
*I u2:X O
*I u3:B1 I
*CAP
1 u2:X 9.0
*RES
1 u2:X u3:B1 1.0
*END

*D_NET n3 5.0
*CONN
*I u3:Y O
*I u4:B I
*CAP
1 u3:Y 5.0
*RES
1 u3:Y u4:B 1.0
*END

*D_NET n4 7.0
*CONN
*I u4:Y O
*I u5:A I
*CAP
1 u4:Y 7.0
*RES
1 u4:Y u5:A 1.0
*END

*D_NET y 12.0
*CONN
*I u5:X O
*P y O
*CAP
1 u5:X 12.0
*RES
1 u5:X y 1.0
*END

*D_NET hi 6.0
*CONN
*P hi I
*I u1:B I
*I u2:A1 I
*I u3:A2 I
*I u3:B2 I
*CAP
1 hi 6.0
*RES
1 hi u1:B 1.0
2 hi u2:A1 1.0
3 hi u3:A2 1.0
4 hi u3:B2 1.0
*END

*D_NET lo 6.0
*CONN
*P lo I
*I u2:A0 I
*I u3:A1 I
*I u3:C1 I
*I u4:A I
*I u4:C I
*I u4:D I
*CAP
1 lo 6.0
*RES
1 lo u2:A0 1.0
2 lo u3:A1 1.0
3 lo u3:C1 1.0
4 lo u4:A 1.0
5 lo u4:C 1.0
6 lo u4:D 1.0
*END
