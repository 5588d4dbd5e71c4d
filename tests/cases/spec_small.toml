kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 5
unit = "ns"
at = {cd = "50f", qin = "160a", high_gain = [0, 1], fast = 1}

[[spec]]
name = "output_step"
figure = "pulse.step_mv"
min = 20
max = 40
unit = "mV"
at = {cd = "50f", qin = "160a", high_gain = 1, fast = 1}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {cd = ["30f", "50f"], high_gain = 1, fast = 1}

[[spec]]
name = "phase_margin_mc"
figure = "loop.pm_deg"
min = 55
unit = "deg"
samples = 30
at = {cd = ["30f", "50f"], high_gain = 1, fast = 1}

[[spec]]
name = "snr_130"
figure = "noise.snr"
min = 10
stretch = true
at = {cd = "50f", qin = "130a", temp = 0, vdd = 1.62}

[[spec]]
name = "start_up_cold"
figure = "powerup.bias_error_pct"
max = 10
unit = "%"
corners = ["ss"]
at = {ramp = "1u"}

[[spec]]
name = "area"
figure = "csa.area_um2"
max = 7500
unit = "um2"
stretch = true
