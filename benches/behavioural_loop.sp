* Citrell behavioural loop: the PLL closed at 1.0 GHz, N = 10, spread off, every block its
* behavioural stand-in (cells/behavioural/), the filter of the architecture's R and C.
* The settling run of the specification's composite ("Check"): it starts from the filter
* nodes preset to their locked voltage (vcp = n1 = vc = vmid by .ic), the VCO at f0 + df, and
* the reference's edges placed tphase ahead of the divided edges the VCO would give at f0
* (ref leads: a 1 ns error). The reference is a pulse with 50 ps edges behind 100 ohm.
* Figures are behavioural. Run from benches/: ngspice -b behavioural_loop.sp
* (benches/behavioural_loop.py sets the parameters, runs it and measures with model/lock.py).
.include ../cells/behavioural/citrell_pfd_b.spice
.include ../cells/behavioural/citrell_cp_b.spice
.include ../cells/behavioural/citrell_lpf_b.spice
.include ../cells/behavioural/citrell_ring_b.spice
.include ../cells/behavioural/citrell_buf_b.spice
.include ../cells/behavioural/citrell_mmd_b.spice

.param vdd=1.8 vmid=0.9
* initial reference phase error (s, positive: ref leads) and VCO frequency error (Hz)
.param tphase=1n
.param df=0
.param tstop=10u
* the VCO starts at phase ph0 = 0.75 cycle: its divider clock (buffer on stage 1) rises at
* 0.25 ns + k ns, the counter loads n at the falling edge of 0.75 ns, and with df = 0 the divided
* edges rise at 10.25 ns + k*10 ns. The reference's 50% point (delay + half its 50 ps edge) sits
* tphase before them.
.param tdiv0=10.25n
.param tref_delay={tdiv0-tphase-25p}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrstb rstb 0 {vdd}
* n = 10 (1010)
Vn3 n3 0 {vdd}
Vn2 n2 0 0
Vn1 n1 0 {vdd}
Vn0 n0 0 0
* codes and presets that the behavioural blocks do not read, held at fixed levels
Vtrim trim 0 0
Vpsel preset_en 0 0
Vpreset vpreset 0 {vmid}
Rbias ibias 0 1meg
Rnbias nbias 0 1meg

* reference: 50 ps edges behind 100 ohm, into the PFD's input load
Vref refsrc 0 PULSE(0 {vdd} {tref_delay} 50p 50p 4.95n 10n)
Rref refsrc ref 100

Xpfd vdd 0 en ref div up upb dn dnb order busy citrell_pfd_b
Xcp vdd 0 en up upb dn dnb vcp ibias trim trim trim trim trim trim trim trim trim citrell_cp_b icp=5u
Xlpf vdd 0 vcp vc vpreset preset_en citrell_lpf_b
Xring vdd 0 en vc nbias trim trim trim trim trim trim o1p o1n o2p o2n o3p o3n citrell_ring_b
+ f0={1e9+df} kvco=1e8 vmid={vmid} ph0=0.75
* buffers: stage 1 to the divider, stage 2 to the output, a dummy on stage 3
Xbdiv vdd 0 o1p o1n clk citrell_buf_b
Xbout vdd 0 o2p o2n out citrell_buf_b
Xbdum vdd 0 o3p o3n dummy citrell_buf_b
Xmmd vdd 0 clk rstb n3 n2 n1 n0 div citrell_mmd_b

.ic v(vcp)={vmid} v(vc)={vmid} v(xlpf.n1)={vmid}
.options method=trap
.tran 20p {tstop} 0 20p uic
.save v(ref) v(div) v(out) v(vc) v(vcp)

.control
set num_threads=1
set numdgt=15
run
wrdata behavioural_loop.dat v(ref) v(div) v(out)
wrdata behavioural_loop_vc.dat v(vc) v(vcp)
.endc
.end
