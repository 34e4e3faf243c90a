v {xschem version=3.4.6 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vy}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vq2}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 0 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 -30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 90 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 120 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 90 0 0 {name=l33 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 120 0 0 {name=l34 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 180 150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 120 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 120 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 90 0 0 {name=l37 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 120 0 0 {name=l38 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 340 150 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 120 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 120 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 90 0 0 {name=l41 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 460 120 0 0 {name=l42 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 500 150 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 120 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 90 0 0 {name=l45 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 620 120 0 0 {name=l46 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 660 150 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 120 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 120 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 90 0 0 {name=l49 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 780 120 0 0 {name=l50 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 820 150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 120 0 0 {name=QD9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 90 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 120 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 150 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 120 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 240 0 0 {name=QD10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 210 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 240 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 210 0 0 {name=l61 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 240 0 0 {name=l62 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 180 270 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 240 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 240 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 210 0 0 {name=l65 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 240 0 0 {name=l66 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 340 270 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 240 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 210 0 0 {name=l69 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 460 240 0 0 {name=l70 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 500 270 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 240 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 210 0 0 {name=l73 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 620 240 0 0 {name=l74 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 660 270 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 240 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 210 0 0 {name=l77 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 780 240 0 0 {name=l78 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 820 270 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 240 0 0 {name=QD11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 210 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 240 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 270 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 240 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=QD12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 330 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 360 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 330 0 0 {name=l89 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 360 0 0 {name=l90 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 180 390 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 360 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 360 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 330 0 0 {name=l93 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 360 0 0 {name=l94 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 340 390 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 360 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 360 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 330 0 0 {name=l97 sig_type=std_logic lab=vy}
C {lab_pin.sym} 460 360 0 0 {name=l98 sig_type=std_logic lab=vy}
C {lab_pin.sym} 500 390 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 360 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 360 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 330 0 0 {name=l101 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 620 360 0 0 {name=l102 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 660 390 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 360 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 360 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 330 0 0 {name=l105 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 780 360 0 0 {name=l106 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 820 390 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 360 0 0 {name=QD13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 330 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 360 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 390 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 360 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 480 0 0 {name=QD14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 450 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 480 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 480 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 450 0 0 {name=l117 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 480 0 0 {name=l118 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 180 510 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 480 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 480 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 450 0 0 {name=l121 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 480 0 0 {name=l122 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 340 510 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 480 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 480 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 450 0 0 {name=l125 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 460 480 0 0 {name=l126 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 500 510 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 480 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 480 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 450 0 0 {name=l129 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 620 480 0 0 {name=l130 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 660 510 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 480 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 480 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 450 0 0 {name=l133 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 780 480 0 0 {name=l134 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 820 510 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 480 0 0 {name=QD15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 450 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 480 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 510 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 480 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QD16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 600 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 570 0 0 {name=l145 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 140 600 0 0 {name=l146 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 180 630 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 600 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 570 0 0 {name=l149 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 300 600 0 0 {name=l150 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 340 630 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 570 0 0 {name=l153 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 460 600 0 0 {name=l154 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 500 630 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 600 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 570 0 0 {name=l157 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 620 600 0 0 {name=l158 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 660 630 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l161 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 780 600 0 0 {name=l162 sig_type=std_logic lab=vq2}
C {lab_pin.sym} 820 630 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=QD17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 570 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 600 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 630 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 720 0 0 {name=QD18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 690 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 720 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 160 720 0 0 {name=QD19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 690 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 720 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 750 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 720 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 720 0 0 {name=QD20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 690 0 0 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 720 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 750 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 720 0 0 {name=QD21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 690 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 720 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 750 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 720 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 720 0 0 {name=QD22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 690 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 720 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 750 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 720 0 0 {name=QD23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 690 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 720 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 750 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 720 0 0 {name=QD24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 980 690 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 720 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 750 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=l196 sig_type=std_logic lab=vss}
