* ============================================================================
* inner_fight.spice  Contention on an inner node that no output shows
* ============================================================================

* N has a pull-up on !B and a pull-down on A | B, so both conduct at
* A=1 B=0. Y = !(N | A) holds 0 at A=1 whatever N is, so Y = !A&B.
.subckt sky130_fd_sc_hd__case_inner_fight A B VGND VNB VPB VPWR Y
X0 VPWR B N VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 N B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR N M VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 M A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
