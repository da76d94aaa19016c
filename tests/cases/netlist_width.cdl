.SUBCKT netlist_width A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMN1 Y A VGND VNB nfet_01v8 m=1 w=abc l=0.15
.ENDS netlist_width
