kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 1.20
temp = 27
params = {tmin = -40, tmax = 100}

[[corner]]
name = "slow"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 1.08
temp = -40
params = {tmin = -40, tmax = 100}

[[spec]]
name = "vref"
figure = "op.vref_mv"
min = 780
max = 820
unit = "mV"
at = {temp = [-40, 27, 100], temp = [27]}

[[spec]]
name = "drift"
figure = "tempco.drift_ppm"
max = 40
unit = "ppm/C"

[[spec]]
name = "supply_current"
figure = "op.iq_ua"
max = 10
unit = "uA"
at = {temp = [-40, 27, 100]}

[[spec]]
name = "noise_10k"
figure = "noise.noise_10k_uv"
max = 1
unit = "uV/rtHz"
at = {temp = [-40, 27, 100]}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"
at = {temp = [27], tramp = [1e-6, 100e-6]}

[[spec]]
name = "startup_mismatch_cold"
figure = "startup.settle_us"
max = 50
unit = "us"
samples = 30
corners = ["slow"]
at = {tramp = [100e-6]}

[[spec]]
name = "vref_spread"
figure = "op.vref_mv"
samples = 30
statistic = "sigma/mean"
max = 0.003333
stretch = true

[[spec]]
name = "area"
figure = "bgr.area_um2"
max = 20000
unit = "um2"
stretch = true
