* margin_least_hot.spice with vds rising by 2 mV/K from 450 mV at 27 C,
* faster than vdss, so the margin is least at -40 C: 34.3 mV at -40 C and
* 223.0 mV at 100 C.

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
bdrain d vss v = 0.45 + 0.002 * (temper - 27)
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
