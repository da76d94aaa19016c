* A drives Y through 10 kohm; with the deck's 10 fF load RC is 100 ps
.subckt measure_rc A VGND VNB VPB VPWR Y
r1 A Y 10k
.ends
