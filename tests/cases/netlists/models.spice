* ============================================================================
* models.spice  Cells naming device models the kit lacks or keeps apart
* ============================================================================

* inverter with a PMOS model that no model file defines
.subckt sky130_fd_sc_hd__case_madeup A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_madeup w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* inverter with the PMOS of the legacy corner files
.subckt sky130_fd_sc_hd__case_legacy A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_mvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* pull-down of NMOS only, for the case model library
.subckt sky130_fd_sc_hd__case_nmos A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
