.subckt citrell_lpf vdd vss vcp vc vpreset preset_en

* R1 24 k, zero 28.8 kHz with C1; res_high_po at Rb's and the ring loads' width, so Icp*R1
* is a ratio (24.0 / 28.0 / 20.6 k at tt / ss_hot / ff_cold, op at 0.9 V, sign-off models)
xr1 vcp n1 vss sky130_fd_pr__res_high_po w=0.35 l=23.16
* C1 230 pF: 128 MIM units of (29.98 um)^2 drawn with edge growth, 2 fF/um2
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83 m=128 mult=128
* C2 5.75 pF, pole 1.18 MHz with R1
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66 m=4 mult=4
* R3 40 k, third pole 1.2 MHz with C3 (40.0 / 46.7 / 34.3 k, as R1)
xr3 vcp vc vss sky130_fd_pr__res_high_po w=0.35 l=39.24
* C3 3.3 pF
xc3 vc vss sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57 m=2 mult=2

* preset_en complement (min inverter; drives three gates)
xmpi pb preset_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni pb preset_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Preset gates. L 0.35 um cuts off-state leakage onto the filter (static phase error);
* the C1 gate is wider: 230 pF through ~3 k settles in ~0.7 us x 5.
xmn1 n1 preset_en vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 n1 pb vpreset vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 vcp preset_en vpreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 vcp pb vpreset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3 vc preset_en vpreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 vc pb vpreset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_n1 n1 vss 40f $ wire ~400 um met2 across the C1 array
cw_vcp vcp vss 15f $ wire ~150 um met2, C2 and R3 taps
cw_vc vc vss 10f $ wire ~100 um met2
cw_pb pb vss 3f $ wire ~30 um met1 to three gates
cw_vpreset vpreset vss 10f $ wire ~100 um met2 to three gates
.ends citrell_lpf
