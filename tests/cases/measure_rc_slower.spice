* A drives Y through 80 kohm; with the deck's 10 fF load RC is 800 ps
.subckt measure_rc_slower A VGND VNB VPB VPWR Y
r1 A Y 80k
.ends
