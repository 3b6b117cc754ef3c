kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vref = 1.8, vcore = 1.8}

[[corner]]
name = "slow"
process = "ss"
vdd = 3.135
temp = -40
res = "high"
cap = "high"
params = {vref = 1.8, vcore = 1.6}

[[spec]]
name = "trimmed"
figure = "wake.error_mv"
min = -15
max = 15
unit = "mV"
about = "output minus vref after the trim"
samples = 2

[[spec]]
name = "trimmed_stretch"
figure = "wake.error_mv"
min = -8
max = 8
unit = "mV"
about = "stretch goal for the trimmed output"
samples = 2
stretch = true

[[spec]]
name = "untrimmed"
figure = "wake.untrimmed_mv"
unit = "mV"
about = "output minus vref before the search, reported"
samples = 2
stretch = true

[[spec]]
name = "load_regulation"
figure = "loadreg.delta_mv"
max = 10
unit = "mV"
about = "static output change from 0.1 to 10 mA"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 55
unit = "deg"
about = "loop phase margin"
at = {iload = ["0.1m", "10m"]}

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 2.5
unit = "mV"
about = "input offset sigma"
samples = 30
statistic = "sigma"

[[spec]]
name = "model_agreement"
figure = "model.loadreg_error_mv"
max = 3
unit = "mV"
about = "model against the transistors"

[[spec]]
name = "flow_hold"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
about = "worst hold slack"
