include = "tests/cases/datasheet_limits.toml"
name = "sheet"

[[cell]]
name = "dtr_core"
layout = "build/layout/dtr_core.gds"
extracted = "build/extracted/dtr_core_merged.spice"

[[bench]]
name = "wake"
deck = "tests/cases/datasheet_top.sp"

[[bench]]
name = "loadreg"
deck = "tests/cases/datasheet_core.sp"

[[bench]]
name = "stability"
deck = "tests/cases/datasheet_core.sp"

[[bench]]
name = "comparator"
deck = "tests/cases/datasheet_block.sp"

[[spec]]
name = "comparator_mean"
figure = "comparator.mean_mv"
min = -1
max = 1
unit = "mV"
about = "systematic input offset"
