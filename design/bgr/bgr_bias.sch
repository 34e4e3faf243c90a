v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=nbias}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=pbias}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MBP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MBP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MBN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MBN2 l=4u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 30 0 0 {name=l15 sig_type=std_logic lab=rb}
C {lab_pin.sym} 700 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RB_1 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l17 sig_type=std_logic lab=rb}
C {lab_pin.sym} 840 30 0 0 {name=l18 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=RB_2 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 0 {name=l19 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 880 30 0 0 {name=l20 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=RB_3 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l21 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 920 30 0 0 {name=l22 sig_type=std_logic lab=rb_3}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=RB_4 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l23 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 960 30 0 0 {name=l24 sig_type=std_logic lab=rb_4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RB_5 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l25 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 1000 30 0 0 {name=l26 sig_type=std_logic lab=rb_5}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RB_6 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l27 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1040 30 0 0 {name=l28 sig_type=std_logic lab=rb_6}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RB_7 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l29 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1080 30 0 0 {name=l30 sig_type=std_logic lab=rb_7}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=RB_8 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l31 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1120 30 0 0 {name=l32 sig_type=std_logic lab=rb_8}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=RB_9 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 0 {name=l33 sig_type=std_logic lab=rb_8}
C {lab_pin.sym} 1160 30 0 0 {name=l34 sig_type=std_logic lab=rb_9}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RB_10 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l35 sig_type=std_logic lab=rb_9}
C {lab_pin.sym} 1200 30 0 0 {name=l36 sig_type=std_logic lab=rb_10}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=RB_11 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l37 sig_type=std_logic lab=rb_10}
C {lab_pin.sym} 1240 30 0 0 {name=l38 sig_type=std_logic lab=rb_11}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RB_12 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l39 sig_type=std_logic lab=rb_11}
C {lab_pin.sym} 1280 30 0 0 {name=l40 sig_type=std_logic lab=rb_12}
C {sg13g2_pr/rppd.sym} 1320 0 0 0 {name=RB_13 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 sig_type=std_logic lab=rb_12}
C {lab_pin.sym} 1320 30 0 0 {name=l42 sig_type=std_logic lab=rb_13}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RB_14 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l43 sig_type=std_logic lab=rb_13}
C {lab_pin.sym} 1360 30 0 0 {name=l44 sig_type=std_logic lab=rb_14}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RB_15 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l45 sig_type=std_logic lab=rb_14}
C {lab_pin.sym} 1400 30 0 0 {name=l46 sig_type=std_logic lab=rb_15}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RB_16 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l47 sig_type=std_logic lab=rb_15}
C {lab_pin.sym} 1440 30 0 0 {name=l48 sig_type=std_logic lab=rb_16}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=RB_17 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l49 sig_type=std_logic lab=rb_16}
C {lab_pin.sym} 1480 30 0 0 {name=l50 sig_type=std_logic lab=rb_17}
C {sg13g2_pr/rppd.sym} 1520 0 0 0 {name=RB_18 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l51 sig_type=std_logic lab=rb_17}
C {lab_pin.sym} 1520 30 0 0 {name=l52 sig_type=std_logic lab=rb_18}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RB_19 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -30 0 0 {name=l53 sig_type=std_logic lab=rb_18}
C {lab_pin.sym} 1560 30 0 0 {name=l54 sig_type=std_logic lab=rb_19}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RB_20 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l55 sig_type=std_logic lab=rb_19}
C {lab_pin.sym} 1600 30 0 0 {name=l56 sig_type=std_logic lab=rb_20}
C {sg13g2_pr/rppd.sym} 840 80 0 0 {name=RB_21 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 50 0 0 {name=l57 sig_type=std_logic lab=rb_20}
C {lab_pin.sym} 840 110 0 0 {name=l58 sig_type=std_logic lab=rb_21}
C {sg13g2_pr/rppd.sym} 880 80 0 0 {name=RB_22 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 50 0 0 {name=l59 sig_type=std_logic lab=rb_21}
C {lab_pin.sym} 880 110 0 0 {name=l60 sig_type=std_logic lab=rb_22}
C {sg13g2_pr/rppd.sym} 920 80 0 0 {name=RB_23 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 50 0 0 {name=l61 sig_type=std_logic lab=rb_22}
C {lab_pin.sym} 920 110 0 0 {name=l62 sig_type=std_logic lab=rb_23}
C {sg13g2_pr/rppd.sym} 960 80 0 0 {name=RB_24 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 50 0 0 {name=l63 sig_type=std_logic lab=rb_23}
C {lab_pin.sym} 960 110 0 0 {name=l64 sig_type=std_logic lab=rb_24}
C {sg13g2_pr/rppd.sym} 1000 80 0 0 {name=RB_25 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 50 0 0 {name=l65 sig_type=std_logic lab=rb_24}
C {lab_pin.sym} 1000 110 0 0 {name=l66 sig_type=std_logic lab=rb_25}
C {sg13g2_pr/rppd.sym} 1040 80 0 0 {name=RB_26 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 50 0 0 {name=l67 sig_type=std_logic lab=rb_25}
C {lab_pin.sym} 1040 110 0 0 {name=l68 sig_type=std_logic lab=rb_26}
C {sg13g2_pr/rppd.sym} 1080 80 0 0 {name=RB_27 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 50 0 0 {name=l69 sig_type=std_logic lab=rb_26}
C {lab_pin.sym} 1080 110 0 0 {name=l70 sig_type=std_logic lab=rb_27}
C {sg13g2_pr/rppd.sym} 1120 80 0 0 {name=RB_28 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 50 0 0 {name=l71 sig_type=std_logic lab=rb_27}
C {lab_pin.sym} 1120 110 0 0 {name=l72 sig_type=std_logic lab=rb_28}
C {sg13g2_pr/rppd.sym} 1160 80 0 0 {name=RB_29 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 50 0 0 {name=l73 sig_type=std_logic lab=rb_28}
C {lab_pin.sym} 1160 110 0 0 {name=l74 sig_type=std_logic lab=rb_29}
C {sg13g2_pr/rppd.sym} 1200 80 0 0 {name=RB_30 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 50 0 0 {name=l75 sig_type=std_logic lab=rb_29}
C {lab_pin.sym} 1200 110 0 0 {name=l76 sig_type=std_logic lab=rb_30}
C {sg13g2_pr/rppd.sym} 1240 80 0 0 {name=RB_31 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 50 0 0 {name=l77 sig_type=std_logic lab=rb_30}
C {lab_pin.sym} 1240 110 0 0 {name=l78 sig_type=std_logic lab=rb_31}
C {sg13g2_pr/rppd.sym} 1280 80 0 0 {name=RB_32 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 50 0 0 {name=l79 sig_type=std_logic lab=rb_31}
C {lab_pin.sym} 1280 110 0 0 {name=l80 sig_type=std_logic lab=rb_32}
C {sg13g2_pr/rppd.sym} 1320 80 0 0 {name=RB_33 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 50 0 0 {name=l81 sig_type=std_logic lab=rb_32}
C {lab_pin.sym} 1320 110 0 0 {name=l82 sig_type=std_logic lab=rb_33}
C {sg13g2_pr/rppd.sym} 1360 80 0 0 {name=RB_34 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 50 0 0 {name=l83 sig_type=std_logic lab=rb_33}
C {lab_pin.sym} 1360 110 0 0 {name=l84 sig_type=std_logic lab=rb_34}
C {sg13g2_pr/rppd.sym} 1400 80 0 0 {name=RB_35 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 50 0 0 {name=l85 sig_type=std_logic lab=rb_34}
C {lab_pin.sym} 1400 110 0 0 {name=l86 sig_type=std_logic lab=rb_35}
C {sg13g2_pr/rppd.sym} 1440 80 0 0 {name=RB_36 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 50 0 0 {name=l87 sig_type=std_logic lab=rb_35}
C {lab_pin.sym} 1440 110 0 0 {name=l88 sig_type=std_logic lab=rb_36}
C {sg13g2_pr/rppd.sym} 1480 80 0 0 {name=RB_37 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 50 0 0 {name=l89 sig_type=std_logic lab=rb_36}
C {lab_pin.sym} 1480 110 0 0 {name=l90 sig_type=std_logic lab=rb_37}
C {sg13g2_pr/rppd.sym} 1520 80 0 0 {name=RB_38 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 50 0 0 {name=l91 sig_type=std_logic lab=rb_37}
C {lab_pin.sym} 1520 110 0 0 {name=l92 sig_type=std_logic lab=rb_38}
C {sg13g2_pr/rppd.sym} 1560 80 0 0 {name=RB_39 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 50 0 0 {name=l93 sig_type=std_logic lab=rb_38}
C {lab_pin.sym} 1560 110 0 0 {name=l94 sig_type=std_logic lab=rb_39}
C {sg13g2_pr/rppd.sym} 1600 80 0 0 {name=RB_40 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 50 0 0 {name=l95 sig_type=std_logic lab=rb_39}
C {lab_pin.sym} 1600 110 0 0 {name=l96 sig_type=std_logic lab=rb_40}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=RB_41 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 130 0 0 {name=l97 sig_type=std_logic lab=rb_40}
C {lab_pin.sym} 840 190 0 0 {name=l98 sig_type=std_logic lab=rb_41}
C {sg13g2_pr/rppd.sym} 880 160 0 0 {name=RB_42 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 130 0 0 {name=l99 sig_type=std_logic lab=rb_41}
C {lab_pin.sym} 880 190 0 0 {name=l100 sig_type=std_logic lab=rb_42}
C {sg13g2_pr/rppd.sym} 920 160 0 0 {name=RB_43 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 130 0 0 {name=l101 sig_type=std_logic lab=rb_42}
C {lab_pin.sym} 920 190 0 0 {name=l102 sig_type=std_logic lab=rb_43}
C {sg13g2_pr/rppd.sym} 960 160 0 0 {name=RB_44 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 130 0 0 {name=l103 sig_type=std_logic lab=rb_43}
C {lab_pin.sym} 960 190 0 0 {name=l104 sig_type=std_logic lab=rb_44}
C {sg13g2_pr/rppd.sym} 1000 160 0 0 {name=RB_45 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 130 0 0 {name=l105 sig_type=std_logic lab=rb_44}
C {lab_pin.sym} 1000 190 0 0 {name=l106 sig_type=std_logic lab=rb_45}
C {sg13g2_pr/rppd.sym} 1040 160 0 0 {name=RB_46 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 130 0 0 {name=l107 sig_type=std_logic lab=rb_45}
C {lab_pin.sym} 1040 190 0 0 {name=l108 sig_type=std_logic lab=rb_46}
C {sg13g2_pr/rppd.sym} 1080 160 0 0 {name=RB_47 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 130 0 0 {name=l109 sig_type=std_logic lab=rb_46}
C {lab_pin.sym} 1080 190 0 0 {name=l110 sig_type=std_logic lab=rb_47}
C {sg13g2_pr/rppd.sym} 1120 160 0 0 {name=RB_48 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 130 0 0 {name=l111 sig_type=std_logic lab=rb_47}
C {lab_pin.sym} 1120 190 0 0 {name=l112 sig_type=std_logic lab=rb_48}
C {sg13g2_pr/rppd.sym} 1160 160 0 0 {name=RB_49 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 130 0 0 {name=l113 sig_type=std_logic lab=rb_48}
C {lab_pin.sym} 1160 190 0 0 {name=l114 sig_type=std_logic lab=rb_49}
C {sg13g2_pr/rppd.sym} 1200 160 0 0 {name=RB_50 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 130 0 0 {name=l115 sig_type=std_logic lab=rb_49}
C {lab_pin.sym} 1200 190 0 0 {name=l116 sig_type=std_logic lab=rb_50}
C {sg13g2_pr/rppd.sym} 1240 160 0 0 {name=RB_51 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 130 0 0 {name=l117 sig_type=std_logic lab=rb_50}
C {lab_pin.sym} 1240 190 0 0 {name=l118 sig_type=std_logic lab=rb_51}
C {sg13g2_pr/rppd.sym} 1280 160 0 0 {name=RB_52 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 130 0 0 {name=l119 sig_type=std_logic lab=rb_51}
C {lab_pin.sym} 1280 190 0 0 {name=l120 sig_type=std_logic lab=rb_52}
C {sg13g2_pr/rppd.sym} 1320 160 0 0 {name=RB_53 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 130 0 0 {name=l121 sig_type=std_logic lab=rb_52}
C {lab_pin.sym} 1320 190 0 0 {name=l122 sig_type=std_logic lab=rb_53}
C {sg13g2_pr/rppd.sym} 1360 160 0 0 {name=RB_54 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 130 0 0 {name=l123 sig_type=std_logic lab=rb_53}
C {lab_pin.sym} 1360 190 0 0 {name=l124 sig_type=std_logic lab=rb_54}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=RB_55 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l125 sig_type=std_logic lab=rb_54}
C {lab_pin.sym} 1400 190 0 0 {name=l126 sig_type=std_logic lab=rb_55}
C {sg13g2_pr/rppd.sym} 1440 160 0 0 {name=RB_56 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 130 0 0 {name=l127 sig_type=std_logic lab=rb_55}
C {lab_pin.sym} 1440 190 0 0 {name=l128 sig_type=std_logic lab=rb_56}
C {sg13g2_pr/rppd.sym} 1480 160 0 0 {name=RB_57 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 130 0 0 {name=l129 sig_type=std_logic lab=rb_56}
C {lab_pin.sym} 1480 190 0 0 {name=l130 sig_type=std_logic lab=rb_57}
C {sg13g2_pr/rppd.sym} 1520 160 0 0 {name=RB_58 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 130 0 0 {name=l131 sig_type=std_logic lab=rb_57}
C {lab_pin.sym} 1520 190 0 0 {name=l132 sig_type=std_logic lab=rb_58}
C {sg13g2_pr/rppd.sym} 1560 160 0 0 {name=RB_59 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 130 0 0 {name=l133 sig_type=std_logic lab=rb_58}
C {lab_pin.sym} 1560 190 0 0 {name=l134 sig_type=std_logic lab=rb_59}
C {sg13g2_pr/rppd.sym} 1600 160 0 0 {name=RB_60 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 130 0 0 {name=l135 sig_type=std_logic lab=rb_59}
C {lab_pin.sym} 1600 190 0 0 {name=l136 sig_type=std_logic lab=rb_60}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=RB_61 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 210 0 0 {name=l137 sig_type=std_logic lab=rb_60}
C {lab_pin.sym} 840 270 0 0 {name=l138 sig_type=std_logic lab=rb_61}
C {sg13g2_pr/rppd.sym} 880 240 0 0 {name=RB_62 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 210 0 0 {name=l139 sig_type=std_logic lab=rb_61}
C {lab_pin.sym} 880 270 0 0 {name=l140 sig_type=std_logic lab=rb_62}
C {sg13g2_pr/rppd.sym} 920 240 0 0 {name=RB_63 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 210 0 0 {name=l141 sig_type=std_logic lab=rb_62}
C {lab_pin.sym} 920 270 0 0 {name=l142 sig_type=std_logic lab=rb_63}
C {sg13g2_pr/rppd.sym} 960 240 0 0 {name=RB_64 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 210 0 0 {name=l143 sig_type=std_logic lab=rb_63}
C {lab_pin.sym} 960 270 0 0 {name=l144 sig_type=std_logic lab=rb_64}
C {sg13g2_pr/rppd.sym} 1000 240 0 0 {name=RB_65 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 210 0 0 {name=l145 sig_type=std_logic lab=rb_64}
C {lab_pin.sym} 1000 270 0 0 {name=l146 sig_type=std_logic lab=rb_65}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=RB_66 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 210 0 0 {name=l147 sig_type=std_logic lab=rb_65}
C {lab_pin.sym} 1040 270 0 0 {name=l148 sig_type=std_logic lab=rb_66}
C {sg13g2_pr/rppd.sym} 1080 240 0 0 {name=RB_67 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 210 0 0 {name=l149 sig_type=std_logic lab=rb_66}
C {lab_pin.sym} 1080 270 0 0 {name=l150 sig_type=std_logic lab=rb_67}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=RB_68 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l151 sig_type=std_logic lab=rb_67}
C {lab_pin.sym} 1120 270 0 0 {name=l152 sig_type=std_logic lab=rb_68}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=RB_69 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 210 0 0 {name=l153 sig_type=std_logic lab=rb_68}
C {lab_pin.sym} 1160 270 0 0 {name=l154 sig_type=std_logic lab=rb_69}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=RB_70 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l155 sig_type=std_logic lab=rb_69}
C {lab_pin.sym} 1200 270 0 0 {name=l156 sig_type=std_logic lab=rb_70}
C {sg13g2_pr/rppd.sym} 1240 240 0 0 {name=RB_71 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 210 0 0 {name=l157 sig_type=std_logic lab=rb_70}
C {lab_pin.sym} 1240 270 0 0 {name=l158 sig_type=std_logic lab=rb_71}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=RB_72 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 210 0 0 {name=l159 sig_type=std_logic lab=rb_71}
C {lab_pin.sym} 1280 270 0 0 {name=l160 sig_type=std_logic lab=rb_72}
C {sg13g2_pr/rppd.sym} 1320 240 0 0 {name=RB_73 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 210 0 0 {name=l161 sig_type=std_logic lab=rb_72}
C {lab_pin.sym} 1320 270 0 0 {name=l162 sig_type=std_logic lab=rb_73}
C {sg13g2_pr/rppd.sym} 1360 240 0 0 {name=RB_74 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 210 0 0 {name=l163 sig_type=std_logic lab=rb_73}
C {lab_pin.sym} 1360 270 0 0 {name=l164 sig_type=std_logic lab=rb_74}
C {sg13g2_pr/rppd.sym} 1400 240 0 0 {name=RB_75 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 210 0 0 {name=l165 sig_type=std_logic lab=rb_74}
C {lab_pin.sym} 1400 270 0 0 {name=l166 sig_type=std_logic lab=rb_75}
C {sg13g2_pr/rppd.sym} 1440 240 0 0 {name=RB_76 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 210 0 0 {name=l167 sig_type=std_logic lab=rb_75}
C {lab_pin.sym} 1440 270 0 0 {name=l168 sig_type=std_logic lab=rb_76}
C {sg13g2_pr/rppd.sym} 1480 240 0 0 {name=RB_77 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 210 0 0 {name=l169 sig_type=std_logic lab=rb_76}
C {lab_pin.sym} 1480 270 0 0 {name=l170 sig_type=std_logic lab=rb_77}
C {sg13g2_pr/rppd.sym} 1520 240 0 0 {name=RB_78 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 210 0 0 {name=l171 sig_type=std_logic lab=rb_77}
C {lab_pin.sym} 1520 270 0 0 {name=l172 sig_type=std_logic lab=rb_78}
C {sg13g2_pr/rppd.sym} 1560 240 0 0 {name=RB_79 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 210 0 0 {name=l173 sig_type=std_logic lab=rb_78}
C {lab_pin.sym} 1560 270 0 0 {name=l174 sig_type=std_logic lab=rb_79}
C {sg13g2_pr/rppd.sym} 1600 240 0 0 {name=RB_80 w=0.5e-6 l=9.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 210 0 0 {name=l175 sig_type=std_logic lab=rb_79}
C {lab_pin.sym} 1600 270 0 0 {name=l176 sig_type=std_logic lab=vss}
