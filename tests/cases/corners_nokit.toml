# Limits of a kit this machine lacks; the corners reader and bin/odeladder gmid must refuse it.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
