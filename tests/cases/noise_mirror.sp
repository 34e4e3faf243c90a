hydsize noise check: a pmos mirror into one rppd unit
.lib @MODELS@/models/cornerMOSlv.lib mos_tt
.lib @MODELS@/models/cornerRES.lib res_typ
.temp 27

vdd vdd 0 dc 1.2 ac 1
i1 d1 0 0.4u
xm1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=16u ng=1 m=1
xm2 out d1 vdd vdd sg13_lv_pmos w=8u l=16u ng=1 m=1
xr out ret 0 rppd w=0.5e-6 l=@LENGTH@e-6 m=1 b=0
vret ret 0 0.96

.control
op
let vout = v(out)
echo "point $&vout"
noise v(out) vdd lin 1 10k 10k
let density = noise1.onoise_spectrum
echo "noise $&density"
.endc
.end
