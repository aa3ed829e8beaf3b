* citrell_lpf: passive loop filter of the clock generator, with preset switches.
* Second-order filter and a third pole (architecture, "Frequency plan and loop"):
*   vcp --R1 24k-- n1 --C1 230 pF-- vss;  C2 5.75 pF vcp-vss;  vcp --R3 40k-- vc --C3 3.3 pF-- vss.
* Zero 1/(2 pi R1 C1) = 28.8 kHz, pole 1/(2 pi R1 C1 C2/(C1+C2)) = 1.18 MHz, third pole
* 1/(2 pi R3 C3) = 1.21 MHz.
* Resistors are the composite poly family of the ring loads and the bias resistor: res_high_po
* in series with res_xhigh_po at about 4.8:1 body resistance, so TC1 4.8*0.514e-3 - 2.47e-3 ~ 0.
* Capacitors are cap_mim_m3_1 (2 fF/um2 plus the kit's 0.15 um edge growth), split in units of
* at most 30 x 30 um; c0 (top plate) on the signal, c1 (bottom plate) on vss.
* C1 is 128 units of 29.83 x 29.83 um = 113,900 um2 of single MIM; stacking MIM on met4 over it
* (not modelled here) would take about half that footprint.
* Preset: while preset_en is high, transmission gates tie n1, vcp and vc to vpreset.
* Internal nodes for .ic presets: n1 (C1), vcp (C2), vc (C3).
.subckt citrell_lpf vdd vss vcp vc vpreset preset_en

* R1 = 24 k: 19.9 k high_po (w 0.69, 41 um) + 4.1 k xhigh_po (w 0.69, 1.34 um)
xr1h vcp r1m vss sky130_fd_pr__res_high_po w=0.69 l=41
xr1x r1m n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.34
* C1 = 230 pF: 128 x (29.98 um)^2 x 2 fF/um2
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83 m=128
* C2 = 5.75 pF: 4 x (26.81 um)^2 x 2 fF/um2
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=26.66 l=26.66 m=4
* R3 = 40 k: 33.2 k high_po (w 0.69, 68.5 um) + 6.8 k xhigh_po (w 0.69, 2.19 um)
xr3h vcp r3m vss sky130_fd_pr__res_high_po w=0.69 l=68.5
xr3x r3m vc vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.19
* C3 = 3.3 pF: 2 x (28.72 um)^2 x 2 fF/um2
xc3 vc vss sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57 m=2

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
cw_r1m r1m vss 1f $ wire ~10 um met1
cw_r3m r3m vss 1f $ wire ~10 um met1
cw_pb pb vss 3f $ wire ~30 um met1 to three gates
cw_vpreset vpreset vss 10f $ wire ~100 um met2 to three gates
.ends citrell_lpf
