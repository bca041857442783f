* ============================================================================
* bridge.spice  Complex gate with bridged pull-up and pull-down
* ============================================================================
* Y = !(A&D | B&E | A&C&E | B&C&D). Device XN3 (gate C) joins the two NMOS
* branches and XP3 joins the two PMOS branches, so neither network reduces
* by series-parallel rules.

.subckt sky130_fd_sc_hd__case_bridge A B C D E VGND VNB VPB VPWR Y
* pull-down bridge
XN1 Y    A n1   VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
XN2 Y    B n2   VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
XN3 n1   C n2   VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
XN4 n1   D VGND VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
XN5 n2   E VGND VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
* pull-up bridge
XP1 VPWR A p1   VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u  l=150000u
XP2 p1   B Y    VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u  l=150000u
XP3 p1   C p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u  l=150000u
XP4 VPWR D p2   VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u  l=150000u
XP5 p2   E Y    VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u  l=150000u
.ends
