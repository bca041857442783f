* ============================================================================
* tristate_known_cap.spice  Three-state inverter with 100 fF on its output
* ============================================================================

* The cell reader takes transistor cards only, so the known capacitor stands
* outside the subcircuit on the deck's output node, which every deck names
* after the pin (z).
cknown z 0 100f

* inverter with an active-low enable, Z = !A when TE_B is 0
.subckt sky130_fd_sc_hd__case_einv A TE_B VGND VNB VPB VPWR Z
X0 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 pmid TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 Z A pmid VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X4 Z A nmid VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 nmid te VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
