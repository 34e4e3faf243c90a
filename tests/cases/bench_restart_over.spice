.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* vref follows 2/3 of the supply through an RC with tau = 11.1 us
btarget target vss v = v(vdd, vss) * 2 / 3
rfilter target vref 11.1k
cfilter vref vss 1n
* A sink of 10 mS empties cfilter while the supply is below 50 mV, so each
* ramp starts from 0 V.
bdump vref vss i = 0.01 * v(vref, vss) / (1 + exp((v(vdd, vss) - 0.05) / 0.005))
* Settling by hand, in units of the final value: at the end of the 1 us ramp
* vref lags by tau / 1 us * (1 - exp(-1 us / tau)) = 0.9563, which falls into
* the 0.01 band after tau * ln(95.63) = 50.62 us.
.ends
