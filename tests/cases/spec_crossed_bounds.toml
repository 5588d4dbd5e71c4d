[[spec]]
name = "output_step"
figure = "pulse.step_mv"
min = 40
max = 20
