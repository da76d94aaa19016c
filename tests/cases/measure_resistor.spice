* 1 Mohm from VPWR and 2 Mohm from VPB: 3.24 uW and 1.62 uW at 1.8 V; Y follows A
.subckt measure_resistor A VGND VNB VPB VPWR Y
r1 VPWR VGND 1meg
r2 VPB VNB 2meg
r3 A Y 1k
.ends
