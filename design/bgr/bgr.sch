v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vref}
C {bgr_q.sym} 200 0 0 0 {name=xq}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=vy}
C {lab_pin.sym} 140 20 0 0 {name=l2 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 40 0 0 {name=l3 sig_type=std_logic lab=vss}
C {bgr_r.sym} 360 0 0 0 {name=xr}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=vx}
C {lab_pin.sym} 300 20 0 0 {name=l5 sig_type=std_logic lab=vy}
C {lab_pin.sym} 300 40 0 0 {name=l6 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 60 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 80 0 0 {name=l8 sig_type=std_logic lab=vss}
C {bgr_bias.sym} 520 0 0 0 {name=xbias}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 20 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 460 40 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 460 60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {bgr_start.sym} 680 0 0 0 {name=xstart}
C {lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 20 0 0 {name=l14 sig_type=std_logic lab=vy}
C {lab_pin.sym} 620 40 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 60 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 80 0 0 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 100 0 0 {name=l18 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 620 120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {bgr_mirror.sym} 840 0 0 0 {name=xmirror}
C {lab_pin.sym} 780 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 20 0 0 {name=l21 sig_type=std_logic lab=pg}
C {lab_pin.sym} 780 40 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 780 60 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 780 80 0 0 {name=l24 sig_type=std_logic lab=vx}
C {lab_pin.sym} 780 100 0 0 {name=l25 sig_type=std_logic lab=vy}
C {lab_pin.sym} 780 120 0 0 {name=l26 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 140 0 0 {name=l27 sig_type=std_logic lab=vss}
C {bgr_ea.sym} 1000 0 0 0 {name=xea}
C {lab_pin.sym} 940 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 20 0 0 {name=l29 sig_type=std_logic lab=vx}
C {lab_pin.sym} 940 40 0 0 {name=l30 sig_type=std_logic lab=vy}
C {lab_pin.sym} 940 60 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 940 80 0 0 {name=l32 sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 100 0 0 {name=l33 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 940 120 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 140 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=CEA model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1160 30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=CCG model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l38 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 30 0 0 {name=l39 sig_type=std_logic lab=vdd}
