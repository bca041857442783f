* ============================================================================
* pass_gate.spice  Transmission gates that pass an input pin to a node
* ============================================================================

* S and its inverse SN open a transmission gate from input A to output Y
.subckt sky130_fd_sc_hd__case_pass_output A S VGND VNB VPB VPWR Y
X0 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 A S Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 A SN Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

* the same gate passes A to node N, the input of an output inverter
.subckt sky130_fd_sc_hd__case_pass_node A S VGND VNB VPB VPWR Y
X0 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 A S N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 A SN N VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Y N VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* the same gate passes A onto Y, which a three-state inverter of B drives
* while S is 0
.subckt sky130_fd_sc_hd__case_pass_driven A B S VGND VNB VPB VPWR Y
X0 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 A S Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 A SN Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 VPWR B M1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 M1 S Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 Y SN M2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 M2 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
