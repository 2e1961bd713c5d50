# limits.toml   a small limits file for tests/th_grid.test: two corners,
# a row with a maximum, a row with both limits and samples, a row judged
# at 125 C only, and a stretch row off the grid

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "thd"
figure = "thd.thd_dbc"
max    = -64
at     = {temp = [-40, 27], vdd = [1.62, 1.8]}
unit   = "dBc"

[[spec]]
name      = "hold_step"
figure    = "hold_step.hold_step_mv"
samples   = 40
statistic = "3sigma"
min       = -1.5
max       = 1.5
unit      = "mV"

[[spec]]
name   = "noise"
figure = "noise.noise_uv"
max    = 60
unit   = "uV"
at     = {temp = 125}

[[spec]]
name    = "area"
figure  = "plecta_th.area_um2"
max     = 20000
unit    = "um2"
stretch = true
