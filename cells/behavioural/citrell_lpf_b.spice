* citrell_lpf_b: the loop filter with ideal R and C of the architecture's values (Citrell
* architecture, "Frequency plan and loop": 297 kHz, 1.2 dB peaking at 5 uA x 100 MHz/V, N = 10),
* ports as citrell_lpf (with vdd vss first). R1-C1 (zero) in parallel with C2 at vcp, then
* R3-C3 (third pole near 1.2 MHz) to vc. The C1 node is n1.
* preset_en high ties vcp, n1 and vc to vpreset through about 1 kohm each (the transmission
* gates); low, they are open. The loop bench presets by .ic instead and holds preset_en low.
.subckt citrell_lpf_b vdd vss vcp vc vpreset preset_en r1=24k c1=230p c2=5.75p r3=40k c3=3.3p
+ rpreset=1k
R1 vcp n1 {r1}
C1 n1 vss {c1}
C2 vcp vss {c2}
R3 vcp vc {r3}
C3 vc vss {c3}
Bsel sel vss V={0.5*(1+tanh((V(preset_en,vss)-0.5*V(vdd,vss))/0.01))}
Bp_cp vcp vpreset I={V(sel,vss)*V(vcp,vpreset)/rpreset}
Bp_n1 n1 vpreset I={V(sel,vss)*V(n1,vpreset)/rpreset}
Bp_vc vc vpreset I={V(sel,vss)*V(vc,vpreset)/rpreset}
.ends citrell_lpf_b
