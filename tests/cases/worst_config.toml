include = "tests/cases/worst_limits.toml"

[[spec]]
name = "rise_time_tt_typ_1v8_100c"
figure = "pulse.rise_ns"
max = 5
unit = "ns"
corners = ["tt"]
reason = "tt_typ_1v8_100c is a crossing of the specified ranges, which the tt corner reaches by at"
at = {cd = "50f", high_gain = [0, 1], temp = 100.0}
