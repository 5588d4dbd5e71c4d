[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 5
at = {cd = "50f", nokit = 1}
