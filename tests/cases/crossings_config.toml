[[corner]]
name = "fs_3v135_m40c"
process = "fs"
vdd = 3.135
temp = -40
params = {vref = 1.8, vcore = 1.6}

[[bench]]
name = "loadreg"
deck = "benches/loadreg.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "driver"
deck = "benches/driver.sp"

[[spec]]
name = "load_regulation"
figure = "loadreg.delta_mv"
max = 10
unit = "mV"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 55
unit = "deg"
at = {iload = ["0.1m", "1m", "10m"]}

[[spec]]
name = "amp_reach"
figure = "amp.top_mv"
max = 150
unit = "mV"

[[spec]]
name = "driver_headroom"
figure = "driver.headroom_mv"
min = 0
unit = "mV"

[[spec]]
name = "driver_mismatch"
figure = "driver.headroom_mv"
min = 0
unit = "mV"
samples = 10

[[spec]]
name = "loop_gain"
figure = "stability.dc_gain_db"
unit = "dB"
at = {iload = ["0.1m", "1m", "10m"]}
stretch = true
