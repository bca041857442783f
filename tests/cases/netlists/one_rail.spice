* ============================================================================
* one_rail.spice  Outputs that no input vector drives to one rail
* ============================================================================

* a lone pull-down, so Y is 0 or floating and never rises
.subckt sky130_fd_sc_hd__case_pull_down_only A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* a lone pull-up, so Y is 1 or floating and never falls
.subckt sky130_fd_sc_hd__case_pull_up_only A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* a pull-up on !A&A, from a PMOS on A in series with one on its inverse,
* which has a channel path to VPWR that no vector turns on
.subckt sky130_fd_sc_hd__case_pull_up_blocked A VGND VNB VPB VPWR Y
X0 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 VPWR A M VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 M AN Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
