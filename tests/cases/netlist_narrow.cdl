.SUBCKT netlist_narrow A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A n1 VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265
MMN2 n1 B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
MMP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=0.36 l=0.15 mult=1 sa=0.265
.ENDS netlist_narrow
