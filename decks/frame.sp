* etchar {{CELL}} {{VARIANT}} {{CORNER}}
{{MODELS}}
.include "{{NETLIST}}"
.temp {{TEMP}}

vvpwr vpwr 0 {{VDD}}
vvgnd vgnd 0 0
vvpb vpb 0 {{VDD}}
vvnb vnb 0 0
{{SOURCES}}
xcell {{PORTS}} {{SUBCKT}}
{{LOADS}}

.control
set num_threads=1
.endc
.end
