datasheet case: a bench of the whole converter
.include spice/dtr_top.spice
.end
