v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vx}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vy}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=pg}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=pc}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=ctrl2}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=nbias}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MA1 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vx}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MA2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vy}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MAT l=4u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=t}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MA3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MA4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 860 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MA5 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=s5}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MA5C l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 0 0 0 {name=l26 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1180 -30 0 0 {name=l27 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=s5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MA6 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l29 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MA6C l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l33 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1460 0 0 0 {name=l34 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1500 -30 0 0 {name=l35 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1500 0 0 0 {name=l36 sig_type=std_logic lab=s6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MA7C l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l37 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 0 0 0 {name=l38 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1660 30 0 0 {name=l39 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1660 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MA7 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l41 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1820 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=MA8 l=32u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l45 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1940 0 0 0 {name=l46 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1980 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MA8C l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l49 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 200 0 0 {name=l50 sig_type=std_logic lab=e2}
C {lab_pin.sym} 220 230 0 0 {name=l51 sig_type=std_logic lab=s8}
C {lab_pin.sym} 220 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MBOOST l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l53 sig_type=std_logic lab=t}
C {lab_pin.sym} 340 200 0 0 {name=l54 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 380 230 0 0 {name=l55 sig_type=std_logic lab=tb}
C {lab_pin.sym} 380 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MBT l=4u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l57 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 200 0 0 {name=l58 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l60 sig_type=std_logic lab=vss}
