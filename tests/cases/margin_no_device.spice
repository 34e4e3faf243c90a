* XMC3 is in a cell of the netlist that bgr does not place.

.subckt cascode d g s
XMC3 d g s s sg13_lv_pmos w=1u l=4u ng=1 m=1
.ends

.subckt bgr vdd vss vref
vvref vref vss 0.8
vctrl2 ctrl2 vss 0
vgate g vss 0.6
vdrain d vss 0.45
XMN2 d g vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
.ends

* own nodesets, so those of the operating point bench are left out
.nodeset v(vref)=0.8
