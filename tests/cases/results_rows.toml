[[spec]]
name   = "amplitude"
figure = "held.amplitude_mv"
min    = 200
max    = 300
unit   = "mV"

[[spec]]
name      = "spread"
figure    = "trim.peak_nominal_mv"
max       = 0.07
samples   = 10
statistic = "sigma/mean"
corners   = ["tt"]

[[cell]]
name   = "int_pair"
layout = "build/layout/int_pair.gds"
