* A 5 fF capacitor on A; Y is held low so that the deck finds it at a rail
.subckt measure_capacitor A VGND VNB VPB VPWR Y
c1 A VGND 5f
r1 Y VGND 1k
.ends
