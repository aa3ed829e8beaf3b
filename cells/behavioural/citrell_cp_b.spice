* citrell_cp_b: behavioural charge pump, ports as citrell_cp.
* UP sources icp*up_ratio into vcp while up is high, DN sinks icp while dn is high; each
* switch's share follows its gate voltage over the rail, so a finite edge carries the charge
* of its 50% width. The currents fall off within about 50 mV of either rail (compliance), which
* the transistor pump, specified over vcp 0.3-1.5 V, never reaches in lock.
* The trim and range codes (trim4..trim0, icp3..icp0) and ibias are not read here: icp and
* up_ratio are parameters, set from the pump bench's measured current at the corner.
* upb and dnb are not read (the transistor pump steers with both); en low turns both off.
.subckt citrell_cp_b vdd vss en up upb dn dnb vcp ibias trim4 trim3 trim2 trim1 trim0
+ icp3 icp2 icp1 icp0 icp=5u up_ratio=1
.func share(v) {min(max(v,0),1)}
Ben_n enn vss V={0.5*(1+tanh((V(en,vss)-0.5*V(vdd,vss))/0.01))}
* UP: from vdd into vcp
Bup vdd vcp I={icp*up_ratio*V(enn,vss)*share(V(up,vss)/V(vdd,vss))*tanh(max(V(vdd,vcp),0)/0.05)}
* DN: from vcp to vss
Bdn vcp vss I={icp*V(enn,vss)*share(V(dn,vss)/V(vdd,vss))*tanh(max(V(vcp,vss),0)/0.05)}
.ends citrell_cp_b
