*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "not recorded"
*VENDOR "sortarc"
*PROGRAM "test case"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
out O

// one branch to u2:A, its resistor given from the load end
*D_NET out 12.5
*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*P out O
*I u2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 u1:Y 1.5
2 out:1 4
3 out 3
4 u2:A 4
*RES
1 u1:Y out:1 0.25
2 out:1 out 0.5
3 u2:A out:1 0.125
*END
