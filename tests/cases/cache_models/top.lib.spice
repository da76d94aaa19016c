* model library with two sections, the way the kit's combined file is laid out
.lib first
.include first.spice
.lib "shared.lib.spice" common
.endl first

.lib second
.include second.spice
.endl second
