* ============================================================================
* errors.cdl  Schematics the CDL reader must refuse
* ============================================================================

.SUBCKT sky130_fd_sc_hd__case_garbled A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMIP1 Y A VPWR VPB m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__case_garbled

* a subcircuit call, which this reader does not flatten
.SUBCKT sky130_fd_sc_hd__case_instance A VGND VNB VPB VPWR Y
XI1 A VGND VNB VPB VPWR Y / sky130_fd_sc_hd__inv_1
.ENDS sky130_fd_sc_hd__case_instance

.SUBCKT sky130_fd_sc_hd__case_unknown_parameter A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 delvto=0.05
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_unknown_parameter

.SUBCKT sky130_fd_sc_hd__case_bad_width A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=wide l=0.15 mult=1
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_bad_width

.SUBCKT sky130_fd_sc_hd__case_wrong_ends A VGND VNB VPB VPWR Y
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_garbled
