* ============================================================================
* parasitics.spice  Inverters with the parasitic cards of an extracted netlist
* ============================================================================
* Written for the reader tests in the form Magic's ext2spice gives: split
* nets joined by resistors, coupling and ground capacitors, and `$` comments.

* Split nets: A reaches its gates through A.n0, and Y is split at both drains
.subckt sky130_fd_sc_hd__case_rc A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n0 120.5
R1 A.n0 A.t0 80.25
R2 A.n0 A.t1 80.25
R3 Y.t0 Y.n0 15.1
R4 Y.n0 Y 12.3
R5 Y.t1 Y.n0 9.7
C0 A Y 0.25f
C1 Y VNB 0.5f $ **FLOATING
C2 A.n0 VNB 1.25f
.ends

* Two ports joined through a resistor
.subckt sky130_fd_sc_hd__case_joined A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A Y 100
.ends

* A capacitor card with a parameter in place of its value
.subckt sky130_fd_sc_hd__case_garbled_c A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y VNB c=1f
.ends

* A negative resistor
.subckt sky130_fd_sc_hd__case_negative_r A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 Y Y.n0 -5
.ends

* An internal net split in two whose parts share no name: the shortest is kept
.subckt sky130_fd_sc_hd__case_internal A VGND VNB VPB VPWR X
X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 midnet A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X midnet VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 mid midnet 30
.ends
