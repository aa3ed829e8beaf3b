* citrell_ring: banded three-stage CML ring oscillator

* load unit: res_high_po 0.35 x 14 um, the family of Rb and the filter's R1
.subckt citrell_ring_unit top bot vss n=1
xrh top bot vss sky130_fd_pr__res_high_po w=0.35 l=14 m={n} mult={n}
.ends citrell_ring_unit

* one stage: op follows ip, on follows in; gb5..gb0 load switches (low = on),
* g5..g0 tail legs (high = on), gen the base tail leg
.subckt citrell_ring_stage vdd vss ip in op on vtune nbias gen g5 g4 g3 g2 g1 g0 gb5 gb4 gb3
+ gb2 gb1 gb0
* pair: its gates set most of the node capacitance (no MIM); L 0.30 against flicker. 320 um
* rather than 300: with the wire on the switch nets q_max at ff_cold fell to 0.488 pC (a 5 x 5
* um MIM on each node gave back only 0.507). Ring bench, band of 1 GHz at 0.9 V: q_max 0.62 /
* 0.76 / 0.53 pC, swing 0.55 / 0.57 / 0.53 V (tt / ss_hot / ff_cold)
xpairp on ip cs vss sky130_fd_pr__nfet_01v8 w=320 l=0.30 ad=92.8 as=92.8 pd=640.58 ps=640.58
xpairn op in cs vss sky130_fd_pr__nfet_01v8 w=320 l=0.30 ad=92.8 as=92.8 pd=640.58 ps=640.58

* base: 17 units always on; one tuning PMOS (0.84/0.35 lvt) a load unit, gate at vtune
xloadp op vdd vss citrell_ring_unit n=17
xloadn on vdd vss citrell_ring_unit n=17
xtunep op vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=17 mult=17
xtunen on vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=17 mult=17
* segment k: 2^k units and their tuning PMOS behind a switch at the vdd end (2.5 um a
* unit: its capacitance hangs behind the resistor), so the tuning conductance follows the band.
* Switches are drawn as 5 um fingers (16 / 8 / 4 / 2 at segments 5-2) with sp and sn on the
* inner stripes, 0.29 um of diffusion a stripe. Wire: about 3 um a unit along the segment's
* heads and tuning sources, and 20 um to the switch row at the vdd end.
* segment 5: 32 units
xswitchp5 sp5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=80.0 l=0.15 ad=11.6 as=13.05 pd=84.64 ps=95.22
xswitchn5 sn5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=80.0 l=0.15 ad=11.6 as=13.05 pd=84.64 ps=95.22
xloadp5 sp5 op vss citrell_ring_unit n=32
xloadn5 sn5 on vss citrell_ring_unit n=32
xtunep5 op vtune sp5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=32 mult=32
xtunen5 on vtune sn5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=32 mult=32
cw_sp5 sp5 vss 12f $ wire ~120 um met1
cw_sn5 sn5 vss 12f $ wire ~120 um met1
* segment 4: 16 units
xswitchp4 sp4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=5.8 as=7.25 pd=42.32 ps=52.9
xswitchn4 sn4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=5.8 as=7.25 pd=42.32 ps=52.9
xloadp4 sp4 op vss citrell_ring_unit n=16
xloadn4 sn4 on vss citrell_ring_unit n=16
xtunep4 op vtune sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16 mult=16
xtunen4 on vtune sn4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=16 mult=16
cw_sp4 sp4 vss 7f $ wire ~70 um met1
cw_sn4 sn4 vss 7f $ wire ~70 um met1
* segment 3: 8 units
xswitchp3 sp3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74
xswitchn3 sn3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=20.0 l=0.15 ad=2.9 as=4.35 pd=21.16 ps=31.74
xloadp3 sp3 op vss citrell_ring_unit n=8
xloadn3 sn3 on vss citrell_ring_unit n=8
xtunep3 op vtune sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=8 mult=8
xtunen3 on vtune sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=8 mult=8
cw_sp3 sp3 vss 4.5f $ wire ~45 um met1
cw_sn3 sn3 vss 4.5f $ wire ~45 um met1
* segment 2: 4 units
xswitchp2 sp2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswitchn2 sn2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
xloadp2 sp2 op vss citrell_ring_unit n=4
xloadn2 sn2 on vss citrell_ring_unit n=4
xtunep2 op vtune sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4 mult=4
xtunen2 on vtune sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4 mult=4
cw_sp2 sp2 vss 3f $ wire ~30 um met1
cw_sn2 sn2 vss 3f $ wire ~30 um met1
* segment 1: 2 units
xswitchp1 sp1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswitchn1 sn1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloadp1 sp1 op vss citrell_ring_unit n=2
xloadn1 sn1 on vss citrell_ring_unit n=2
xtunep1 op vtune sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
xtunen1 on vtune sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=2 mult=2
cw_sp1 sp1 vss 2.5f $ wire ~25 um met1
cw_sn1 sn1 vss 2.5f $ wire ~25 um met1
* segment 0: 1 unit
xswitchp0 sp0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswitchn0 sn0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xloadp0 sp0 op vss citrell_ring_unit n=1
xloadn0 sn0 on vss citrell_ring_unit n=1
xtunep0 op vtune sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtunen0 on vtune sn0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_sp0 sp0 vss 2.5f $ wire ~25 um met1
cw_sn0 sn0 vss 2.5f $ wire ~25 um met1

