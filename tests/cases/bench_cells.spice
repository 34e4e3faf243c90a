* Written by xschem from design/bgr/bgr_q.sch and bgr_r.sch (make netlist) and
* kept as it was on 2026-12-22, so the bench cases do not follow later resizes.
.subckt bgr_q vy vq2 vss
*.PININFO vy:B vq2:B vss:B
XQD1 vss vss vss vss npn13G2 Nx=1
XQD2 vss vss vss vss npn13G2 Nx=1
XQD3 vss vss vss vss npn13G2 Nx=1
XQD4 vss vss vss vss npn13G2 Nx=1
XQD5 vss vss vss vss npn13G2 Nx=1
XQD6 vss vss vss vss npn13G2 Nx=1
XQD7 vss vss vss vss npn13G2 Nx=1
XQD8 vss vss vss vss npn13G2 Nx=1
XQ2_1 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_2 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_3 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_4 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_5 vq2 vq2 vss vss npn13G2 Nx=1
XQD9 vss vss vss vss npn13G2 Nx=1
XQD10 vss vss vss vss npn13G2 Nx=1
XQ2_6 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_7 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_8 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_9 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_10 vq2 vq2 vss vss npn13G2 Nx=1
XQD11 vss vss vss vss npn13G2 Nx=1
XQD12 vss vss vss vss npn13G2 Nx=1
XQ2_11 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_12 vq2 vq2 vss vss npn13G2 Nx=1
XQ1 vy vy vss vss npn13G2 Nx=1
XQ2_13 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_14 vq2 vq2 vss vss npn13G2 Nx=1
XQD13 vss vss vss vss npn13G2 Nx=1
XQD14 vss vss vss vss npn13G2 Nx=1
XQ2_15 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_16 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_17 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_18 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_19 vq2 vq2 vss vss npn13G2 Nx=1
XQD15 vss vss vss vss npn13G2 Nx=1
XQD16 vss vss vss vss npn13G2 Nx=1
XQ2_20 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_21 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_22 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_23 vq2 vq2 vss vss npn13G2 Nx=1
XQ2_24 vq2 vq2 vss vss npn13G2 Nx=1
XQD17 vss vss vss vss npn13G2 Nx=1
XQD18 vss vss vss vss npn13G2 Nx=1
XQD19 vss vss vss vss npn13G2 Nx=1
XQD20 vss vss vss vss npn13G2 Nx=1
XQD21 vss vss vss vss npn13G2 Nx=1
XQD22 vss vss vss vss npn13G2 Nx=1
XQD23 vss vss vss vss npn13G2 Nx=1
XQD24 vss vss vss vss npn13G2 Nx=1
.ends
.subckt bgr_r vx vy vq2 vo vss
*.PININFO vx:B vy:B vq2:B vo:B vss:B
XRD1 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_1 vo rout_1 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_1 vx r2x_1 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_1 vy r2y_1 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_2 rout_1 rout_2 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_2 r2x_1 r2x_2 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_2 r2y_1 r2y_2 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_3 rout_2 rout_3 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_1 vx r1_1 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_3 r2x_2 r2x_3 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_3 r2y_2 r2y_3 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_4 rout_3 rout_4 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_4 r2x_3 r2x_4 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_5 rout_4 rout_5 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_4 r2y_3 r2y_4 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_6 rout_5 rout_6 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_5 r2x_4 r2x_5 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_5 r2y_4 r2y_5 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_7 rout_6 rout_7 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_6 r2x_5 r2x_6 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_6 r2y_5 r2y_6 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_8 rout_7 rout_8 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_2 r1_1 r1_2 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_7 r2x_6 r2x_7 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_7 r2y_6 r2y_7 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_9 rout_8 rout_9 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_10 rout_9 rout_10 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_8 r2x_7 r2x_8 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_8 r2y_7 r2y_8 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_11 rout_10 rout_11 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_9 r2x_8 r2x_9 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_9 r2y_8 r2y_9 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_12 rout_11 rout_12 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_10 r2x_9 r2x_10 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_10 r2y_9 r2y_10 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_13 rout_12 rout_13 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_11 r2x_10 r2x_11 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_11 r2y_10 r2y_11 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_14 rout_13 rout_14 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_3 r1_2 r1_3 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_15 rout_14 rout_15 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_12 r2x_11 r2x_12 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_12 r2y_11 r2y_12 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_16 rout_15 rout_16 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_13 r2x_12 r2x_13 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_13 r2y_12 r2y_13 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_17 rout_16 rout_17 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_14 r2x_13 r2x_14 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_14 r2y_13 r2y_14 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_18 rout_17 rout_18 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_15 r2x_14 r2x_15 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_15 r2y_14 r2y_15 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_19 rout_18 rout_19 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_20 rout_19 rout_20 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_16 r2x_15 r2x_16 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_16 r2y_15 r2y_16 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD2 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD3 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_4 r1_3 r1_4 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_21 rout_20 rout_21 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_17 r2x_16 r2x_17 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_17 r2y_16 r2y_17 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_22 rout_21 rout_22 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_18 r2x_17 r2x_18 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_18 r2y_17 r2y_18 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_23 rout_22 rout_23 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_24 rout_23 rout_24 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_19 r2x_18 r2x_19 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_19 r2y_18 r2y_19 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_25 rout_24 rout_25 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_20 r2x_19 r2x_20 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_20 r2y_19 r2y_20 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_26 rout_25 rout_26 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_5 r1_4 r1_5 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_21 r2x_20 r2x_21 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_21 r2y_20 r2y_21 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_27 rout_26 rout_27 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_22 r2x_21 r2x_22 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_22 r2y_21 r2y_22 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_28 rout_27 rout_28 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_29 rout_28 rout_29 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_23 r2x_22 r2x_23 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_23 r2y_22 r2y_23 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_30 rout_29 rout_30 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_24 r2x_23 r2x_24 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_24 r2y_23 r2y_24 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_31 rout_30 rout_31 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_25 r2x_24 r2x_25 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_25 r2y_24 r2y_25 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_32 rout_31 rout_32 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_6 r1_5 r1_6 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_26 r2x_25 r2x_26 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_33 rout_32 rout_33 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_26 r2y_25 r2y_26 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_34 rout_33 rout_34 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_27 r2x_26 r2x_27 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_27 r2y_26 r2y_27 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_35 rout_34 rout_35 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_28 r2x_27 r2x_28 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_28 r2y_27 r2y_28 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_36 rout_35 rout_36 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_29 r2x_28 r2x_29 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_29 r2y_28 r2y_29 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_37 rout_36 rout_37 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_7 r1_6 r1_7 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_38 rout_37 rout_38 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_30 r2x_29 r2x_30 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_30 r2y_29 r2y_30 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_39 rout_38 rout_39 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_31 r2x_30 r2x_31 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_31 r2y_30 r2y_31 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_40 rout_39 rout_40 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_32 r2x_31 r2x_32 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD4 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD5 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_32 r2y_31 r2y_32 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_41 rout_40 rout_41 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_33 r2x_32 r2x_33 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_33 r2y_32 r2y_33 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_42 rout_41 rout_42 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_43 rout_42 rout_43 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_34 r2x_33 r2x_34 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_34 r2y_33 r2y_34 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_8 r1_7 r1_8 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_44 rout_43 rout_44 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_35 r2x_34 r2x_35 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_35 r2y_34 r2y_35 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_45 rout_44 rout_45 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_36 r2x_35 r2x_36 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_36 r2y_35 r2y_36 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_46 rout_45 rout_46 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_37 r2x_36 r2x_37 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_47 rout_46 rout_47 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_37 r2y_36 r2y_37 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_48 rout_47 rout_48 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_38 r2x_37 r2x_38 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_38 r2y_37 r2y_38 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_49 rout_48 rout_49 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_39 r2x_38 r2x_39 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_39 r2y_38 r2y_39 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_50 rout_49 rout_50 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_9 r1_8 r1_9 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_40 r2x_39 r2x_40 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_40 r2y_39 r2y_40 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_51 rout_50 rout_51 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_52 rout_51 rout_52 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_41 r2x_40 r2x_41 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_41 r2y_40 r2y_41 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_53 rout_52 rout_53 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_42 r2x_41 r2x_42 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_42 r2y_41 r2y_42 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_54 rout_53 rout_54 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_43 r2x_42 r2x_43 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_43 r2y_42 r2y_43 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_55 rout_54 rout_55 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_10 r1_9 r1_10 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_44 r2x_43 r2x_44 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_44 r2y_43 r2y_44 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_56 rout_55 rout_56 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_57 rout_56 rout_57 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_45 r2x_44 r2x_45 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_45 r2y_44 r2y_45 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_58 rout_57 rout_58 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_46 r2x_45 r2x_46 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_46 r2y_45 r2y_46 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_59 rout_58 rout_59 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_47 r2x_46 r2x_47 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_47 r2y_46 r2y_47 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_60 rout_59 rout_60 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_11 r1_10 r1_11 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD6 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD7 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_48 r2x_47 r2x_48 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_61 rout_60 rout_61 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_48 r2y_47 r2y_48 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_62 rout_61 rout_62 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_49 r2x_48 r2x_49 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_49 r2y_48 r2y_49 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_63 rout_62 rout_63 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_50 r2x_49 r2x_50 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_50 r2y_49 r2y_50 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_64 rout_63 rout_64 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_51 r2x_50 r2x_51 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_51 r2y_50 r2y_51 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_65 rout_64 rout_65 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_52 r2x_51 r2x_52 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_66 rout_65 rout_66 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_52 r2y_51 r2y_52 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_12 r1_11 r1_12 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_67 rout_66 rout_67 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_53 r2x_52 r2x_53 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_53 r2y_52 r2y_53 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_68 rout_67 rout_68 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_54 r2x_53 r2x_54 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_54 r2y_53 r2y_54 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_69 rout_68 rout_69 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_55 r2x_54 r2x_55 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_55 r2y_54 r2y_55 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_70 rout_69 rout_70 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_71 rout_70 rout_71 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_72 rout_71 rout_72 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_56 r2y_55 r2y_56 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_56 r2x_55 r2x_56 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_73 rout_72 rout_73 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_57 r2y_56 r2y_57 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_57 r2x_56 r2x_57 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_74 rout_73 rout_74 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_58 r2y_57 r2y_58 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_58 r2x_57 r2x_58 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_75 rout_74 rout_75 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_13 r1_12 r1_13 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_59 r2y_58 r2y_59 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_76 rout_75 rout_76 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_59 r2x_58 r2x_59 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_77 rout_76 rout_77 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_60 r2y_59 r2y_60 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_60 r2x_59 r2x_60 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_78 rout_77 rout_78 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_61 r2y_60 r2y_61 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_61 r2x_60 r2x_61 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_79 rout_78 rout_79 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_62 r2y_61 r2y_62 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_62 r2x_61 r2x_62 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_80 rout_79 rout_80 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_63 r2y_62 r2y_63 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_81 rout_80 rout_81 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_63 r2x_62 r2x_63 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD8 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD9 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_14 r1_13 r1_14 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_82 rout_81 rout_82 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_64 r2y_63 r2y_64 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_64 r2x_63 r2x_64 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_83 rout_82 rout_83 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_65 r2y_64 r2y_65 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_65 r2x_64 r2x_65 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_84 rout_83 rout_84 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_66 r2y_65 r2y_66 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_66 r2x_65 r2x_66 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_85 rout_84 rout_85 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_86 rout_85 rout_86 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_67 r2y_66 r2y_67 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_67 r2x_66 r2x_67 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_15 r1_14 r1_15 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_87 rout_86 rout_87 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_68 r2y_67 r2y_68 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_68 r2x_67 r2x_68 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_88 rout_87 rout_88 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_69 r2y_68 r2y_69 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_69 r2x_68 r2x_69 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_89 rout_88 rout_89 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_70 r2y_69 r2y_70 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_70 r2x_69 r2x_70 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_90 rout_89 rout_90 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_91 rout_90 rout_91 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_71 r2y_70 r2y_71 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_71 r2x_70 r2x_71 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_16 r1_15 r1_16 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_92 rout_91 rout_92 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_72 r2y_71 r2y_72 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_72 r2x_71 r2x_72 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_93 rout_92 rout_93 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_73 r2y_72 r2y_73 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_73 r2x_72 r2x_73 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_94 rout_93 rout_94 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_74 r2y_73 r2y_74 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_95 rout_94 rout_95 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_74 r2x_73 r2x_74 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_96 rout_95 rout_96 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_75 r2y_74 r2y_75 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_75 r2x_74 r2x_75 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_97 rout_96 rout_97 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_76 r2y_75 r2y_76 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_76 r2x_75 r2x_76 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_98 rout_97 rout_98 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_17 r1_16 r1_17 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_77 r2y_76 r2y_77 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_77 r2x_76 r2x_77 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_99 rout_98 rout_99 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_100 rout_99 rout_100 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_78 r2y_77 r2y_78 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_78 r2x_77 r2x_78 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_101 rout_100 rout_101 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_79 r2y_78 r2y_79 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD10 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD11 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_79 r2x_78 r2x_79 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_102 rout_101 rout_102 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_80 r2y_79 r2y_80 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_80 r2x_79 r2x_80 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_103 rout_102 rout_103 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_81 r2y_80 r2y_81 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_81 r2x_80 r2x_81 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_104 rout_103 rout_104 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_18 r1_17 r1_18 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_105 rout_104 rout_105 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_82 r2y_81 r2y_82 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_82 r2x_81 r2x_82 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_106 rout_105 rout_106 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_83 r2y_82 r2y_83 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_83 r2x_82 r2x_83 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_107 rout_106 rout_107 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_84 r2y_83 r2y_84 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_84 r2x_83 r2x_84 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_108 rout_107 rout_108 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_85 r2y_84 r2y_85 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_109 rout_108 rout_109 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_85 r2x_84 r2x_85 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_19 r1_18 r1_19 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_110 rout_109 rout_110 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_86 r2y_85 r2y_86 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_86 r2x_85 r2x_86 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_111 rout_110 rout_111 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_87 r2y_86 r2y_87 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_87 r2x_86 r2x_87 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_112 rout_111 rout_112 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_88 r2y_87 r2y_88 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_88 r2x_87 r2x_88 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_113 rout_112 rout_113 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_114 rout_113 rout_114 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_89 r2y_88 r2y_89 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_89 r2x_88 r2x_89 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_115 rout_114 rout_115 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_90 r2y_89 r2y_90 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_90 r2x_89 r2x_90 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_20 r1_19 r1_20 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_116 rout_115 rout_116 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_91 r2y_90 r2y_91 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_91 r2x_90 r2x_91 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_117 rout_116 rout_117 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_92 r2y_91 r2y_92 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_92 r2x_91 r2x_92 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_118 rout_117 rout_118 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_119 rout_118 rout_119 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_93 r2y_92 r2y_93 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_93 r2x_92 r2x_93 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_120 rout_119 rout_120 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_94 r2y_93 r2y_94 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_94 r2x_93 r2x_94 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_121 rout_120 rout_121 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_21 r1_20 r1_21 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD12 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD13 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_95 r2y_94 r2y_95 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_95 r2x_94 r2x_95 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_122 rout_121 rout_122 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_123 rout_122 rout_123 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_96 r2y_95 r2y_96 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_96 r2x_95 r2x_96 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_124 rout_123 rout_124 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_97 r2y_96 r2y_97 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_97 r2x_96 r2x_97 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_125 rout_124 rout_125 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_98 r2y_97 r2y_98 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_98 r2x_97 r2x_98 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_126 rout_125 rout_126 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_99 r2y_98 r2y_99 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_99 r2x_98 r2x_99 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_127 rout_126 rout_127 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_22 r1_21 r1_22 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_128 rout_127 rout_128 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_100 r2y_99 r2y_100 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_100 r2x_99 r2x_100 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_129 rout_128 rout_129 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_101 r2y_100 r2y_101 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_101 r2x_100 r2x_101 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_130 rout_129 rout_130 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_102 r2y_101 r2y_102 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_102 r2x_101 r2x_102 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_131 rout_130 rout_131 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_103 r2y_102 r2y_103 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_103 r2x_102 r2x_103 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_132 rout_131 rout_132 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_133 rout_132 rout_133 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_104 r2y_103 r2y_104 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_104 r2x_103 r2x_104 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_23 r1_22 r1_23 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_134 rout_133 rout_134 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_105 r2y_104 r2y_105 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_105 r2x_104 r2x_105 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_135 rout_134 rout_135 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_106 r2y_105 r2y_106 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_106 r2x_105 r2x_106 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_136 rout_135 rout_136 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_107 r2y_106 r2y_107 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_137 rout_136 rout_137 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_107 r2x_106 r2x_107 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_138 rout_137 rout_138 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_108 r2y_107 r2y_108 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_108 r2x_107 r2x_108 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR1_24 r1_23 vq2 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_139 rout_138 rout_139 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_109 r2y_108 r2y_109 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_109 r2x_108 r2x_109 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_140 rout_139 rout_140 vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2Y_110 r2y_109 vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XR2X_110 r2x_109 vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XROUT_141 rout_140 vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
XRD14 vss vss vss rppd w=0.5e-6 l=9.05e-6 m=1 b=0
.ends
