datasheet case: a bench of the loop around the core
.include spice/dtr_core.spice
.end
