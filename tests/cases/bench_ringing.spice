.subckt bgr vdd vss vref
* the benches read the start-up's ctrl2; this case holds it released
vctrl2 ctrl2 vss 0
* 0.8 V plus 0.003 of the supply, -50.5 dB at 1 kHz
btarget target vss v = 0.8 + 0.003 * v(vdd, vss)
rfilter target slow 1k
cfilter slow vss 1n
* a 1 MHz sine of 20.4 uV peak to peak all through the transient, and a
* 1 mV pulse that ends at 18 us, 2 us before the stability bench's window
vring ring vss sin(0 10.2u 1meg)
vburst burst vss pwl(0 0 10u 0 10.1u 1m 17.9u 1m 18u 0)
bout vref vss v = v(slow, vss) + v(ring, vss) + v(burst, vss)
.ends
