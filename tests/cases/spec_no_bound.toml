[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
unit = "ns"
