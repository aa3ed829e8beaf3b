* citrell_buf: CML-to-CMOS buffer, self-biased
.subckt citrell_buf vdd vss inp inn out
* bias: 17 k of high_po from vdd into a diode, ~55 uA; the tail mirrors it x6
xrb vdd rbm vss sky130_fd_pr__res_high_po w=0.69 l=32
xnb rbm rbm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt t rbm vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.30 ad=1.74 as=1.74 pd=12.58 ps=12.58
* pair: W=6/L=0.15, ~0.17 mA a side; its gates load the ring node by ~10 fF
xm1 d1 inp t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 a inn t vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror load: lvt so that its diode sits ~0.55 V below vdd and a swings near mid-supply
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 a d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inverters: the first's threshold set near a's mid-swing for a duty near 50%
xi1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3 out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4 out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_t t vss 1f $ wire ~10 um met1
cw_d1 d1 vss 1f $ wire ~10 um met1
cw_a a vss 1f $ wire ~10 um met1
cw_b b vss 1f $ wire ~10 um met1
cw_rbm rbm vss 1f $ wire ~10 um met1
cw_out out vss 5f $ wire ~50 um met2 to the next block
.ends citrell_buf
