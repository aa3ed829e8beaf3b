* citrell_pfd_b: behavioural tristate phase-frequency detector, ports as citrell_pfd.
* Two rising-edge flip-flops with D = 1 (UP clocked by ref, DN by div), cleared together by
* their AND after a reset delay; `order` is DN sampled at UP's rise (the trim's sign).
* Continuous, so that an edge's time comes from its input's waveform between time points, not
* from the time points themselves (as an adc_bridge would give it):
*  - x = V(clock)/vdd, the input itself, 0..1;
*  - master m (state on a capacitor): recovers to 1 while x < 0.05, holds above, cleared by clr;
*  - q = 1 - (1 - x*m)*(1 - s): while m = 1 the output's rising edge IS the input's edge, so the
*    pump's charge (its current follows q linearly) matches a step at the input's 50% point for
*    any symmetric edge, with nothing stiff in the way;
*  - s (state) latches q once it is above 0.9 (it then holds q up after the input falls), and
*    clr clears it. The clearing is the same for UP and DN, so their difference does not see it.
* Reset delay: the AND through R-C (delay tr*ln2 to the 0.5 threshold) into a latch with
* hysteresis (sets above 0.5, clears below 0.2), so a clear always completes.
* State nodes are 0..1 V on 1 pF (charge well above the solver's chgtol, so its truncation
* error control sees them); tau is their relaxation time.
.subckt citrell_pfd_b vdd vss en ref div up upb dn dnb order busy
+ reset_delay=200p tau=3p taus=20p cin=5f
* input load, about what the transistor cell's first gates present to the driver
Cref ref vss {cin}
Cdiv div vss {cin}
* gate(x): 0..1, sharp (about 0.01 wide) around x = 0
.func gate(x) {0.5*(1+tanh(x/0.01))}
.func unit(x) {min(max(x,0),1)}
.param cs=1p
.param gs={cs/tau}
.param tr={reset_delay/0.6931}
Bxr xr vss V={unit(V(ref,vss)/V(vdd,vss))}
Bxd xd vss V={unit(V(div,vss)/V(vdd,vss))}
Ben_n enn vss V={gate((V(en,vss)-0.5*V(vdd,vss))/V(vdd,vss))}
* clear: the delayed reset, or en low
Bclr clr vss V={1-(1-V(rst,vss))*V(enn,vss)}
* UP flip-flop on ref
Bmu vss mu I={gs*((1-gate(V(xr,vss)-0.05))*(1-V(clr,vss))*(1-V(mu,vss)) - V(clr,vss)*V(mu,vss))}
Cmu mu vss {cs}
Bqu qu vss V={1-(1-V(xr,vss)*V(mu,vss))*(1-V(su,vss))}
Bsu vss su I={gs*((1-V(clr,vss))*gate(V(qu,vss)-0.9)*(1-V(su,vss))*tau/taus - V(clr,vss)*V(su,vss))}
Csu su vss {cs}
* DN flip-flop on div, the same
Bmd vss md I={gs*((1-gate(V(xd,vss)-0.05))*(1-V(clr,vss))*(1-V(md,vss)) - V(clr,vss)*V(md,vss))}
Cmd md vss {cs}
Bqd qd vss V={1-(1-V(xd,vss)*V(md,vss))*(1-V(sd,vss))}
Bsd vss sd I={gs*((1-V(clr,vss))*gate(V(qd,vss)-0.9)*(1-V(sd,vss))*tau/taus - V(clr,vss)*V(sd,vss))}
Csd sd vss {cs}
* reset delay
Band vss rc I={(V(qu,vss)*V(qd,vss)-V(rc,vss))*cs/tr}
Crc rc vss {cs}
Brst vss rst I={gs*(gate(V(rc,vss)-0.5+0.3*V(rst,vss))-V(rst,vss))}
Crst rst vss {cs}
* order: DN sampled at UP's rise (master while UP is low, slave while it is high); en low clears
Bmo vss mo I={gs*((1-gate(V(qu,vss)-0.5))*(V(qd,vss)-V(mo,vss)) - (1-V(enn,vss))*V(mo,vss))}
Cmo mo vss {cs}
Bso vss so I={gs*(gate(V(qu,vss)-0.5)*(V(mo,vss)-V(so,vss)) - (1-V(enn,vss))*V(so,vss))}
Cso so vss {cs}
* rail outputs
Bup up vss V={V(vdd,vss)*V(qu,vss)}
Bupb upb vss V={V(vdd,vss)*(1-V(qu,vss))}
Bdn dn vss V={V(vdd,vss)*V(qd,vss)}
Bdnb dnb vss V={V(vdd,vss)*(1-V(qd,vss))}
Border order vss V={V(vdd,vss)*V(so,vss)}
* busy not modelled: held low
Rbusy busy vss 1k
.ends citrell_pfd_b
