* ============================================================================
* twins.cdl  Small cells drawn twice, against twins.spice
* ============================================================================

$ two-finger NAND2 as one card with m=2
.SUBCKT sky130_fd_sc_hd__case_twin A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=0.5 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 $ one finger
+ mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN0 Y A sndNA VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 sndNA B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__case_twin

.SUBCKT sky130_fd_sc_hd__case_wide_cdl A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=3 w=0.5 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN0 Y A sndNA VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 sndNA B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__case_wide_cdl

.SUBCKT sky130_fd_sc_hd__case_wide_spice A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=0.5 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN0 Y A sndNA VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1 sndNA B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS sky130_fd_sc_hd__case_wide_spice

.SUBCKT sky130_fd_sc_hd__case_nand_nor A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 VPWR A sndPA VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMP1 sndPA B Y VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN1 Y B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_nand_nor

$ enable polarity swapped, with the TE_B widths kept equal to the SPICE
.SUBCKT sky130_fd_sc_hd__case_tristate A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:I VNB:I VPB:I VPWR:I Z:O
MMIN1 te TE_B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
MMIP1 te TE_B VPWR VPB pfet_01v8_hvt m=1 w=1.42 l=0.15 mult=1
MMP0 sndPTE te VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMP1 Z A sndPTE VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMN0 Z A sndNTE VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN1 sndNTE TE_B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_tristate

.SUBCKT sky130_fd_sc_hd__case_port_order B A VGND VNB VPB VPWR Y
*.PININFO B:I A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
MMN0 Y A sndNA VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMN1 sndNA B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_port_order

$ inverter with no SPICE twin
.SUBCKT sky130_fd_sc_hd__case_only_cdl A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
.ENDS sky130_fd_sc_hd__case_only_cdl
