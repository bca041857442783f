* ============================================================================
* twins.spice  Small cells drawn twice, against twins.cdl
* ============================================================================

* two-finger NAND2, equal to its CDL twin
.subckt sky130_fd_sc_hd__case_twin A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A a_mid# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_mid# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A PMOS 1 um here, 1.5 um in the CDL
.subckt sky130_fd_sc_hd__case_wide_cdl A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=500000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A a_mid# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_mid# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* A PMOS 1.5 um here, 1 um in the CDL
.subckt sky130_fd_sc_hd__case_wide_spice A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=750000u l=150000u
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A a_mid# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 a_mid# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* NAND2 here, NOR2 of equal widths in the CDL
.subckt sky130_fd_sc_hd__case_nand_nor A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_mid# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_mid# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* inverting three-state buffer, enabled at TE_B=0
.subckt sky130_fd_sc_hd__case_tristate A TE_B VGND VNB VPB VPWR Z
X0 a_te# TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.07e+06u l=150000u
X1 a_te# TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 a_up# TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Z A a_up# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Z A a_down# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 a_down# a_te# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* NAND2 with A before B, listed B first in the CDL
.subckt sky130_fd_sc_hd__case_port_order A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A a_mid# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_mid# B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* inverter with no CDL twin
.subckt sky130_fd_sc_hd__case_only_spice A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
