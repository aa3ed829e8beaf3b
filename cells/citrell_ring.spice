* citrell_ring: banded three-stage CML ring oscillator, 0.61-1.98 GHz at tt (schematic).
*
* Three NMOS differential pairs with composite-poly loads and tail sources (the published
* three-stage differential ring of the specification, Product; the architecture, Blocks).
* A resistor-loaded stage's delay is set by its load, so each band bit switches a load
* segment on each output together with a matching tail leg: conductance and current step
* together and the swing i_u*R_u = 0.6 V holds. Band code b: load G = (24 + b) g_u, tail
* I = (24 + b) i_u, with g_u = 1/(22.6 k) and i_u = 26.6 uA (one unit leg at nbias).
* Band plan (ring bench, tt, schematic): 0.61 GHz (band 0, vc 0.3 V) to 1.98 GHz (band 63,
* vc 1.5 V), 17-26 MHz a step: wide so that the slow-hot corner and an extracted ring at
* 0.8 of this speed still reach 1.2 GHz (the architecture, "Composite resistor"; review R5).
* A triode lvt PMOS across each load, gate at vtune, tunes continuously: vtune falls as vc
* rises (citrell_bias), the load conductance rises and the frequency rises (review R1).
* Loads are the composite poly of the architecture ("Composite resistor"): res_high_po in
* series with res_xhigh_po, 4.8:1 in body resistance, whose temperature coefficients cancel
* (review R3). Pairs and tails at L = 0.30 um against flicker (review R6).
* Temperature (scratch runs at tt, band 15, vc 0.9 V, schematic, -40 to 125 C): this ring
* drifts -18.2% (ring bench); with the xhigh_po body's stated TC applied in a scratch copy of
* the kit's model, -13.4%. With ideal loads and vtune held at its 27 C value the ring moves
* +0.1%, and with ideal loads and the tuning PMOS off -12.0%: the pairs slow the ring as their
* mobility falls (a bare ring of these pairs with ideal R, C and tails: -10.9%, and +3.2% with
* the model's mobility TC zeroed), and the replica holds the tuning PMOS's conductance flat, so
* nothing offsets the pairs. Open: a conductance that rises ~20% over the range at every band.
* en low: tail switches and load-segment switches open, the ring stops with every output
* at vdd.
* Outputs: o1p/o1n to buffer 1 (divider), o2p/o2n to buffer 2 (clk_out), o3p/o3n to a dummy
* buffer. Stage 3 feeds stage 1 crossed: the one inversion that makes three stages oscillate.

* One load unit: a g_u = 1/(22.6 k) composite resistor. Body resistances (tt, 27 C):
* high_po 0.35 x 17.8 um ~ 18.0 k (+0.514e-3/K) + head 0.72 k (no TC);
* xhigh_po 0.69 x 1.23 um ~ 3.7 k body (-2.47e-3/K) + 2 heads 0.18 k (-0.43e-3/K):
* 18.0k*0.514e-3 = 3.7k*2.47e-3 + 0.18k*0.43e-3, so the unit's first-order TC is zero by
* the kit's model text. ngspice does not apply the xhigh_po body's TC (that body resistor is
* an expression of its own voltage and runs as a behavioural source), so in simulation the
* unit moves +7% from -40 to 125 C (scratch operating-point run, tt).
* The xhigh_po part is kept 0.69 um wide and 1.23 um long: the kit's voltage coefficient
* (1/length) turns a short xhigh_po negative at a few volts, which lets the operating point
* solver land on false solutions.
.subckt citrell_ring_unit top bot vss n=1
xrh top mid vss sky130_fd_pr__res_high_po w=0.35 l=17.8 m={n}
xrx mid bot vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.23 m={n}
.ends citrell_ring_unit

* One differential stage: op follows ip (non-inverting), on follows in.
* gb5..gb0: load-segment switch gates, low = segment on; g5..g0: tail-leg switch gates,
* high = leg on; gen: base tail leg switch (en).
.subckt citrell_ring_stage vdd vss ip in op on vtune nbias gen g5 g4 g3 g2 g1 g0 gb5 gb4 gb3
+ gb2 gb1 gb0
* input pair: W=80/L=0.30, wide against flicker; ~0.6 mA a side near 1 GHz, gm ~ 9 mS and
* a small-signal gain ~4 on the ~450 ohm load of that band.
xm1 on ip cs vss sky130_fd_pr__nfet_01v8 w=80 l=0.30 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 op in cs vss sky130_fd_pr__nfet_01v8 w=80 l=0.30 ad=23.2 as=23.2 pd=160.58 ps=160.58

* base loads: 24 units in parallel, 940 ohm, always on (band 0)
xlp0 vdd op vss citrell_ring_unit n=24
xln0 vdd on vss citrell_ring_unit n=24
* band segments: 2^k units behind a PMOS switch at the vdd end (the switch's capacitance
* hangs behind the resistor, not on the output); switch W 1.5 um a unit keeps its on
* resistance near 10% of the segment's.
xsp5 sp5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsn5 sn5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xlp5 sp5 op vss citrell_ring_unit n=32
xln5 sn5 on vss citrell_ring_unit n=32
xsp4 sp4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsn4 sn4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xlp4 sp4 op vss citrell_ring_unit n=16
xln4 sn4 on vss citrell_ring_unit n=16
xsp3 sp3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsn3 sn3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlp3 sp3 op vss citrell_ring_unit n=8
xln3 sn3 on vss citrell_ring_unit n=8
xsp2 sp2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsn2 sn2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlp2 sp2 op vss citrell_ring_unit n=4
xln2 sn2 on vss citrell_ring_unit n=4
xsp1 sp1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn1 sn1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp1 sp1 op vss citrell_ring_unit n=2
xln1 sn1 on vss citrell_ring_unit n=2
xsp0 sp0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn0 sn0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlp0u sp0 op vss citrell_ring_unit n=1
xln0u sn0 on vss citrell_ring_unit n=1

* continuous tuning: triode lvt PMOS across each load, gate at vtune (replica in citrell_bias,
* W/L 20/0.35 against 4/0.35 there); ~0.4 mS at the top of vc, ~20% of the 1 GHz band's
* load: Kvco ~120 MHz/V (per volt of vc) near 1 GHz.
xtp op vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtn on vtune vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tails: unit leg W=1/L=0.30 at nbias (26.6 uA), each leg behind a switch at its drain (the
* current is set by nbias alone); switch W 0.45 um a unit drops < 50 mV.
xsw0 cs gen t0 vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 ad=3.13 as=3.13 pd=22.18 ps=22.18
xmt0 t0 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.30 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsw5 cs g5 t5 vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.18 as=4.18 pd=29.38 ps=29.38
xmt5 t5 nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.30 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsw4 cs g4 t4 vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98
xmt4 t4 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.30 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsw3 cs g3 t3 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78
xmt3 t3 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.30 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsw2 cs g2 t2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmt2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.30 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw1 cs g1 t1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
xmt1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw0u cs g0 t0u vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.13 as=0.13 pd=1.48 ps=1.48
xmt0u t0u nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load capacitance across the outputs: sets the band plan's frequency at the load
* conductance that the swing and the power budget fix (differential, so 2x per node):
* 8.4 x 8.4 um, 141 fF
xcl op on sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* estimated wiring
cw_op op vss 6f $ wire ~60 um met1/met2: pair drain, loads, tuning PMOS, next pair, buffer
cw_on on vss 6f $ wire ~60 um met1/met2
cw_cs cs vss 3f $ wire ~30 um met1: pair sources to the tail switches
.ends citrell_ring_stage

.subckt citrell_ring vdd vss en vtune nbias band5 band4 band3 band2 band1 band0 o1p o1n o2p
+ o2n o3p o3n
* band gating: gb_k = NAND(band_k, en) drives the PMOS load switches (low = on);
* g_k = its inverse drives the tail switches. Small gates: these are static controls.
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

cw_vtune vtune vss 10f $ wire ~100 um met2 to the six tuning gates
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
