* ============================================================================
* tristate.spice  Small three-state inverters for the three-state jobs
* ============================================================================

* inverter with an active-low enable, Z = !A when TE_B is 0
.subckt sky130_fd_sc_hd__case_einv A TE_B VGND VNB VPB VPWR Z
X0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Z A pmid VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Z A nmid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 nmid te VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* the same inverter with a PMOS whose gate is tied to VGND, always on from Z
* to VPWR, so that the cell keeps driving Z after it is disabled
.subckt sky130_fd_sc_hd__case_einv_pull A TE_B VGND VNB VPB VPWR Z
X0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Z A pmid VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Z A nmid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 nmid te VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 Z VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