* tails: 6/0.30 a unit at nbias (L against flicker; V_DSsat); a switch at each leg's drain,
* 1.8 um a unit. Segments 4 and 5 at 5/6 of a unit each: at band 63 the stage nears the
* replica's DC swing (0.87 V at ss_hot with full legs), above the pair's V_th, and the pair
* left saturation at the bottom of it (-22 / -56 mV at tt / ss_hot); 5/6 keeps each band step
* positive (3/4 on segment 5 alone left band 32 3.2 MHz below band 31 at ff_cold).
* Ring bench, least V_DS - V_DSsat of pair and tails over a cycle, band 63 at 0.9 V:
* +78 / +25 / +130 mV (tt / ss_hot / ff_cold); band 0: +292 / +164 / +340 mV
* Legs are drawn as fingers of 3.6-6 um, an even count where there are several, with t on the
* inner stripes of both devices and about 10 um of wire between them.
xtailsw cs gen t vss sky130_fd_pr__nfet_01v8 w=30.6 l=0.15 ad=5.916 as=4.437 pd=43.12 ps=32.34
xtail t nbias vss vss sky130_fd_pr__nfet_01v8 w=102 l=0.30 ad=14.79 as=16.27 pd=107.8 ps=118.6
cw_t t vss 2.5f $ wire ~25 um met1
xtailsw5 cs g5 t5 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=8.352 as=6.96 pd=61.08 ps=50.9
xtail5 t5 nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.3 ad=23.2 as=24.65 pd=169.3 ps=179.9
cw_t5 t5 vss 3.5f $ wire ~35 um met1
xtailsw4 cs g4 t4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=5.22 as=3.48 pd=37.74 ps=25.16
xtail4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 ad=11.6 as=13.05 pd=84.64 ps=95.22
cw_t4 t4 vss 2f $ wire ~20 um met1
xtailsw3 cs g3 t3 vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=3.132 as=2.088 pd=23.34 ps=15.56
xtail3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=48.0 l=0.3 ad=6.96 as=8.352 pd=50.9 ps=61.08
cw_t3 t3 vss 2f $ wire ~20 um met1
xtailsw2 cs g2 t2 vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=1.044 pd=15.56 ps=7.78
xtail2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24.0 l=0.3 ad=3.48 as=5.22 pd=25.16 ps=37.74
cw_t2 t2 vss 1.5f $ wire ~15 um met1
xtailsw1 cs g1 t1 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
xtail1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=12.0 l=0.3 ad=1.74 as=3.48 pd=12.58 ps=25.16
cw_t1 t1 vss 1f $ wire ~10 um met1
xtailsw0 cs g0 t0 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xtail0 t0 nbias vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
cw_t0 t0 vss 1f $ wire ~10 um met1

cw_op op vss 15f $ wire ~150 um met2: pair, loads, tuning, next pair, buffer
cw_on on vss 15f $ wire ~150 um met2
cw_cs cs vss 10f $ wire ~100 um met1: pair sources to the tail switches
.ends citrell_ring_stage

.subckt citrell_ring vdd vss en vtune nbias band5 band4 band3 band2 band1 band0 o1p o1n o2p
+ o2n o3p o3n
* band gating: gb_k = NAND(band_k, en), low = load segment on; g_k its inverse
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen3 gen enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen4 gen enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg5 vdd vss en band5 gb5 g5 citrell_ring_gate
xg4 vdd vss en band4 gb4 g4 citrell_ring_gate
xg3 vdd vss en band3 gb3 g3 citrell_ring_gate
xg2 vdd vss en band2 gb2 g2 citrell_ring_gate
xg1 vdd vss en band1 gb1 g1 citrell_ring_gate
xg0 vdd vss en band0 gb0 g0 citrell_ring_gate

xs1 vdd vss o3n o3p o1p o1n vtune nbias gen g5 g4 g3 g2 g1 g0 gb5 gb4 gb3 gb2 gb1 gb0
+ citrell_ring_stage
xs2 vdd vss o1p o1n o2p o2n vtune nbias gen g5 g4 g3 g2 g1 g0 gb5 gb4 gb3 gb2 gb1 gb0
+ citrell_ring_stage
xs3 vdd vss o2p o2n o3p o3n vtune nbias gen g5 g4 g3 g2 g1 g0 gb5 gb4 gb3 gb2 gb1 gb0
+ citrell_ring_stage

cw_vtune vtune vss 20f $ wire ~200 um met2 to the tuning gates of three stages
cw_nbias nbias vss 10f $ wire ~100 um met2 to the tail gates
cw_gen gen vss 5f $ wire ~50 um met1
.ends citrell_ring

* NAND2(band, en) and an inverter: gb low and g high when the bit is on and the ring enabled.
.subckt citrell_ring_gate vdd vss en b gb g
xna1 gb b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna2 x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna3 gb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna4 gb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni1 g gb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni2 g gb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw_gb gb vss 5f $ wire ~50 um met1 to six load switches
cw_g g vss 5f $ wire ~50 um met1 to three tail switches
.ends citrell_ring_gate
