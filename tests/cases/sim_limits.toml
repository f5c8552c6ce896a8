# VCO pair specification: corners and rows
kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.9
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.1
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 0.9
temp = -40

[[corner]]
name = "fs_cold"
process = "fs"
vdd = 0.9
temp = -40

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.1
temp = 85

[[corner]]
name = "ff_hot_low"                # fast and hot at low supply, passives high
process = "ff"
vdd = 0.9
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ss_cold_high"              # slow and cold at high supply, passives low
process = "ss"
vdd = 1.1
temp = -40
res = "low"
cap = "low"

# BINDING ROWS
[[spec]]
name = "f0_a"
figure = "freq.f0_a_mhz"
min = 4
max = 16
unit = "MHz"
about = "VCO A frequency with V_int = V_prop = 0.5 V"

[[spec]]
name = "f0_b"
figure = "freq.f0_b_mhz"
min = 4
max = 16
unit = "MHz"
about = "VCO B frequency with V_int = V_prop = 0.5 V"

[[spec]]
name = "nonlinearity_a"
figure = "tune.nonlin_a_pct"
max = 1
unit = "% of span"
about = "VCO A, V_int from 0.45 to 0.55 V, largest distance from the end-point line"

[[spec]]
name = "nonlinearity_b"
figure = "tune.nonlin_b_pct"
max = 1
unit = "% of span"
about = "VCO B, V_int from 0.45 to 0.55 V, largest distance from the end-point line"

[[spec]]
name = "current_a"
figure = "freq.idd_a_ua"
max = 40
unit = "uA"
about = "VCO A supply current, bias and buffer included"

[[spec]]
name = "current_b"
figure = "freq.idd_b_ua"
max = 40
unit = "uA"
about = "VCO B supply current, bias and buffer included"

[[spec]]
name = "psr"
figure = "supply.psr_db"
min = 36
unit = "dB"
about = "20log(dVDD / (d(f_a - f_b) / Kvco)), controls from VDD dividers, VDD stepped from 0.9 to 1.1 V whatever the corner's own supply"

[[spec]]
name = "psr_mc"
figure = "supply.psr_pass"
samples = 20
statistic = "mean"
min = 0.9
corners = ["tt"]
reason = "the specification asks for 90% of typical-corner Monte Carlo samples"
about = "share of samples whose psr figure meets the psr row"

[[spec]]
name = "startup_a"
figure = "start.t_start_a_us"
max = 2
samples = 20
corners = ["ss_cold"]
reason = "the specification sets start-up at 0.9 V, SS, -40 C"
unit = "us"

[[spec]]
name = "startup_b"
figure = "start.t_start_b_us"
max = 2
samples = 20
corners = ["ss_cold"]
reason = "the specification sets start-up at 0.9 V, SS, -40 C"
unit = "us"

[[spec]]
name = "duty_a"
figure = "start.duty_a_pct"
min = 40
max = 60
samples = 20
corners = ["ss_cold"]
reason = "the specification sets start-up at 0.9 V, SS, -40 C"
unit = "%"
about = "buffered output A, measured after start-up"

[[spec]]
name = "duty_b"
figure = "start.duty_b_pct"
min = 40
max = 60
samples = 20
corners = ["ss_cold"]
reason = "the specification sets start-up at 0.9 V, SS, -40 C"
unit = "%"
about = "buffered output B, measured after start-up"

[[spec]]
name = "area"
figure = "vco_pair.area_um2"
max = 20000
unit = "um2"

# STRETCH ROWS
[[spec]]
name = "phase_noise"
figure = "pnoise.l100k_dbc"
max = -90
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "trnoise transients are long, so typical and both extremes"
unit = "dBc/Hz"
about = "at 100 kHz offset, from trnoise sources sized from .noise"

[[spec]]
name = "gain_ratio_a"
figure = "tune.kratio_a"
min = 0.8
max = 1.25
stretch = true
about = "VCO A, V_prop gain over V_int gain"

[[spec]]
name = "gain_ratio_b"
figure = "tune.kratio_b"
min = 0.8
max = 1.25
stretch = true
about = "VCO B, V_prop gain over V_int gain"
