* ============================================================================
* wrong_level.spice  Levels passed by a device of the wrong kind
* ============================================================================

* Y = A, pulled up by the NMOS X2 alone
.subckt sky130_fd_sc_hd__case_nmos_pull_up A VGND VNB VPB VPWR Y
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y AN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* Y = A, pulled down by the PMOS X3 alone
.subckt sky130_fd_sc_hd__case_pmos_pull_down A VGND VNB VPB VPWR Y
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR AN Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* Y = A, pulled up by the NMOS X2 beside the PMOS X4, which conducts at
* every vector that X2 does, so the level is full
.subckt sky130_fd_sc_hd__case_nmos_beside_pmos A VGND VNB VPB VPWR Y
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y AN VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR AN Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
