* citrell_ring_b: behavioural ring oscillator, ports as citrell_ring.
* f = f0 + kvco*(V(vtune) - vmid). The vtune port takes the loop's control voltage vc directly
* (Kvco > 0 per volt of vc): the transistor loop puts the bias block's inverting level shifter
* between vc and the ring's vtune, and this cell stands for both. band5..band0 and nbias are not
* read; f0 and kvco are parameters, fitted to the ring bench at the band and corner.
* Phase: only the excess phase over a fixed carrier fc is integrated (node th, in cycles, on
* 1 nF: 1 MHz of offset is 1 mA), so the integrated quantity stays a few cycles even after
* 10^4 periods and the solver's relative tolerance acts on that, not on the whole phase;
* the carrier part fc*time is exact. phi = fc*time + th + ph0 (cycles).
* Outputs as the CML ring: each side swings from vdd down by 2*amp; stage k+1 is stage k
* inverted and delayed by T/6, so o2 leads o1 by 1/3 cycle and o3 by 2/3. en low stops the
* swing (both sides at vdd - amp); the phase keeps running.
.subckt citrell_ring_b vdd vss en vtune nbias band5 band4 band3 band2 band1 band0
+ o1p o1n o2p o2n o3p o3n f0=1e9 kvco=1e8 vmid=0.9 fc=1e9 ph0=0 amp=0.3
.param cth=1n
Bth vss th I={cth*(f0-fc+kvco*(V(vtune,vss)-vmid))}
Cth th vss {cth} ic=0
Ben_n enn vss V={0.5*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/0.01))}
Bo1p o1p vss V={V(vdd,vss)-amp+amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0))}
Bo1n o1n vss V={V(vdd,vss)-amp-amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0))}
Bo2p o2p vss V={V(vdd,vss)-amp+amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0+1/3))}
Bo2n o2n vss V={V(vdd,vss)-amp-amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0+1/3))}
Bo3p o3p vss V={V(vdd,vss)-amp+amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0+2/3))}
Bo3n o3n vss V={V(vdd,vss)-amp-amp*V(enn,vss)*sin(2*pi*(fc*time+V(th,vss)+ph0+2/3))}
.ends citrell_ring_b
