v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vy}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=nbias}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=pbias}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=pg}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=ctrl2}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MRS1 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MRS2 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MRS3 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MRS4 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MSN l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 860 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSP l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MSELF1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l25 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1140 0 0 0 {name=l26 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1180 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MSELF2 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 0 {name=l29 sig_type=std_logic lab=ctrl1}
C {lab_pin.sym} 1300 0 0 0 {name=l30 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1340 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=MCLAMP1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l33 sig_type=std_logic lab=ctrl1}
C {lab_pin.sym} 1460 0 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MSU1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 0 {name=l37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 0 0 0 {name=l38 sig_type=std_logic lab=ctrl1}
C {lab_pin.sym} 1660 30 0 0 {name=l39 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1660 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSU1K l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l41 sig_type=std_logic lab=su1}
C {lab_pin.sym} 1780 0 0 0 {name=l42 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1960 0 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1980 -30 0 0 {name=l45 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1940 0 0 0 {name=l46 sig_type=std_logic lab=vy}
C {lab_pin.sym} 1980 30 0 0 {name=l47 sig_type=std_logic lab=qe}
C {lab_pin.sym} 1980 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RE_1 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l49 sig_type=std_logic lab=qe}
C {lab_pin.sym} 200 230 0 0 {name=l50 sig_type=std_logic lab=re_1}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=RE_2 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 170 0 0 {name=l51 sig_type=std_logic lab=re_1}
C {lab_pin.sym} 240 230 0 0 {name=l52 sig_type=std_logic lab=re_2}
C {sg13g2_pr/rppd.sym} 280 200 0 0 {name=RE_3 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 170 0 0 {name=l53 sig_type=std_logic lab=re_2}
C {lab_pin.sym} 280 230 0 0 {name=l54 sig_type=std_logic lab=re_3}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RE_4 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l55 sig_type=std_logic lab=re_3}
C {lab_pin.sym} 320 230 0 0 {name=l56 sig_type=std_logic lab=re_4}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RE_5 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l57 sig_type=std_logic lab=re_4}
C {lab_pin.sym} 360 230 0 0 {name=l58 sig_type=std_logic lab=re_5}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RE_6 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l59 sig_type=std_logic lab=re_5}
C {lab_pin.sym} 400 230 0 0 {name=l60 sig_type=std_logic lab=re_6}
C {sg13g2_pr/rppd.sym} 440 200 0 0 {name=RE_7 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 170 0 0 {name=l61 sig_type=std_logic lab=re_6}
C {lab_pin.sym} 440 230 0 0 {name=l62 sig_type=std_logic lab=re_7}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=RE_8 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l63 sig_type=std_logic lab=re_7}
C {lab_pin.sym} 480 230 0 0 {name=l64 sig_type=std_logic lab=re_8}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=RE_9 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 0 {name=l65 sig_type=std_logic lab=re_8}
C {lab_pin.sym} 520 230 0 0 {name=l66 sig_type=std_logic lab=re_9}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=RE_10 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 0 {name=l67 sig_type=std_logic lab=re_9}
C {lab_pin.sym} 560 230 0 0 {name=l68 sig_type=std_logic lab=re_10}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RE_11 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l69 sig_type=std_logic lab=re_10}
C {lab_pin.sym} 600 230 0 0 {name=l70 sig_type=std_logic lab=re_11}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=RE_12 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l71 sig_type=std_logic lab=re_11}
C {lab_pin.sym} 640 230 0 0 {name=l72 sig_type=std_logic lab=re_12}
C {sg13g2_pr/rppd.sym} 680 200 0 0 {name=RE_13 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 170 0 0 {name=l73 sig_type=std_logic lab=re_12}
C {lab_pin.sym} 680 230 0 0 {name=l74 sig_type=std_logic lab=re_13}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RE_14 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l75 sig_type=std_logic lab=re_13}
C {lab_pin.sym} 720 230 0 0 {name=l76 sig_type=std_logic lab=re_14}
C {sg13g2_pr/rppd.sym} 760 200 0 0 {name=RE_15 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 170 0 0 {name=l77 sig_type=std_logic lab=re_14}
C {lab_pin.sym} 760 230 0 0 {name=l78 sig_type=std_logic lab=re_15}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RE_16 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l79 sig_type=std_logic lab=re_15}
C {lab_pin.sym} 800 230 0 0 {name=l80 sig_type=std_logic lab=re_16}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RE_17 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l81 sig_type=std_logic lab=re_16}
C {lab_pin.sym} 840 230 0 0 {name=l82 sig_type=std_logic lab=re_17}
C {sg13g2_pr/rppd.sym} 880 200 0 0 {name=RE_18 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 170 0 0 {name=l83 sig_type=std_logic lab=re_17}
C {lab_pin.sym} 880 230 0 0 {name=l84 sig_type=std_logic lab=re_18}
C {sg13g2_pr/rppd.sym} 920 200 0 0 {name=RE_19 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 170 0 0 {name=l85 sig_type=std_logic lab=re_18}
C {lab_pin.sym} 920 230 0 0 {name=l86 sig_type=std_logic lab=re_19}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=RE_20 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l87 sig_type=std_logic lab=re_19}
C {lab_pin.sym} 960 230 0 0 {name=l88 sig_type=std_logic lab=re_20}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RE_21 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 250 0 0 {name=l89 sig_type=std_logic lab=re_20}
C {lab_pin.sym} 200 310 0 0 {name=l90 sig_type=std_logic lab=re_21}
C {sg13g2_pr/rppd.sym} 240 280 0 0 {name=RE_22 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 250 0 0 {name=l91 sig_type=std_logic lab=re_21}
C {lab_pin.sym} 240 310 0 0 {name=l92 sig_type=std_logic lab=re_22}
C {sg13g2_pr/rppd.sym} 280 280 0 0 {name=RE_23 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 250 0 0 {name=l93 sig_type=std_logic lab=re_22}
C {lab_pin.sym} 280 310 0 0 {name=l94 sig_type=std_logic lab=re_23}
C {sg13g2_pr/rppd.sym} 320 280 0 0 {name=RE_24 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 250 0 0 {name=l95 sig_type=std_logic lab=re_23}
C {lab_pin.sym} 320 310 0 0 {name=l96 sig_type=std_logic lab=re_24}
C {sg13g2_pr/rppd.sym} 360 280 0 0 {name=RE_25 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 250 0 0 {name=l97 sig_type=std_logic lab=re_24}
C {lab_pin.sym} 360 310 0 0 {name=l98 sig_type=std_logic lab=re_25}
C {sg13g2_pr/rppd.sym} 400 280 0 0 {name=RE_26 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 250 0 0 {name=l99 sig_type=std_logic lab=re_25}
C {lab_pin.sym} 400 310 0 0 {name=l100 sig_type=std_logic lab=re_26}
C {sg13g2_pr/rppd.sym} 440 280 0 0 {name=RE_27 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 250 0 0 {name=l101 sig_type=std_logic lab=re_26}
C {lab_pin.sym} 440 310 0 0 {name=l102 sig_type=std_logic lab=re_27}
C {sg13g2_pr/rppd.sym} 480 280 0 0 {name=RE_28 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 250 0 0 {name=l103 sig_type=std_logic lab=re_27}
C {lab_pin.sym} 480 310 0 0 {name=l104 sig_type=std_logic lab=re_28}
C {sg13g2_pr/rppd.sym} 520 280 0 0 {name=RE_29 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 250 0 0 {name=l105 sig_type=std_logic lab=re_28}
C {lab_pin.sym} 520 310 0 0 {name=l106 sig_type=std_logic lab=re_29}
C {sg13g2_pr/rppd.sym} 560 280 0 0 {name=RE_30 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 250 0 0 {name=l107 sig_type=std_logic lab=re_29}
C {lab_pin.sym} 560 310 0 0 {name=l108 sig_type=std_logic lab=re_30}
C {sg13g2_pr/rppd.sym} 600 280 0 0 {name=RE_31 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 250 0 0 {name=l109 sig_type=std_logic lab=re_30}
C {lab_pin.sym} 600 310 0 0 {name=l110 sig_type=std_logic lab=re_31}
C {sg13g2_pr/rppd.sym} 640 280 0 0 {name=RE_32 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 250 0 0 {name=l111 sig_type=std_logic lab=re_31}
C {lab_pin.sym} 640 310 0 0 {name=l112 sig_type=std_logic lab=re_32}
C {sg13g2_pr/rppd.sym} 680 280 0 0 {name=RE_33 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 250 0 0 {name=l113 sig_type=std_logic lab=re_32}
C {lab_pin.sym} 680 310 0 0 {name=l114 sig_type=std_logic lab=re_33}
C {sg13g2_pr/rppd.sym} 720 280 0 0 {name=RE_34 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 250 0 0 {name=l115 sig_type=std_logic lab=re_33}
C {lab_pin.sym} 720 310 0 0 {name=l116 sig_type=std_logic lab=re_34}
C {sg13g2_pr/rppd.sym} 760 280 0 0 {name=RE_35 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 250 0 0 {name=l117 sig_type=std_logic lab=re_34}
C {lab_pin.sym} 760 310 0 0 {name=l118 sig_type=std_logic lab=re_35}
C {sg13g2_pr/rppd.sym} 800 280 0 0 {name=RE_36 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 250 0 0 {name=l119 sig_type=std_logic lab=re_35}
C {lab_pin.sym} 800 310 0 0 {name=l120 sig_type=std_logic lab=re_36}
C {sg13g2_pr/rppd.sym} 840 280 0 0 {name=RE_37 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 250 0 0 {name=l121 sig_type=std_logic lab=re_36}
C {lab_pin.sym} 840 310 0 0 {name=l122 sig_type=std_logic lab=re_37}
C {sg13g2_pr/rppd.sym} 880 280 0 0 {name=RE_38 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 250 0 0 {name=l123 sig_type=std_logic lab=re_37}
C {lab_pin.sym} 880 310 0 0 {name=l124 sig_type=std_logic lab=re_38}
C {sg13g2_pr/rppd.sym} 920 280 0 0 {name=RE_39 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 250 0 0 {name=l125 sig_type=std_logic lab=re_38}
C {lab_pin.sym} 920 310 0 0 {name=l126 sig_type=std_logic lab=re_39}
C {sg13g2_pr/rppd.sym} 960 280 0 0 {name=RE_40 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 250 0 0 {name=l127 sig_type=std_logic lab=re_39}
C {lab_pin.sym} 960 310 0 0 {name=l128 sig_type=std_logic lab=re_40}
C {sg13g2_pr/rppd.sym} 200 360 0 0 {name=RE_41 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 330 0 0 {name=l129 sig_type=std_logic lab=re_40}
C {lab_pin.sym} 200 390 0 0 {name=l130 sig_type=std_logic lab=re_41}
C {sg13g2_pr/rppd.sym} 240 360 0 0 {name=RE_42 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 330 0 0 {name=l131 sig_type=std_logic lab=re_41}
C {lab_pin.sym} 240 390 0 0 {name=l132 sig_type=std_logic lab=re_42}
C {sg13g2_pr/rppd.sym} 280 360 0 0 {name=RE_43 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 330 0 0 {name=l133 sig_type=std_logic lab=re_42}
C {lab_pin.sym} 280 390 0 0 {name=l134 sig_type=std_logic lab=re_43}
C {sg13g2_pr/rppd.sym} 320 360 0 0 {name=RE_44 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 330 0 0 {name=l135 sig_type=std_logic lab=re_43}
C {lab_pin.sym} 320 390 0 0 {name=l136 sig_type=std_logic lab=re_44}
C {sg13g2_pr/rppd.sym} 360 360 0 0 {name=RE_45 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 330 0 0 {name=l137 sig_type=std_logic lab=re_44}
C {lab_pin.sym} 360 390 0 0 {name=l138 sig_type=std_logic lab=re_45}
C {sg13g2_pr/rppd.sym} 400 360 0 0 {name=RE_46 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 330 0 0 {name=l139 sig_type=std_logic lab=re_45}
C {lab_pin.sym} 400 390 0 0 {name=l140 sig_type=std_logic lab=re_46}
C {sg13g2_pr/rppd.sym} 440 360 0 0 {name=RE_47 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 330 0 0 {name=l141 sig_type=std_logic lab=re_46}
C {lab_pin.sym} 440 390 0 0 {name=l142 sig_type=std_logic lab=re_47}
C {sg13g2_pr/rppd.sym} 480 360 0 0 {name=RE_48 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 330 0 0 {name=l143 sig_type=std_logic lab=re_47}
C {lab_pin.sym} 480 390 0 0 {name=l144 sig_type=std_logic lab=re_48}
C {sg13g2_pr/rppd.sym} 520 360 0 0 {name=RE_49 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 330 0 0 {name=l145 sig_type=std_logic lab=re_48}
C {lab_pin.sym} 520 390 0 0 {name=l146 sig_type=std_logic lab=re_49}
C {sg13g2_pr/rppd.sym} 560 360 0 0 {name=RE_50 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 330 0 0 {name=l147 sig_type=std_logic lab=re_49}
C {lab_pin.sym} 560 390 0 0 {name=l148 sig_type=std_logic lab=re_50}
C {sg13g2_pr/rppd.sym} 600 360 0 0 {name=RE_51 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 330 0 0 {name=l149 sig_type=std_logic lab=re_50}
C {lab_pin.sym} 600 390 0 0 {name=l150 sig_type=std_logic lab=re_51}
C {sg13g2_pr/rppd.sym} 640 360 0 0 {name=RE_52 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 330 0 0 {name=l151 sig_type=std_logic lab=re_51}
C {lab_pin.sym} 640 390 0 0 {name=l152 sig_type=std_logic lab=re_52}
C {sg13g2_pr/rppd.sym} 680 360 0 0 {name=RE_53 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 330 0 0 {name=l153 sig_type=std_logic lab=re_52}
C {lab_pin.sym} 680 390 0 0 {name=l154 sig_type=std_logic lab=re_53}
C {sg13g2_pr/rppd.sym} 720 360 0 0 {name=RE_54 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 330 0 0 {name=l155 sig_type=std_logic lab=re_53}
C {lab_pin.sym} 720 390 0 0 {name=l156 sig_type=std_logic lab=re_54}
C {sg13g2_pr/rppd.sym} 760 360 0 0 {name=RE_55 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 330 0 0 {name=l157 sig_type=std_logic lab=re_54}
C {lab_pin.sym} 760 390 0 0 {name=l158 sig_type=std_logic lab=re_55}
C {sg13g2_pr/rppd.sym} 800 360 0 0 {name=RE_56 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 330 0 0 {name=l159 sig_type=std_logic lab=re_55}
C {lab_pin.sym} 800 390 0 0 {name=l160 sig_type=std_logic lab=re_56}
C {sg13g2_pr/rppd.sym} 840 360 0 0 {name=RE_57 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 330 0 0 {name=l161 sig_type=std_logic lab=re_56}
C {lab_pin.sym} 840 390 0 0 {name=l162 sig_type=std_logic lab=re_57}
C {sg13g2_pr/rppd.sym} 880 360 0 0 {name=RE_58 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 330 0 0 {name=l163 sig_type=std_logic lab=re_57}
C {lab_pin.sym} 880 390 0 0 {name=l164 sig_type=std_logic lab=re_58}
C {sg13g2_pr/rppd.sym} 920 360 0 0 {name=RE_59 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 330 0 0 {name=l165 sig_type=std_logic lab=re_58}
C {lab_pin.sym} 920 390 0 0 {name=l166 sig_type=std_logic lab=re_59}
C {sg13g2_pr/rppd.sym} 960 360 0 0 {name=RE_60 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 330 0 0 {name=l167 sig_type=std_logic lab=re_59}
C {lab_pin.sym} 960 390 0 0 {name=l168 sig_type=std_logic lab=re_60}
C {sg13g2_pr/rppd.sym} 200 440 0 0 {name=RE_61 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 410 0 0 {name=l169 sig_type=std_logic lab=re_60}
C {lab_pin.sym} 200 470 0 0 {name=l170 sig_type=std_logic lab=re_61}
C {sg13g2_pr/rppd.sym} 240 440 0 0 {name=RE_62 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 410 0 0 {name=l171 sig_type=std_logic lab=re_61}
C {lab_pin.sym} 240 470 0 0 {name=l172 sig_type=std_logic lab=re_62}
C {sg13g2_pr/rppd.sym} 280 440 0 0 {name=RE_63 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 410 0 0 {name=l173 sig_type=std_logic lab=re_62}
C {lab_pin.sym} 280 470 0 0 {name=l174 sig_type=std_logic lab=re_63}
C {sg13g2_pr/rppd.sym} 320 440 0 0 {name=RE_64 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 410 0 0 {name=l175 sig_type=std_logic lab=re_63}
C {lab_pin.sym} 320 470 0 0 {name=l176 sig_type=std_logic lab=re_64}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=RE_65 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 410 0 0 {name=l177 sig_type=std_logic lab=re_64}
C {lab_pin.sym} 360 470 0 0 {name=l178 sig_type=std_logic lab=re_65}
C {sg13g2_pr/rppd.sym} 400 440 0 0 {name=RE_66 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 410 0 0 {name=l179 sig_type=std_logic lab=re_65}
C {lab_pin.sym} 400 470 0 0 {name=l180 sig_type=std_logic lab=re_66}
C {sg13g2_pr/rppd.sym} 440 440 0 0 {name=RE_67 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 410 0 0 {name=l181 sig_type=std_logic lab=re_66}
C {lab_pin.sym} 440 470 0 0 {name=l182 sig_type=std_logic lab=re_67}
C {sg13g2_pr/rppd.sym} 480 440 0 0 {name=RE_68 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 410 0 0 {name=l183 sig_type=std_logic lab=re_67}
C {lab_pin.sym} 480 470 0 0 {name=l184 sig_type=std_logic lab=re_68}
C {sg13g2_pr/rppd.sym} 520 440 0 0 {name=RE_69 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l185 sig_type=std_logic lab=re_68}
C {lab_pin.sym} 520 470 0 0 {name=l186 sig_type=std_logic lab=re_69}
C {sg13g2_pr/rppd.sym} 560 440 0 0 {name=RE_70 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 410 0 0 {name=l187 sig_type=std_logic lab=re_69}
C {lab_pin.sym} 560 470 0 0 {name=l188 sig_type=std_logic lab=re_70}
C {sg13g2_pr/rppd.sym} 600 440 0 0 {name=RE_71 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 410 0 0 {name=l189 sig_type=std_logic lab=re_70}
C {lab_pin.sym} 600 470 0 0 {name=l190 sig_type=std_logic lab=re_71}
C {sg13g2_pr/rppd.sym} 640 440 0 0 {name=RE_72 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 410 0 0 {name=l191 sig_type=std_logic lab=re_71}
C {lab_pin.sym} 640 470 0 0 {name=l192 sig_type=std_logic lab=re_72}
C {sg13g2_pr/rppd.sym} 680 440 0 0 {name=RE_73 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 410 0 0 {name=l193 sig_type=std_logic lab=re_72}
C {lab_pin.sym} 680 470 0 0 {name=l194 sig_type=std_logic lab=re_73}
C {sg13g2_pr/rppd.sym} 720 440 0 0 {name=RE_74 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 410 0 0 {name=l195 sig_type=std_logic lab=re_73}
C {lab_pin.sym} 720 470 0 0 {name=l196 sig_type=std_logic lab=re_74}
C {sg13g2_pr/rppd.sym} 760 440 0 0 {name=RE_75 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 410 0 0 {name=l197 sig_type=std_logic lab=re_74}
C {lab_pin.sym} 760 470 0 0 {name=l198 sig_type=std_logic lab=re_75}
C {sg13g2_pr/rppd.sym} 800 440 0 0 {name=RE_76 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 410 0 0 {name=l199 sig_type=std_logic lab=re_75}
C {lab_pin.sym} 800 470 0 0 {name=l200 sig_type=std_logic lab=re_76}
C {sg13g2_pr/rppd.sym} 840 440 0 0 {name=RE_77 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 410 0 0 {name=l201 sig_type=std_logic lab=re_76}
C {lab_pin.sym} 840 470 0 0 {name=l202 sig_type=std_logic lab=re_77}
C {sg13g2_pr/rppd.sym} 880 440 0 0 {name=RE_78 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 410 0 0 {name=l203 sig_type=std_logic lab=re_77}
C {lab_pin.sym} 880 470 0 0 {name=l204 sig_type=std_logic lab=re_78}
C {sg13g2_pr/rppd.sym} 920 440 0 0 {name=RE_79 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 410 0 0 {name=l205 sig_type=std_logic lab=re_78}
C {lab_pin.sym} 920 470 0 0 {name=l206 sig_type=std_logic lab=re_79}
C {sg13g2_pr/rppd.sym} 960 440 0 0 {name=RE_80 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 410 0 0 {name=l207 sig_type=std_logic lab=re_79}
C {lab_pin.sym} 960 470 0 0 {name=l208 sig_type=std_logic lab=re_80}
C {sg13g2_pr/rppd.sym} 200 520 0 0 {name=RE_81 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 0 {name=l209 sig_type=std_logic lab=re_80}
C {lab_pin.sym} 200 550 0 0 {name=l210 sig_type=std_logic lab=re_81}
C {sg13g2_pr/rppd.sym} 240 520 0 0 {name=RE_82 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 490 0 0 {name=l211 sig_type=std_logic lab=re_81}
C {lab_pin.sym} 240 550 0 0 {name=l212 sig_type=std_logic lab=re_82}
C {sg13g2_pr/rppd.sym} 280 520 0 0 {name=RE_83 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 490 0 0 {name=l213 sig_type=std_logic lab=re_82}
C {lab_pin.sym} 280 550 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MSD l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l215 sig_type=std_logic lab=qc}
C {lab_pin.sym} 180 1000 0 0 {name=l216 sig_type=std_logic lab=qc}
C {lab_pin.sym} 220 970 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=MSM l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l219 sig_type=std_logic lab=ok}
C {lab_pin.sym} 340 1000 0 0 {name=l220 sig_type=std_logic lab=qc}
C {lab_pin.sym} 380 970 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MSR l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l223 sig_type=std_logic lab=ok}
C {lab_pin.sym} 500 1000 0 0 {name=l224 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 1030 0 0 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1000 0 0 {name=MSELF3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1030 0 0 {name=l227 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 660 1000 0 0 {name=l228 sig_type=std_logic lab=sp}
C {lab_pin.sym} 700 970 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1000 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MCLAMP2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l231 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 820 1000 0 0 {name=l232 sig_type=std_logic lab=ok}
C {lab_pin.sym} 860 1030 0 0 {name=l233 sig_type=std_logic lab=cb}
C {lab_pin.sym} 860 1000 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MCLAMP2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l235 sig_type=std_logic lab=cb}
C {lab_pin.sym} 980 1000 0 0 {name=l236 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 1030 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 0 0 {name=MSU2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 970 0 0 {name=l239 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 1000 0 0 {name=l240 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 1180 1030 0 0 {name=l241 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1180 1000 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=MCL l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1030 0 0 {name=l243 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1300 1000 0 0 {name=l244 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1340 970 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 1000 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1000 0 0 {name=MSU2B l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l247 sig_type=std_logic lab=cl}
C {lab_pin.sym} 1460 1000 0 0 {name=l248 sig_type=std_logic lab=ctrl2}
C {lab_pin.sym} 1500 1030 0 0 {name=l249 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1500 1000 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1000 0 0 {name=MSK l=8u w=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 970 0 0 {name=l251 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 1000 0 0 {name=l252 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1660 1030 0 0 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1000 0 0 {name=l254 sig_type=std_logic lab=vss}
