* citrell_pfd: tristate phase-frequency detector with reset delay and the trim's order flop.
* Two resettable rising-edge set flops (true single-phase, with weak keepers so that no node
* floats for a reference half-period at 125 C), the AND of their outputs (two NAND2) as a common
* reset, so UP and DN both show a minimum pulse in lock (no dead zone).
* en low holds the reset: UP and DN stay off. `order` is a static master-slave flop that
* samples DN at UP's rising edge (the flops' Q nodes through matched two-inverter buffers): 1 = DN rose first
* (div led ref), the sign the trim needs (design review R13).
* Outputs, from each flop's Q and Q delayed by two inverters: the vcp-side switch gate (upb, dn)
* carries the union of the two (the wider window), the dump-side gate (up, dnb) their
* intersection (the narrower one), so each pair makes before it breaks at both edges and the
* source nodes never float. UP and DN are built alike, so the charge each pulse delivers,
* I x (intersection + half the two overlaps), matches between them. A deck at tt with vcp held
* by a source, each pulse's charge integrated apart, put the -0.38 fC a cycle of skewed drivers
* (a slow dump-gate edge on UP, DN breaking before making) on the drivers, not on the switches.
.subckt citrell_pfd vdd vss en ref div up upb dn dnb order

* ---- ref flop: au precharges while ref is low, bu falls at ref's rise if au is high
xmu1 xu ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu2 au rst xu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu3 au rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu4 bu au vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu5 bu ref yu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu6 yu au vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* keeper on au: min inverter forward, L=1 inverter back (loses to the set and reset paths)
xmu7 kau au vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu8 kau au vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu9 au kau vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu10 au kau vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* qu = Q, sized for its ~20 fF fan-out (reset NAND, windows, order buffer, keeper);
* keeper back onto bu through an L=1 inverter
xmu11 qu bu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu12 qu bu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu13 bu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu14 bu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outputs (UP, PMOS switches, low = on): qu and qu delayed by two inverters (d2u) give the
* union window U = qu + d2u and the intersection I = qu.d2u. upb (vcp switch) = not U, the wider
* window; up (dump switch) = I, the narrower one: the vcp switch turns on before the dump switch
* turns off and off after it turns on, so the source node always has a path. The charge per
* pulse is I x (I window + half the two overlaps), the same form as DN's below, so UP and DN
* match by construction; every stage is balanced (P/N ~2.4) so no edge is slow.
xmu15 d1u qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu16 d1u qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu17 d2u d1u vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu18 d2u d1u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor(qu, d2u): series PMOS 2 um each against single 0.42 um NMOS
xmu19 nu1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu20 nou d2u nu1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu21 nou qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu22 nou d2u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu23 ou1 nou vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu24 ou1 nou vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* upb driver: 50 um of met2 and the 2 um switch gate (~8 fF)
xmu25 upb ou1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu26 upb ou1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand(qu, d2u): series NMOS 0.84 um each against single 1 um PMOS
xmu27 nau qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu28 nau d2u vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu29 nau qu au1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmu30 au1 d2u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* up driver: as upb's
xmu31 up nau vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu32 up nau vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- div flop: the same, on div
xmd1 xd div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd2 ad rst xd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd3 ad rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd4 bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd5 bd div yd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd6 yd ad vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd7 kad ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd8 kad ad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd9 ad kad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd10 ad kad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd11 qd bd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd12 qd bd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd13 bd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd14 bd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* outputs (DN, NMOS switches, high = on): the same windows from qd and d2d; dn (vcp switch)
* = U, dnb (dump switch) = not I.
xmd15 d1d qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd16 d1d qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd17 d2d d1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd18 d2d d1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nor(qd, d2d) -> dn driver
xmd19 nd1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd20 nod d2d nd1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd21 nod qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd22 nod d2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd23 dn nod vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd24 dn nod vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* nand(qd, d2d) -> two inverters -> dnb
xmd25 nad qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd26 nad d2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd27 nad qd ad1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd28 ad1 d2d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd29 od1n nad vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd30 od1n nad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd31 dnb od1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd32 dnb od1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- reset: rst = qu.qd + not en, two NAND2, the second sized to drive the four reset gates
* of both flops directly. Loop in lock: nand, nand, au, bu, qu. Pump bench, schematic: vcp-side
* windows 473 ps at tt, 390 ps at ff_cold, 612 ps at ss_hot (dump-side windows ~140 ps less).
xmr1 nr1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 nr1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 nr1 qu nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr4 nrs qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr5 rst nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmr6 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmr7 rst nr1 ens vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmr8 ens en vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- order flop: ck = qu through two inverters, dd = qd through two inverters (matched
* loads on the two flops' Q nodes; the skewed output drivers stay outside the comparison)
xmo1 oc1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo2 oc1 qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo3 ck oc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo4 ck oc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo5 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo6 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmo7 od1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo8 od1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
cw_qu qu vss 2f $ wire ~20 um met1 to nand and output chain
cw_up up vss 5f $ wire ~50 um met2 to the pump
cw_upb upb vss 5f $ wire ~50 um met2 to the pump
cw_xd xd vss 0.3f $ wire ~3 um met1
cw_ad ad vss 1f $ wire ~10 um met1
cw_yd yd vss 0.3f $ wire ~3 um met1
cw_bd bd vss 1.5f $ wire ~15 um met1
cw_kad kad vss 0.5f $ wire ~5 um met1
cw_qd qd vss 2f $ wire ~20 um met1 to nand and output chain
cw_dn dn vss 5f $ wire ~50 um met2 to the pump
cw_dnb dnb vss 5f $ wire ~50 um met2 to the pump
cw_d1u d1u vss 0.5f $ wire ~5 um met1
cw_d2u d2u vss 1f $ wire ~10 um met1
cw_nu1 nu1 vss 0.2f $ wire ~2 um met1
cw_nou nou vss 0.5f $ wire ~5 um met1
cw_ou1 ou1 vss 0.5f $ wire ~5 um met1
cw_nau nau vss 0.5f $ wire ~5 um met1
cw_au1 au1 vss 0.2f $ wire ~2 um met1
cw_d1d d1d vss 0.5f $ wire ~5 um met1
cw_d2d d2d vss 1f $ wire ~10 um met1
cw_nd1 nd1 vss 0.2f $ wire ~2 um met1
cw_nod nod vss 0.5f $ wire ~5 um met1
cw_nad nad vss 0.5f $ wire ~5 um met1
cw_ad1 ad1 vss 0.2f $ wire ~2 um met1
cw_od1n od1n vss 0.5f $ wire ~5 um met1
cw_nr1 nr1 vss 1f $ wire ~10 um met1
cw_nrs nrs vss 0.2f $ wire ~2 um met1
cw_ens ens vss 0.2f $ wire ~2 um met1
cw_rst rst vss 3f $ wire ~30 um met1 to both flops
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
