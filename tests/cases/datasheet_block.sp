datasheet case: a bench of one block
.include spice/dtr_comparator.spice
.end
