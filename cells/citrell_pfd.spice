.subckt citrell_pfd vdd vss en ref div up upb dn dnb order
* tristate PFD: two true single-phase set flops, reset when both are set (no common reset node);
* vcp-side pulse in lock (UP / DN) 183 / 188 ps at tt, 238 / 239 ps at ss_hot, 145 / 153 ps at
* ff_cold (pump bench)

* ---- ref flop: au precharges while ref is low, bu falls at ref's rise if au is high
* precharge stack: off while en is low or qu is high, so it never fights the reset
xmu2 xu0 qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmu0 xu enb xu0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmu1 au ref xu vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* reset: au falls once qu and qd are both high, stacks in both orders (no late input is slower)
xmu3a au qd ru1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu3b ru1 qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu3c au qu ru2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu3d ru2 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu3e au enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bu pull-up, in the reset loop
xmu4 bu au vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu5 bu ref yu vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmu6 yu au vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* keeper on au: min inverter forward, L=2 inverter back (loses to the set, reset and precharge
* paths; at L=1 it held au at 0.67 V against the precharge at ff_cold)
xmu7 kau au vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu8 kau au vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu9 au kau vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu10 au kau vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* qu = Q, in the reset loop: drives both reset stacks and the output gates
xmu11 qu bu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmu12 qu bu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* qou: keeper and order buffer, off the reset loop's load
xmu33 qou bu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu34 qou bu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper back onto bu through an L=0.5 inverter
xmu13 bu qou vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu14 bu qou vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* UP outputs (PMOS switches, low = on). vcp side upb = not U, U = nand(bu, d1u): opens at bu's
* fall, one stage before qu rises, and closes at d1u's rise, one stage after qu falls; dump side
* up = qu through two inverters: the dump switch is off while qu is high. Each switch pair makes
* before it breaks at both edges by one stage, and the dump-off window is qu's own.
xmu15 d1u qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu16 d1u qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* U: d1u (the late input at the close) nearest the output
xmu19 ou bu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu20 ou d1u vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu21 ou d1u nu1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmu22 nu1 bu vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* upb driver: 50 um of met2 and the 2 um switch gate; pull-down 1.2 um, the vcp switch on first
xmu25 upb ou vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu26 upb ou vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmu27 niu qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu28 niu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* up driver: pull-up 1.2 um, so the dump switch turns off 18 / 28 / 11 ps (tt / ss_hot / ff_cold)
* after the vcp switch is on, and back on 37 / 46 / 32 ps before it is off (scratch PFD deck)
xmu31 up niu vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xmu32 up niu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- div flop: the same, on div
* precharge stack: off while en is low or qd is high, so it never fights the reset
xmd2 xd0 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmd0 xd enb xd0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmd1 ad div xd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* reset: ad falls once qd and qu are both high, stacks in both orders (no late input is slower)
xmd3a ad qu rd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd3b rd1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd3c ad qd rd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd3d rd2 qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd3e ad enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bd pull-up, in the reset loop
xmd4 bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd5 bd div yd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmd6 yd ad vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* keeper on ad: as on au
xmd7 kad ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd8 kad ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd9 ad kad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd10 ad kad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* qd = Q, in the reset loop: drives both reset stacks and the output gates
xmd11 qd bd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmd12 qd bd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* qod: keeper and order buffer, off the reset loop's load
xmd33 qod bd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd34 qod bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper back onto bd through an L=0.5 inverter
xmd13 bd qod vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd14 bd qod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* DN outputs (NMOS switches, high = on): the same windows, one inverter more on each path for
* the polarity; dn (vcp side) = U, dnb (dump side) = not qd.
xmd15 d1d qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd16 d1d qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd19 od bd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd20 od d1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd21 od d1d nd1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmd22 nd1 bd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmd23 odn od vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd24 odn od vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dn driver: 50 um of met2 and the 1 um switch gate; pull-up 2.5 um, the vcp switch on first
xmd25 dn odn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xmd26 dn odn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd27 nid1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd28 nid1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd29 nid2 nid1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd30 nid2 nid1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dnb driver: pull-down 0.5 um, so the dump switch turns off 18 / 29 / 10 ps (tt / ss_hot /
* ff_cold) after the vcp switch is on, and back on 44 / 53 / 40 ps before it is off (scratch deck)
xmd31 dnb nid2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd32 dnb nid2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ---- en complement (min inverter; static)
xmen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- order flop: DN sampled at UP's rise, 1 = div led ref (the trim's sign); ck and dd from
* the flops' light Q copies (qou, qod) through matched two-inverter buffers
xmo1 oc1 qou vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo2 oc1 qou vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo3 ck oc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo4 ck oc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo5 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo6 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo7 od1 qod vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo8 od1 qod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo9 dd od1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo10 dd od1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* master, transparent while ck is low
xmo11 m1 ckb dd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo12 m1 ck dd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo13 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo14 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo15 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo16 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo17 m1 ck m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo18 m1 ckb m3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* slave, transparent while ck is high
xmo19 s1 ck m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo20 s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo21 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo22 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo23 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo24 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo25 s1 ckb s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo26 s1 ck s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output driver: order = not s1 = dd sampled
xmo27 order s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo28 order s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads
cw_xu xu vss 0.3f $ wire ~3 um met1
cw_au au vss 1f $ wire ~10 um met1
cw_yu yu vss 0.3f $ wire ~3 um met1
cw_bu bu vss 1.5f $ wire ~15 um met1
cw_kau kau vss 0.5f $ wire ~5 um met1
cw_qu qu vss 2f $ wire ~20 um met1 to both reset stacks and the output gates
cw_qou qou vss 1f $ wire ~10 um met1 to keeper and order buffer
cw_up up vss 5f $ wire ~50 um met2 to the pump
cw_upb upb vss 5f $ wire ~50 um met2 to the pump
cw_xd xd vss 0.3f $ wire ~3 um met1
cw_ad ad vss 1f $ wire ~10 um met1
cw_yd yd vss 0.3f $ wire ~3 um met1
cw_bd bd vss 1.5f $ wire ~15 um met1
cw_kad kad vss 0.5f $ wire ~5 um met1
cw_qd qd vss 2f $ wire ~20 um met1 to both reset stacks and the output gates
cw_qod qod vss 1f $ wire ~10 um met1 to keeper and order buffer
cw_dn dn vss 5f $ wire ~50 um met2 to the pump
cw_dnb dnb vss 5f $ wire ~50 um met2 to the pump
cw_d1u d1u vss 0.5f $ wire ~5 um met1
cw_ou ou vss 0.5f $ wire ~5 um met1
cw_nu1 nu1 vss 0.2f $ wire ~2 um met1
cw_niu niu vss 0.5f $ wire ~5 um met1
cw_d1d d1d vss 0.5f $ wire ~5 um met1
cw_od od vss 0.5f $ wire ~5 um met1
cw_nd1 nd1 vss 0.2f $ wire ~2 um met1
cw_odn odn vss 0.5f $ wire ~5 um met1
cw_nid1 nid1 vss 0.5f $ wire ~5 um met1
cw_nid2 nid2 vss 0.5f $ wire ~5 um met1
cw_enb enb vss 2f $ wire ~20 um met1 to both flops
cw_xu0 xu0 vss 0.2f $ wire ~2 um met1
cw_xd0 xd0 vss 0.2f $ wire ~2 um met1
cw_ru1 ru1 vss 0.2f $ wire ~2 um met1
cw_ru2 ru2 vss 0.2f $ wire ~2 um met1
cw_rd1 rd1 vss 0.2f $ wire ~2 um met1
cw_rd2 rd2 vss 0.2f $ wire ~2 um met1
cw_oc1 oc1 vss 0.5f $ wire ~5 um met1
cw_ck ck vss 1.5f $ wire ~15 um met1
cw_ckb ckb vss 1.5f $ wire ~15 um met1
cw_od1 od1 vss 0.5f $ wire ~5 um met1
cw_dd dd vss 0.5f $ wire ~5 um met1
cw_m1 m1 vss 0.5f $ wire ~5 um met1
cw_m2 m2 vss 0.5f $ wire ~5 um met1
cw_m3 m3 vss 0.5f $ wire ~5 um met1
cw_s1 s1 vss 0.5f $ wire ~5 um met1
cw_s2 s2 vss 0.5f $ wire ~5 um met1
cw_s3 s3 vss 0.5f $ wire ~5 um met1
cw_order order vss 10f $ wire ~100 um met2 to the logic
.ends citrell_pfd
