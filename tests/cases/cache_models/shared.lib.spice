* a library that the first section takes one section from
.lib common
.include common.spice
.endl common

.lib unused
.include unused.spice
.endl unused
