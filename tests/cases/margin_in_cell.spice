* XMC3 is placed in a cell that bgr instantiates, not in bgr itself, and
* the cell names its nets in its own way.

.subckt cascode drain gate source
XMC3 drain gate source source sg13_lv_pmos w=1u l=4u ng=1 m=1
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
vdrain d vss 0.45
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
xcas d g vdd cascode
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
