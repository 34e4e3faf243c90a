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
params = {cload = 1e-12, tmin = -40, tmax = 100, vlo = 1.08, vhi = 1.32}

[[spec]]
name = "vref"
figure = "op.vref_mv"
min = 780
max = 820
unit = "mV"
at = {temp = [27]}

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
at = {temp = [27]}

[[spec]]
name = "psrr_1k"
figure = "psrr.psrr_1k_db"
max = -50
unit = "dB"
at = {temp = [27]}

[[spec]]
name = "noise_10k"
figure = "noise.noise_10k_uv"
max = 1
unit = "uV/rtHz"
at = {temp = [27]}

[[spec]]
name = "line_regulation"
figure = "line.line_mv_per_v"
max = 2
unit = "mV/V"
at = {temp = [27]}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 50
unit = "us"
at = {temp = [27], tramp = [1e-6]}
