* XMC3 is an instance of a cell of ideal sources, not a kit MOS.

.subckt tap d g s
rin g s 1meg
gout d s g s 1u
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
vdrain d vss 0.45
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMC3 d g vss tap
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
