* One nmos at vgs 0.6 V and a fixed vds of 450 mV. Its vdss rises with
* temperature (281.7 mV at -40 C, 373.0 mV at 100 C at tt), so the margin
* is least at 100 C: 168.3 mV at -40 C and 77.0 mV at 100 C.

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
bdrain d vss v = 0.45
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
