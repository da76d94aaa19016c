* A node with no DC path, which ngspice cannot solve
.subckt measure_broken A VGND VNB VPB VPWR Y
c1 A Y 1f
c2 Y floating 1f
.ends
