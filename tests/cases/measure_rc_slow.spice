* A drives Y through 20 kohm; with the deck's 10 fF load RC is 200 ps
.subckt measure_rc_slow A VGND VNB VPB VPWR Y
r1 A Y 20k
.ends
