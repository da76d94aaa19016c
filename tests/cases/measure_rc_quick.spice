* A drives Y through 9.5 kohm; with the deck's 10 fF load RC is 95 ps
.subckt measure_rc_quick A VGND VNB VPB VPWR Y
r1 A Y 9.5k
.ends
