* citrell_bias: reference current, ring tail bias, replica level shifter, presets

* ratio unit: res_high_po 0.35 x 9.2 um; ladders of equal units keep their ratios in temperature
.subckt citrell_bias_unit top bot vss
xr top bot vss sky130_fd_pr__res_high_po w=0.35 l=9.2
.ends citrell_bias_unit

.subckt citrell_bias vdd vss pd vc psel1 psel0 vtune nbias ibias vpreset
* --- power-down control
xi1 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- Iref = (vdd/2)/Rb, Rb of the ring loads' res_high_po
* divider: 18 ratio units, tap at 9 (vdd/2); off in pd
xdsw d0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdu18 d0 du17 vss citrell_bias_unit
xdu17 du17 du16 vss citrell_bias_unit
xdu16 du16 du15 vss citrell_bias_unit
xdu15 du15 du14 vss citrell_bias_unit
xdu14 du14 du13 vss citrell_bias_unit
xdu13 du13 du12 vss citrell_bias_unit
xdu12 du12 du11 vss citrell_bias_unit
xdu11 du11 du10 vss citrell_bias_unit
xdu10 du10 vk vss citrell_bias_unit
xdu9 vk du8 vss citrell_bias_unit
xdu8 du8 du7 vss citrell_bias_unit
xdu7 du7 du6 vss citrell_bias_unit
xdu6 du6 du5 vss citrell_bias_unit
xdu5 du5 du4 vss citrell_bias_unit
xdu4 du4 du3 vss citrell_bias_unit
xdu3 du3 du2 vss citrell_bias_unit
xdu2 du2 du1 vss citrell_bias_unit
xdu1 du1 vss vss citrell_bias_unit
* OTA_b: NMOS pair (inputs near 0.9 V), PMOS mirror; output pg drives the PMOS mirrors
xa1 a1 rb at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 pg vk at vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 pg a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5 at nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* master: pg sets Iref into Rb (0.35 x 44.4 um: Iref keeps the first cut's value, ibias 0.791 V at tt)
xmb rb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb rb vss vss sky130_fd_pr__res_high_po w=0.35 l=44.4
xcpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- start-up and power-down
xs1 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 su nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 nd pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 vtune pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast start: fast stays high for several us after power-up or pd and shorts the filter
* resistors below, so that the filtered lines settle with the rest of the block
xtc tc pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtc2 tm pg tc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two L 8 in series: L 20 fails the ss models' checks
xtk vss tm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sets the hold with xtc
xtr tm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtf tm fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latches tm high once fast falls
xt1 fast tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: tm ramps slowly through the threshold
xt2 fast tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt4 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* --- mirrors from pg (PMOS W=4/L=1 = Iref)
* ibias: Iref/2 into the pump's NMOS diode
xmib ibias pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nd: internal NMOS bias, Iref/2
xmnd nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ndq: nd filtered for the tail of OTA3 (5 M x ~1.1 pF), whose current noise lands on nbias
xrnq nd ndq vss sky130_fd_pr__res_high_po w=0.35 l=5077
xsnq nd fast ndq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnqp nd fastb ndq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnq vss ndq vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* --- tail bias: a replica half stage (load unit, tuning unit, a unit's share of the pair fully
* on, tail switch and unit) held by OTA3 at vdd - V_sw: each tail unit carries V_sw (g_u + g_t),
* so the tail current follows the tuning conductance and the swing holds as vtune moves
xql vdd q vss sky130_fd_pr__res_high_po w=0.35 l=14
xqt q vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqp q vdd qp vss sky130_fd_pr__nfet_01v8 w=13 l=0.30 ad=3.77 as=3.77 pd=26.58 ps=26.58
xqs qp pdb qt vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
* the tail unit as four 0.30 um devices in series, each 4.75x wide: the short-channel law of the
* ring's 6/0.30 tails (a 24 um stack carries 0.843x a unit's current at the unit's V_GS at tt,
* hence 28.5), with 16x the gate area against flicker
xqn1 qt nbias qn1 vss sky130_fd_pr__nfet_01v8 w=28.5 l=0.30 ad=8.27 as=8.27 pd=58.58 ps=58.58
xqn2 qn1 nbias qn2 vss sky130_fd_pr__nfet_01v8 w=28.5 l=0.30 ad=8.27 as=8.27 pd=58.58 ps=58.58
xqn3 qn2 nbias qn3 vss sky130_fd_pr__nfet_01v8 w=28.5 l=0.30 ad=8.27 as=8.27 pd=58.58 ps=58.58
xqn4 qn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=28.5 l=0.30 ad=8.27 as=8.27 pd=58.58 ps=58.58
* OTA3: nbias rises while q sits above sw
xn1 n1 q nt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um2 against flicker
xn2 nbias sw nt vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 nbias n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn5 nt ndq vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnb vss nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- PTAT core: I_P = VT ln(8)/R1 (Q2 eight times Q1), OTA_P holds qa at qb
xq1 vss vss qa sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss qc sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
xr1 qb qc vss sky130_fd_pr__res_high_po w=0.35 l=4.46
xm1 qa pp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 qb pp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up: ~0.3 uA into each branch from pg
xk1 qa pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2 qb pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* OTA_P: lvt PMOS pair (inputs ~0.7 V), NMOS mirror; pp rises while qb sits above qa
xp5 pt pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp6 pm qb pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp7 pp qa pt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp8 pm pm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9 pp pm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp vdd pp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpp pp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* temperature term I_T = 7.5 I_P - 1.4 Iref, sunk from x: conductance added to every tuning unit,
* rising with temperature. The difference carries the PTAT core's noise times 7.5, so its mirror
* gate yf is filtered (5 M x ~0.5 pF) and only xyx's own noise reaches x.
xmy y pp vdd vdd sky130_fd_pr__pfet_01v8 w=29.92 l=2 ad=8.68 as=8.68 pd=60.42 ps=60.42
xny y nd vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=1 ad=1.6 as=1.6 pd=11.58 ps=11.58
xyd y y vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xyx x yf vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 128 um2: its flicker goes straight to x
xryf y yf vss sky130_fd_pr__res_high_po w=0.35 l=5077
xsyf y fast yf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsyfp y fastb yf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcyf vss yf vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* --- replica level shifter
* reference divider from vdd: r at 0.158 vdd below vdd (~0.28 V, mid-swing of the ring's tuning
* PMOS), sw at 0.542 vdd below vdd for the tail replica; ratios of one family, no mirrored
* currents into resistors.
xdrs top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdra top rtap vss sky130_fd_pr__res_high_po w=0.35 l=27.5
xdrb rtap sw vss sky130_fd_pr__res_high_po w=0.35 l=69.2
xdrc sw vss vss sky130_fd_pr__res_high_po w=0.35 l=82.6
* r filtered (5 M x ~1.9 pF); the cap to vdd keeps the replica's V_sd on vdd
xrrf rtap r vss sky130_fd_pr__res_high_po w=0.35 l=5077
xsrf rtap fastb r vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrf r vdd r r sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ accumulation: 1.74 pF at V_gb 0.28 V
* native follower into R_v: I_v = (vc - Vgs)/R_v, sunk from x; native so that it conducts
* at vc 0.3 V, its source ~0.2 V below vc at 1.5 V, where x leaves it in saturation
xmv x vc sv vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_v ~27 k: Kvco ~100 MHz/V at 1 GHz
xrv sv vss vss sky130_fd_pr__res_high_po w=0.35 l=26
* base conductance I_0 = V_x / R_0 (~40 uA): keeps the tuning PMOS near triode at vc 0.3 V
* (slope); a resistor of the family carries no flicker
xr0 x vss vss sky130_fd_pr__res_high_po w=0.35 l=37.4
* replica: four of the ring's tuning units at Vsd = Vx
xrep x vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4 mult=4
* OTA2: holds x at r by vtune; two stages, so that vtune reaches down to ~0.2 V. Its input noise
* reaches vtune about 1.5x (the replica's g_ds over its g_m).
xo1 o1 r ot vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo2 o2 x ot vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xo3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo4 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo5 ot nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo6 vtune o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xo7 vtune nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller compensation, nulling resistor
xcc o2 cz sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xrz cz vtune vss sky130_fd_pr__res_high_po w=0.35 l=0.7
xcvt vtune vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- vpreset from a level that does not scale with vdd: Vbe3 + 6 I_P R_x over the ten-unit
* ladder (vt ~1.02 V, within 11 mV from -40 to 125 C at tt, ss_hot, ff_cold); taps 5/6/7,
* amplified by OTA_v: 0.76 / 0.91 / 1.05 V at tt, 27 C
xmg vt pp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* R_x sets vt's temperature coefficient near zero
xrxg vt qx vss sky130_fd_pr__res_high_po w=0.35 l=6
xq3 vss vss qx sky130_fd_pr__pnp_05v5_W3p40L3p40
xlu10 vt lu9 vss citrell_bias_unit
xlu9 lu9 lu8 vss citrell_bias_unit
xlu8 lu8 l7 vss citrell_bias_unit
xlu7 l7 l6 vss citrell_bias_unit
xlu6 l6 l5 vss citrell_bias_unit
xlu5 l5 lu4 vss citrell_bias_unit
xlu4 lu4 lu3 vss citrell_bias_unit
xlu3 lu3 lu2 vss citrell_bias_unit
xlu2 lu2 lu1 vss citrell_bias_unit
xlu1 lu1 vss vss citrell_bias_unit
* decode: s5 = NOR(psel1, psel0), s7 = NOR(psel1b, psel0), s6 = psel0
xd1 p1b psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2 p1b psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3 p0b psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4 p0b psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn51 s5 psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn52 s5 psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn53 s5 psel0 n5 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn54 n5 psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn55 s5b s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn56 s5b s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn71 s7 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn72 s7 psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn73 s7 psel0 n7 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn74 n7 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xn75 s7b s7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn76 s7b s7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* transmission gates into vsel (a gate input)
xt5n l5 s5 vsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt5p l5 s5b vsel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt6n l6 psel0 vsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt6p l6 p0b vsel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt7n l7 s7 vsel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt7p l7 s7b vsel vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA_v: lvt PMOS pair (inputs 0.5-0.7 V), NMOS mirror; R_f 9 units, R_g 17 units, gain ~1.47
* with the amplifier's own; drives the filter's preset (40 uA tail)
xv5 vs pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xv6 vm vsel vs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xv7 vpreset fb vs vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xv8 vm vm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xv9 vpreset vm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfu9 vpreset fu8 vss citrell_bias_unit
xfu8 fu8 fu7 vss citrell_bias_unit
xfu7 fu7 fu6 vss citrell_bias_unit
xfu6 fu6 fu5 vss citrell_bias_unit
xfu5 fu5 fu4 vss citrell_bias_unit
xfu4 fu4 fu3 vss citrell_bias_unit
xfu3 fu3 fu2 vss citrell_bias_unit
xfu2 fu2 fu1 vss citrell_bias_unit
xfu1 fu1 fb vss citrell_bias_unit
xgu17 fb gu16 vss citrell_bias_unit
xgu16 gu16 gu15 vss citrell_bias_unit
xgu15 gu15 gu14 vss citrell_bias_unit
xgu14 gu14 gu13 vss citrell_bias_unit
xgu13 gu13 gu12 vss citrell_bias_unit
xgu12 gu12 gu11 vss citrell_bias_unit
xgu11 gu11 gu10 vss citrell_bias_unit
xgu10 gu10 gu9 vss citrell_bias_unit
xgu9 gu9 gu8 vss citrell_bias_unit
xgu8 gu8 gu7 vss citrell_bias_unit
xgu7 gu7 gu6 vss citrell_bias_unit
xgu6 gu6 gu5 vss citrell_bias_unit
xgu5 gu5 gu4 vss citrell_bias_unit
xgu4 gu4 gu3 vss citrell_bias_unit
xgu3 gu3 gu2 vss citrell_bias_unit
xgu2 gu2 gu1 vss citrell_bias_unit
xgu1 gu1 vss vss citrell_bias_unit
xcvp vss vpreset vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* --- estimated wiring
cw_pg pg vss 8f $ wire ~80 um met1 to seven mirror gates
cw_nd nd vss 5f $ wire ~50 um met1
cw_q q vss 2f $ wire ~20 um met1
cw_sw sw vss 2f $ wire ~20 um met1
cw_n1 n1 vss 1f $ wire ~10 um met1
cw_nt nt vss 1f $ wire ~10 um met1
cw_rb rb vss 2f $ wire ~20 um met1
cw_vk vk vss 2f $ wire ~20 um met1
cw_at at vss 1f $ wire ~10 um met1
cw_a1 a1 vss 1f $ wire ~10 um met1
cw_su su vss 1f $ wire ~10 um met1
cw_x x vss 2f $ wire ~20 um met1
cw_sv sv vss 1f $ wire ~10 um met1
cw_r r vss 2f $ wire ~20 um met1
cw_rtap rtap vss 2f $ wire ~20 um met1
cw_yf yf vss 2f $ wire ~20 um met1
cw_tm tm vss 1f $ wire ~10 um met1
cw_fast fast vss 2f $ wire ~20 um met1
cw_fastb fastb vss 2f $ wire ~20 um met1
cw_tc tc vss 1f $ wire ~10 um met1
cw_ndq ndq vss 3f $ wire ~30 um met1
cw_top top vss 1f $ wire ~10 um met1
cw_qn1 qn1 vss 1f $ wire ~10 um met1
cw_qn2 qn2 vss 1f $ wire ~10 um met1
cw_qn3 qn3 vss 1f $ wire ~10 um met1
cw_o1 o1 vss 1f $ wire ~10 um met1
cw_o2 o2 vss 1f $ wire ~10 um met1
cw_ot ot vss 1f $ wire ~10 um met1
cw_vtune vtune vss 10f $ wire ~100 um met2 toward the ring
cw_nbias nbias vss 10f $ wire ~100 um met2 toward the ring
cw_ibias ibias vss 20f $ wire ~200 um met2 to the pump
cw_vsel vsel vss 3f $ wire ~30 um met1
cw_fb fb vss 1f $ wire ~10 um met1
cw_vt vt vss 2f $ wire ~20 um met1
cw_vpreset vpreset vss 20f $ wire ~200 um met2 to the filter
cw_pdb pdb vss 3f $ wire ~30 um met1
.ends citrell_bias
