* a section that includes a file that does not exist
.lib tt
.include cache_nothing_here.spice
.endl tt
