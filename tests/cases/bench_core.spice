.include bench_cells.spice

* The core of bench_live.spice without its ctrl2 source, so that a case can
* wrap it and set ctrl2 and vref itself.
.subckt bgr_core vdd vss vref
* core
xq vy vq2 vss bgr_q
xr vx vy vq2 vref vss bgr_r
* mirror (unit 0.4 uA)
xm1 ax pg vdd vdd sg13_lv_pmos w=4u l=8u m=5
xm2 ay pg vdd vdd sg13_lv_pmos w=4u l=8u m=5
xm3 ao pg vdd vdd sg13_lv_pmos w=4u l=8u m=3
xm3b ao pg vdd vdd sg13_lv_pmos w=4u l=64u
xc1 vx pc ax ax sg13_lv_pmos w=20u l=4u m=5
xc2 vy pc ay ay sg13_lv_pmos w=20u l=4u m=5
xc3 vref g ao ao sg13_lv_pmos w=20u l=4u m=3
* output booster
xb nb pc ao ao sg13_lv_pmos w=2.5u l=4u
xn1c nb ncas sn1 vss sg13_lv_nmos w=4u l=2u
xn1 sn1 nb vss vss sg13_lv_nmos w=2u l=16u
xn2c g ncas sn2 vss sg13_lv_nmos w=4u l=2u
xn2 sn2 nb vss vss sg13_lv_nmos w=2u l=16u
xl g pg vdd vdd sg13_lv_pmos w=4u l=64u
* cascode bias
xpc pc pc vdd vdd sg13_lv_pmos w=0.5u l=8u
xpcs pcn pg vdd vdd sg13_lv_pmos w=4u l=64u
xpcn pcn pcn vss vss sg13_lv_nmos w=2u l=16u
xnpc pc pcn vss vss sg13_lv_nmos w=3u l=16u
* error amplifier
xa1 d1 vx t vss sg13_lv_nmos w=20u l=4u
xa2 d2 vy t vss sg13_lv_nmos w=20u l=4u
xat t nbias vss vss sg13_lv_nmos w=4u l=4u m=3
xa3 d1 d1 vdd vdd sg13_lv_pmos w=8u l=8u
xa4 d2 d2 vdd vdd sg13_lv_pmos w=8u l=8u
xa5 s5 d1 vdd vdd sg13_lv_pmos w=8u l=8u
xa5c pg pco s5 s5 sg13_lv_pmos w=8u l=2u
xa6 s6 d2 vdd vdd sg13_lv_pmos w=8u l=8u
xa6c e2 pco s6 s6 sg13_lv_pmos w=8u l=2u
xa7c e2 ncas s7 vss sg13_lv_nmos w=8u l=2u
xa7 s7 e2 vss vss sg13_lv_nmos w=2u l=32u
xa8 s8 e2 vss vss sg13_lv_nmos w=2u l=32u
xa8c pg ncas s8 vss sg13_lv_nmos w=8u l=2u
xpco pco pco vdd vdd sg13_lv_pmos w=0.5u l=32u
xnpco pco nbias vss vss sg13_lv_nmos w=1u l=4u
* nmos cascode gate
xnc ncas ncas vss vss sg13_lv_nmos w=0.5u l=64u
xpnc ncas pbias vdd vdd sg13_lv_pmos w=1u l=4u
xcea pg vdd cap_cmim w=40u l=40u
* constant-gm bias, 0.2 uA a branch
xbp1 nbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
xbp2 pbias pbias vdd vdd sg13_lv_pmos w=4u l=4u
xbn1 nbias nbias vss vss sg13_lv_nmos w=4u l=4u
xbn2 pbias nbias rb vss sg13_lv_nmos w=4u l=4u m=4
xrb1 rb rb1 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb2 rb1 rb2 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb3 rb2 rb3 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb4 rb3 rb4 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb5 rb4 rb5 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb6 rb5 rb6 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb7 rb6 rb7 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb8 rb7 rb8 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb9 rb8 rb9 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb10 rb9 rb10 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb11 rb10 rb11 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb12 rb11 rb12 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb13 rb12 rb13 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb14 rb13 rb14 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb15 rb14 rb15 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb16 rb15 rb16 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb17 rb16 rb17 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb18 rb17 rb18 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb19 rb18 rb19 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb20 rb19 rb20 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb21 rb20 rb21 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb22 rb21 rb22 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb23 rb22 rb23 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb24 rb23 rb24 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb25 rb24 rb25 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb26 rb25 rb26 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb27 rb26 rb27 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb28 rb27 rb28 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb29 rb28 rb29 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb30 rb29 rb30 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb31 rb30 rb31 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb32 rb31 rb32 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb33 rb32 rb33 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb34 rb33 rb34 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb35 rb34 rb35 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb36 rb35 rb36 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb37 rb36 rb37 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb38 rb37 rb38 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb39 rb38 rb39 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb40 rb39 rb40 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb41 rb40 rb41 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb42 rb41 rb42 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb43 rb42 rb43 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb44 rb43 rb44 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb45 rb44 rb45 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb46 rb45 rb46 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb47 rb46 rb47 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb48 rb47 rb48 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb49 rb48 rb49 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb50 rb49 rb50 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb51 rb50 rb51 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb52 rb51 rb52 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb53 rb52 rb53 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb54 rb53 rb54 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb55 rb54 rb55 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb56 rb55 rb56 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb57 rb56 rb57 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb58 rb57 rb58 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb59 rb58 rb59 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb60 rb59 rb60 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb61 rb60 rb61 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb62 rb61 rb62 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb63 rb62 rb63 vss rppd w=0.5e-6 l=9.05e-6 b=0
xrb64 rb63 vss vss rppd w=0.5e-6 l=9.05e-6 b=0
* test start-up
* An ideal sink pulls the mirror gate down while vref is below 0.4 V. It is
* enabled by a source that is 0 V at time 0, so every dc analysis sees the
* bare core. A sink that read time itself upset the temperature sweep.
venable enable vss pwl(0 0 100n 1)
bstart pg vss i = 5e-6 * v(enable, vss) * tanh(v(pg, vss) / 0.05) / (1 + exp((v(vref, vss) - 0.4) / 0.02))
.ends
