* One nmos at vgs 0.6 V and vds 450 mV, live with vref 0.5 mV over the
* bottom of the band.

.subckt bgr vdd vss vref
vvref vref vss 0.6005
vctrl2 ctrl2 vss 0
vgate g vss 0.6
vdrain d vss 0.45
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
