[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 5

[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 6
