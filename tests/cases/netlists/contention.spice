* ============================================================================
* contention.spice  Mirror majority gate, clean and with a wrong device
* ============================================================================

* inverting majority on mn, then an output inverter
.subckt sky130_fd_sc_hd__case_maj3 A B C VGND VNB VPB VPWR X
X0 mn A d1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 d1 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 mn A d2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 d2 C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 mn B d3 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 d3 C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 VPWR A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 u1 B mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 VPWR A u2 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 u2 C mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 VPWR B u3 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X11 u3 C mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 X mn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 X mn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* X8 built as an NMOS, so the !A&!C branch conducts as A&!C: mn floats at
* A=0 B=1 C=0 and is fought over at A=1 B=1 C=0, and the output is X at both
.subckt sky130_fd_sc_hd__case_maj3_contention A B C VGND VNB VPB VPWR X
X0 mn A d1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 d1 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 mn A d2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 d2 C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 mn B d3 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 d3 C VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 VPWR A u1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 u1 B mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 VPWR A u2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X9 u2 C mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 VPWR B u3 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X11 u3 C mn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 X mn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X13 X mn VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
