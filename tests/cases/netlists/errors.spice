* ============================================================================
* errors.spice  Subcircuits the reader and analysis must refuse
* ============================================================================

.subckt sky130_fd_sc_hd__case_garbled A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB w=1e+06u
.ends

.subckt sky130_fd_sc_hd__case_unknown_model A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__res_generic_po w=1e+06u l=150000u
.ends

.subckt nokit__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* cross-coupled inverters, a stage loop
.subckt sky130_fd_sc_hd__case_latch A VGND VNB VPB VPWR Q
X0 VGND A Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND Q QN VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR Q QN VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND QN Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR QN Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* pull-up on !A and pull-down on B, so both conduct at A=0 B=1
.subckt sky130_fd_sc_hd__case_contention A B VGND VNB VPB VPWR Y
X0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
