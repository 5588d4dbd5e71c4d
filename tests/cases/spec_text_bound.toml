[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = "5n"
