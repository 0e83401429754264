[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "function"
figure = "function.out_v"
min = 0.8955
max = 0.9045
unit = "V"

[[spec]]
name = "noise"
figure = "noise.in_uvrms"
max = 20
unit = "uVrms"

[[spec]]
name = "noise_stretch"
figure = "noise.in_uvrms"
max = 12
unit = "uVrms"
stretch = true

[[spec]]
name = "dc_gain"
figure = "openloop.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "gain_margin"
figure = "loop.gm_db"
min = 10
unit = "dB"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 1000
unit = "ns"

[[spec]]
name = "wakeup"
figure = "wakeup.wakeup_us"
max = 5
unit = "us"

[[spec]]
name = "powerdown_current"
figure = "powerdown.ipd_ua"
max = 1
unit = "uA"
at = {temp = 125}
