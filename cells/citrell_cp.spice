.subckt citrell_cp vdd vss en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0 icp3 icp2 icp1 icp0

* ---- control complements (min inverters)
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi3 t4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi4 t4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi5 t3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi6 t3b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi7 t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi8 t2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi9 t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi10 t1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi11 t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi12 t0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi13 i3b icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi14 i3b icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi15 i2b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi16 i2b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi17 i1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi18 i1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi19 i0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmi20 i0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- reference: ibias (10 uA from the bias block) into a cascoded diode of 30 (or 17) units.
* Unit NMOS W4/L1: 0.33-0.59 uA, weak-to-moderate inversion, Vdsat ~0.1 V; L=1 for matching.
xmcr ibias vcn dref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdr dref ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17 mult=17
xmdr3 dref g3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=13 mult=13
* g3 = ibias while icp3 = 0, vss while icp3 = 1
xmg3n g3 i3b ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3p g3 icp3 ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3d g3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* g0..g2 = ibias while icpk = 1, vss otherwise
xmg0n g0 icp0 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg0p g0 i0b ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg0d g0 i0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1n g1 icp1 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1p g1 i1b ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1d g1 i1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2n g2 icp2 ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2p g2 i2b ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2d g2 i2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- cascode bias: 4 units into a PMOS diode (vbp), mirrored 1:1 into a narrow NMOS diode:
* vcn = Vgs(cascode) + ~0.15 V, so the mirror drains sit near 0.15 V.
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb5 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* vcnd: the DN output cascode's own copy of vcn at 3x current (fast start), held at vss while en
* is low (no DN current), so vcn, the replica and the servo stay settled
xmb6 vcnd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xmb7 vcnd vcnd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 m=3 mult=3
xmb8 vcnd enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- DN sink: 10 + icp[2:0] units, cascode, steering switches to vcp or dump
xmdn ddn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmdn0 ddn g0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn1 ddn g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmdn2 ddn g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* cascode and switches at half the first cut's width; with the PFD's common window end the
* charge per ps near lock is 1.07-1.09x the DC current (first cut 1.29-1.34x; pump bench)
xmdnc cdn vcnd ddn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsdn vcp dn cdn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsdnb dump dnb cdn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- replica of the DN sink, switch always on, into node rr
xmrn drn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10
xmrn0 drn g0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrn1 drn g1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xmrn2 drn g2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmrnc crn vcn drn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrns rr vdd crn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- replica UP source: 100 units PMOS W1/L2 (weak inversion); the gate area sets UP/DN matching:
* -3.2 to +3.4% at 0.9 V over the eight tt mismatch samples (pump bench, mult as drawn)
xmrp drm vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100 mult=100
xmrps rr vss drp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain gates: the main UP source's drains cut off while en is low (no UP current) with the servo
* and its gate settled; the replica's own always on, matched, so its drop cancels
xmgu dup enb dum vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmgr drp vss drm vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- main UP source: 68 fixed units + trim legs 32 (on while trim4 = 0), 16, 8, 4, 2, each
* leg of the replica's unit; -32% to +30% in 2% steps. The eight tt mismatch samples trim in lock
* to codes -11 to +8 (pump bench)
xmup dum vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=68 mult=68 $ 100 - 32
xmup4 dum gt4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32 $ sign leg, 32%
xmup3 dum gt3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16 $ 16%
xmup2 dum gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ 8%
xmup1 dum gt1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ 4%
xmup0 dum gt0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ LSB 2%, two units
xmsup vcp upb dup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsupb dump up dup vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim gate selects: gt4 = vgp while trim4 = 0; gtk = vgp while trimk = 1; else vdd
xmt4n gt4 t4b vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt4p gt4 trim4 vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt4u gt4 t4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3n gt3 trim3 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3p gt3 t3b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt3u gt3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2n gt2 trim2 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2p gt2 t2b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt2u gt2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1n gt1 trim1 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1p gt1 t1b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt1u gt1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt0n gt0 trim0 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt0p gt0 t0b vgp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmt0u gt0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- A1, servo: (+) rr, (-) vcp, out vgp; Miller capacitor vgp-rr across the replica PMOS
* NMOS half (works from ~0.7 V up), tail 4 units
xms1 sa1 rr stn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 vgp vcp stn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 stn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* lvt mirror, so the input pair keeps its drain headroom to vcp 1.5 V at ss, 1.71 V, -40 C: with
* pfet_01v8 sa1 sat at 0.57 V and UP rose to 13.9 uA at 1.5 V; lvt: sa1 1.03 V, UP within 0.7%
* of DN over 0.3-1.5 V (crossing ss_cold, DC)
xms4 sa1 sa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms5 vgp sa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PMOS half (works up to ~1.1 V at 1.71 V), tail 1:1 of vbp
xms6 sb1 rr stp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms7 vgp vcp stp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms8 stp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms9 sb1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms10 vgp sb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Miller 0.8 pF with a 20 k nulling resistor (above 1/gm of the replica: the zero moves to the
* left half plane); the first cut's 0.4 pF alone rang for about 0.5 us (scratch start deck, tt)
xccs vgp ccz sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrcz ccz rr vss sky130_fd_pr__res_high_po w=0.35 l=19.14

