* citrell_pfd: tristate phase-frequency detector with reset delay and the trim's order flop.
* Two resettable rising-edge set flops (true single-phase, with weak keepers so that no node
* floats for a reference half-period at 125 C), the AND of their outputs delayed by six gates
* into a common reset, so UP and DN both show a minimum pulse in lock (no dead zone).
* en low holds the reset: UP and DN stay off. `order` is a static master-slave flop that
* samples DN at UP's rising edge (the flops' Q nodes through matched two-inverter buffers): 1 = DN rose first
* (div led ref), the sign the trim needs (design review R13).
* Outputs: up = Q of the ref flop, upb its complement, both three gates after the flop's
* internal node (one path through an always-on transmission gate) so they cross together.
* Make before break at the pump: up/upb drive PMOS switches, so their last stage falls fast and
* rises slowly (strong NMOS); dn/dnb drive NMOS switches, so theirs rises fast (strong PMOS).
* Both switches of a pair then conduct during the crossing and the source nodes never float.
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
* qu = Q; keeper back onto bu through an L=1 inverter
xmu11 qu bu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu12 qu bu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu13 bu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu14 bu qu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* up: bu -> qu -> uq2 -> up (three inversions)
xmu15 uq2 qu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu16 uq2 qu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu17 up uq2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu18 up uq2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* upb: bu -> ud1 -> (on gate) ud2 -> upb (two inversions, the gate matches the third stage)
xmu19 ud1 bu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu20 ud1 bu vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu21 ud2 vdd ud1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu22 ud2 vss ud1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu23 upb ud2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmu24 upb ud2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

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
xmd11 qd bd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd12 qd bd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmd13 bd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd14 bd qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd15 dq2 qd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd16 dq2 qd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmd17 dn dq2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmd18 dn dq2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmd19 dd1 bd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd20 dd1 bd vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmd21 dd2 vdd dd1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmd22 dd2 vss dd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd23 dnb dd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmd24 dnb dd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- reset: rr = qu.qd + not en (two NAND2), then four inverters of delay to rst.
* Pulse in lock ~ nand, nand, 4 inverters, au, bu, 2 output stages: >= 150 ps at ff_cold.
xmr1 nr1 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 nr1 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 nr1 qu nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr4 nrs qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr5 rr nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr6 rr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr7 rr nr1 ens vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr8 ens en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr9 r1 rr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr10 r1 rr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr11 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr12 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr13 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr14 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* last stage drives four reset gates in both flops
xmr15 rst r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmr16 rst r3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
cw_uq2 uq2 vss 0.5f $ wire ~5 um met1
cw_ud1 ud1 vss 0.5f $ wire ~5 um met1
cw_ud2 ud2 vss 0.5f $ wire ~5 um met1
cw_up up vss 5f $ wire ~50 um met2 to the pump
cw_upb upb vss 5f $ wire ~50 um met2 to the pump
cw_xd xd vss 0.3f $ wire ~3 um met1
cw_ad ad vss 1f $ wire ~10 um met1
cw_yd yd vss 0.3f $ wire ~3 um met1
cw_bd bd vss 1.5f $ wire ~15 um met1
cw_kad kad vss 0.5f $ wire ~5 um met1
cw_qd qd vss 2f $ wire ~20 um met1 to nand and output chain
cw_dq2 dq2 vss 0.5f $ wire ~5 um met1
cw_dd1 dd1 vss 0.5f $ wire ~5 um met1
cw_dd2 dd2 vss 0.5f $ wire ~5 um met1
cw_dn dn vss 5f $ wire ~50 um met2 to the pump
cw_dnb dnb vss 5f $ wire ~50 um met2 to the pump
cw_nr1 nr1 vss 1f $ wire ~10 um met1
cw_nrs nrs vss 0.2f $ wire ~2 um met1
cw_ens ens vss 0.2f $ wire ~2 um met1
cw_rr rr vss 1f $ wire ~10 um met1
cw_r1 r1 vss 1f $ wire ~10 um met1
cw_r2 r2 vss 1f $ wire ~10 um met1
cw_r3 r3 vss 1f $ wire ~10 um met1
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
