* ============================================================================
* fingers.spice  Buffer drawn with split and mirrored fingers
* ============================================================================

.subckt sky130_fd_sc_hd__case_fingers A VGND VNB VPB VPWR X
* first stage, three NMOS and two PMOS fingers
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND A mid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 mid A VGND VNB sky130_fd_pr__nfet_01v8
+ w=420000u l=150000u
X3 VPWR A mid VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
* second stage, one device each
X5 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
