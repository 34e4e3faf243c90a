* Four kit devices on ideal sources, at tt and 27 C. With vgs at 0.6 V the
* w=1u l=4u nmos has vdss = 322.7 mV for every vds from 80 mV to 450 mV.
*   XMA1  vds 322.2 mV, 0.5 mV under its vdss
*   XMA2  vds 323.2 mV, 0.5 mV over it
*   XM1   pmos, vsd 400 mV with vsg 0.6 V
*   XMA7C drain on gate, fed with 1 uA

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
vbelow d1 vss 0.3222
vabove d2 vss 0.3232
XMA1 d1 g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMA2 d2 g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
vpgate pg vss 0.6
vpdrain pd vss 0.8
XM1 pd pg vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=1
ibias vdd e2 1u
XMA7C e2 e2 vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
