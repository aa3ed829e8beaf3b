* citrell_vcodiv_b: behavioural ring, bias level shifter and divider as one phase model, for the
* settling run of the specification's composite (Check): the loop's slow part runs on the
* transistor PFD, pump, filter and bias, while the 1 GHz oscillator and its divider, which set
* the cost of a transistor run, become their phase.
*   f(vc)  = f0 + k1*(vc - vmid) + k2*(vc - vmid)^2     fitted to the transistor ring, bias and
*                                                         buffers at the corner (loop bench, step 1)
*   phi    = fcar*time + th        VCO phase in cycles; only the excess th over the fixed carrier
*                                  fcar is integrated (on 1 nF, 1 MHz of offset is 1 mA), so the
*                                  solver's relative tolerance acts on a few cycles, not 10^4
*   div    = rises where phi/n + ph0 crosses an integer: the ideal divide-by-n of the VCO's
*            phase (spread off: n constant), through the divider's output resistance rout
* Ports: vdd vss vc div. Its rising edge has a 10-90% time of about 70 ps at 100 MHz (w).
.subckt citrell_vcodiv_b vdd vss vc div f0=1e9 k1=1e8 k2=0 vmid=0.9 fcar=1e9 n=10 ph0=0.5
+ w=0.02 rout=100 sigma=100p guard_until=1
.param cth=1n
Bth vss th I={cth*(f0 - fcar + k1*(V(vc,vss)-vmid) + k2*(V(vc,vss)-vmid)*(V(vc,vss)-vmid))}
Cth th vss {cth} ic=0
Bdiv dsrc vss V={0.5*V(vdd,vss)*(1+tanh(sin(2*pi*((fcar*time+V(th,vss))/n+ph0))/w))}
Rout dsrc div {rout}

* step guard
* A 1 V bump at each divided edge (1/e at sigma from it) until guard_until, on a capacitor of
* its own that nothing else sees. Its truncation error makes the solver step finely at the
* divided edge wherever that falls. With a 300 ps ceiling and no guard, a divided edge far from
* the reference's (whose breakpoints give fine steps) landed on coarse steps and moved the
* 1 ns step's trajectory by up to 25 ps (tt); near lock the reference's breakpoints cover it.
Bguard guard vss V={0.5*(1-tanh((time-guard_until)/20n))*exp(-(1-cos(2*pi*((fcar*time+V(th,vss))/n+ph0)))/(2*pi*pi*(sigma*fcar/n)*(sigma*fcar/n)))}
Cguard guard vss 10p
.ends citrell_vcodiv_b
