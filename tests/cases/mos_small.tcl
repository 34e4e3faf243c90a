# Test case: MOS tables, resistor flicker and cmim to append to tech_linear.tcl. |id| grows
# tenfold per 100 mV of gate, scales over the drain rows as 0.5 0.8 1 1.1 1.2, is ten times
# larger at 100 C than at -40 C and twice as large for the pmos, so every lookup can be
# worked out by hand. sid grows tenfold per 200 mV and is four times larger at 100 C; cgg
# rises by 0.1 pF per 200 mV and by 0.1 pF from -40 to 100 C.
set tech(rppd,kf,typ) 1.4e-14
set tech(rppd,kf,bcs) 1.3e-14
set tech(rppd,kf,wcs) 1.5e-14
set tech(cmim,area,typ) 1.5e-15
set tech(cmim,perimeter,typ) 4e-17
set tech(cmim,area,bcs) 1.35e-15
set tech(cmim,perimeter,bcs) 4e-17
set tech(cmim,area,wcs) 1.65e-15
set tech(cmim,perimeter,wcs) 4e-17
set tech(mos,corners) {tt}
set tech(mos,temps) {-40 100}
set tech(mos,vgs) {0 0.1 0.2 0.3 0.4}
set tech(mos,vds) {0.05 0.1 0.2 0.4 0.8}
set tech(mos,noise_vds) 0.2
set tech(mos,noise_vgs) {0 0.2 0.4}
set tech(mos,nmos) {{2 4}}
set tech(mos,pmos) {{8 16}}
set tech(mos,id,nmos,2,4,tt,-40) {
    {5e-10 5e-09 5e-08 5e-07 5e-06}
    {8e-10 8e-09 8e-08 8e-07 8e-06}
    {1e-09 1e-08 1e-07 1e-06 1e-05}
    {1.1e-09 1.1e-08 1.1e-07 1.1e-06 1.1e-05}
    {1.2e-09 1.2e-08 1.2e-07 1.2e-06 1.2e-05}
}
set tech(mos,sid,nmos,2,4,tt,-40) {1e-25 1e-24 1e-23}
set tech(mos,cgg,nmos,2,4,tt,-40) {1e-13 2e-13 3e-13}
set tech(mos,id,nmos,2,4,tt,100) {
    {5e-09 5e-08 5e-07 5e-06 5e-05}
    {8e-09 8e-08 8e-07 8e-06 8e-05}
    {1e-08 1e-07 1e-06 1e-05 0.0001}
    {1.1e-08 1.1e-07 1.1e-06 1.1e-05 0.00011}
    {1.2e-08 1.2e-07 1.2e-06 1.2e-05 0.00012}
}
set tech(mos,sid,nmos,2,4,tt,100) {4e-25 4e-24 4e-23}
set tech(mos,cgg,nmos,2,4,tt,100) {2e-13 3e-13 4e-13}
set tech(mos,id,pmos,8,16,tt,-40) {
    {1e-09 1e-08 1e-07 1e-06 1e-05}
    {1.6e-09 1.6e-08 1.6e-07 1.6e-06 1.6e-05}
    {2e-09 2e-08 2e-07 2e-06 2e-05}
    {2.2e-09 2.2e-08 2.2e-07 2.2e-06 2.2e-05}
    {2.4e-09 2.4e-08 2.4e-07 2.4e-06 2.4e-05}
}
set tech(mos,sid,pmos,8,16,tt,-40) {1e-25 1e-24 1e-23}
set tech(mos,cgg,pmos,8,16,tt,-40) {1e-13 2e-13 3e-13}
set tech(mos,id,pmos,8,16,tt,100) {
    {1e-08 1e-07 1e-06 1e-05 0.0001}
    {1.6e-08 1.6e-07 1.6e-06 1.6e-05 0.00016}
    {2e-08 2e-07 2e-06 2e-05 0.0002}
    {2.2e-08 2.2e-07 2.2e-06 2.2e-05 0.00022}
    {2.4e-08 2.4e-07 2.4e-06 2.4e-05 0.00024}
}
set tech(mos,sid,pmos,8,16,tt,100) {4e-25 4e-24 4e-23}
set tech(mos,cgg,pmos,8,16,tt,100) {2e-13 3e-13 4e-13}