* ---- A2, dump buffer: (+) vcp, (-) and out dump; 1 pF on dump holds it through a pulse.
* Each half's tail (16-28 uA) exceeds the largest pump current (11.6 uA), which the dump node
* must take alone while the other switch is steered to vcp (long pulses in acquisition).
xma1 aa1 vcp atn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma2 dump dump atn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma3 atn ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48 mult=48
* NMOS half's mirror lvt, so the input pair keeps its drain headroom to vcp 1.5 V at ss, 1.71 V,
* -40 C: held-vcp charge a cycle at 1.5 V -5.08 fC with pfet_01v8 W8/L1, -0.60 with lvt W16/L2
* (crossing ss_cold). L = 2: lvt at L = 1 moved the charge at 0.9 V by +0.10 to +0.33 fC over
* the corners, at L = 2 by +0.01 to +0.20. Untrimmed offset at tt +56 / +2 / -35 ps at vcp
* 0.3 / 0.9 / 1.5 V (was +56 / -6 / -128; pump bench)
xma4 aa1 aa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
xma5 dump aa1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 mult=8
xma6 ab1 vcp atp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma7 dump dump atp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma8 atp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=12 mult=12
xma9 ab1 ab1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xma10 dump ab1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* 1.0 pF: (22.35 um)^2 x 2 fF/um2
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- estimated wire loads
cw_enb enb vss 3f $ wire ~30 um met1 to the header and vcnd
cw_t4b t4b vss 0.5f $ wire ~5 um met1
cw_t3b t3b vss 0.5f $ wire ~5 um met1
cw_t2b t2b vss 0.5f $ wire ~5 um met1
cw_t1b t1b vss 0.5f $ wire ~5 um met1
cw_t0b t0b vss 0.5f $ wire ~5 um met1
cw_i3b i3b vss 0.5f $ wire ~5 um met1
cw_i2b i2b vss 0.5f $ wire ~5 um met1
cw_i1b i1b vss 0.5f $ wire ~5 um met1
cw_i0b i0b vss 0.5f $ wire ~5 um met1
cw_vbn ibias vss 8f $ wire ~80 um met1 along the NMOS mirror rows
cw_dref dref vss 3f $ wire ~30 um met1
cw_g3 g3 vss 3f $ wire ~30 um met1
cw_g0 g0 vss 1f $ wire ~10 um met1
cw_g1 g1 vss 1.5f $ wire ~15 um met1
cw_g2 g2 vss 2f $ wire ~20 um met1
cw_vbp vbp vss 4f $ wire ~40 um met1
cw_vcn vcn vss 3f $ wire ~30 um met1
cw_vcnd vcnd vss 2f $ wire ~20 um met1
cw_dum dum vss 1f $ wire ~10 um met1
cw_drm drm vss 1f $ wire ~10 um met1
cw_ddn ddn vss 2f $ wire ~20 um met1
cw_cdn cdn vss 1f $ wire ~10 um met1
cw_drn drn vss 2f $ wire ~20 um met1
cw_crn crn vss 1f $ wire ~10 um met1
cw_rr rr vss 3f $ wire ~30 um met1
cw_drp drp vss 3f $ wire ~30 um met1 along the replica row
cw_dup dup vss 3.5f $ wire ~35 um met1 along the UP row (130 units)
cw_gt4 gt4 vss 4f $ wire ~40 um met1
cw_gt3 gt3 vss 2f $ wire ~20 um met1
cw_gt2 gt2 vss 1f $ wire ~10 um met1
cw_gt1 gt1 vss 1f $ wire ~10 um met1
cw_gt0 gt0 vss 0.5f $ wire ~5 um met1
cw_vgp vgp vss 8f $ wire ~80 um met1 over both PMOS rows
cw_vcp vcp vss 5f $ wire ~50 um met2 to the filter
cw_dump dump vss 3f $ wire ~30 um met1
cw_sa1 sa1 vss 1f $ wire ~10 um met1
cw_sb1 sb1 vss 1f $ wire ~10 um met1
cw_stn stn vss 1f $ wire ~10 um met1
cw_stp stp vss 1f $ wire ~10 um met1
cw_aa1 aa1 vss 1f $ wire ~10 um met1
cw_ab1 ab1 vss 1f $ wire ~10 um met1
cw_atn atn vss 1f $ wire ~10 um met1
cw_atp atp vss 1f $ wire ~10 um met1
.ends citrell_cp
