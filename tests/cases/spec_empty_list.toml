[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
at = {cd = []}
