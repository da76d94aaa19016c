* An ideal inverter behind the same 10 kohm, so the output falls on a rising input
.subckt measure_rc_inverting A VGND VNB VPB VPWR Y
e1 inverted VGND VPWR A 1
r1 inverted Y 10k
.ends
