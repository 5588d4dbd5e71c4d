kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "hot"
process = "tt"
vdd = 1.8
temp = 100

[[spec]]
name = "output_step"
figure = "pulse.step_mv"
min = 20
max = 40
unit = "mV"
at = {cd = "50f", high_gain = 1}

[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 5
unit = "ns"
at = {cd = "50f", high_gain = [0, 1]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {cd = ["30f", "50f"]}

[[spec]]
name = "rise_time_mc"
figure = "pulse.rise_ns"
max = 5
unit = "ns"
samples = 30
at = {cd = "50f", high_gain = 1}

[[spec]]
name = "area"
figure = "csa.area_um2"
max = 7500
unit = "um2"
stretch = true
