* citrell_buf_b: behavioural CML-to-CMOS buffer, ports as citrell_buf.
* out = vdd * s((inp - inn)/w): a smooth limiter; with the ring's 0.6 V differential amplitude
* at 1 GHz, w = 70 mV gives about 40 ps from 10% to 90%. No delay: the loop locks the divided
* edge to ref, so a fixed delay here only moves where the VCO's edges sit.
.subckt citrell_buf_b vdd vss inp inn out w=0.07
Bout out vss V={V(vdd,vss)*0.5*(1+tanh(V(inp,inn)/w))}
.ends citrell_buf_b
