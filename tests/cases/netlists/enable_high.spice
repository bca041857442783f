* ============================================================================
* enable_high.spice  Three-state buffer with an active-high enable
* ============================================================================

* Z = A while TE is high, floating while TE is low
.subckt sky130_fd_sc_hd__case_ebuf_te A TE VGND VNB VPB VPWR Z
X0 a_ab# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_ab# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 a_teb# TE VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 a_teb# TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X4 a_up# a_teb# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Z a_ab# a_up# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Z a_ab# a_down# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 a_down# TE VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
