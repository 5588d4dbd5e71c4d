[[spec]]
name = "rise_time"
figure = "rise_ns"
max = 5
