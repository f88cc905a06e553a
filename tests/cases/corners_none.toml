# A kit and a limit, but no corner.
kind = "analog"
kit = "sky130"

[[spec]]
name = "gm_rx"
figure = "ports.gm_rx"
min = 0.95
max = 1.05
