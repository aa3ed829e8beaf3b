* citrell_mmd_b: behavioural divider by n (n3..n0, 1..15), ports as citrell_mmd.
* A 4-bit down-counter of clk's falling edges (XSPICE gates) runs n, n-1, ..., 1, then loads n
* again; while it reads 1 an enable is high, for exactly one clk period that opens and closes
* with clk low. div = enable AND clk, in an analog B-source, so div's rising edge is clk's own
* rising edge (the transistor divider retimes div on clk too), and the counter's sampling of
* clk at time points (an adc_bridge edge lands up to one time step late) decides only which
* edge passes, never when. rstb low clears the counter (count 0: the next falling edge loads n).
* Digital delays are 5 ps each, far inside the half clk period the enable has to settle.
.subckt citrell_mmd_b vdd vss clk rstb n3 n2 n1 n0 div vdd_nom=1.8
.model mmd_adc adc_bridge(in_low={0.4995*vdd_nom} in_high={0.5005*vdd_nom} rise_delay=5p fall_delay=5p)
.model mmd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model mmd_inv d_inverter(rise_delay=5p fall_delay=5p)
.model mmd_and d_and(rise_delay=5p fall_delay=5p)
.model mmd_or d_or(rise_delay=5p fall_delay=5p)
.model mmd_xor d_xor(rise_delay=5p fall_delay=5p)
.model mmd_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=5p fall_delay=5p)
Aadc [clk rstb n0 n1 n2 n3] [dck drstb dn0 dn1 dn2 dn3] mmd_adc
Ainv_ck dck dnck mmd_inv
Ainv_rs drstb drst mmd_inv
* count c3..c0 on clk's falling edge (dnck rising)
Ac0 nx0 dnck NULL drst c0 nc0 mmd_ff
Ac1 nx1 dnck NULL drst c1 nc1 mmd_ff
Ac2 nx2 dnck NULL drst c2 nc2 mmd_ff
Ac3 nx3 dnck NULL drst c3 nc3 mmd_ff
* load when c <= 1; enable when c = 1
Aload [nc3 nc2 nc1] load mmd_and
Ainv_ld load nload mmd_inv
Aen [nc3 nc2 nc1 c0] en mmd_and
* c - 1
Aa1 [nc1 nc0] a1 mmd_and
Aa2 [nc2 nc1 nc0] a2 mmd_and
Ad1 [c1 nc0] d1 mmd_xor
Ad2 [c2 a1] d2 mmd_xor
Ad3 [c3 a2] d3 mmd_xor
* next = load ? n : c - 1
Al0 [load dn0] l0 mmd_and
Ak0 [nload nc0] k0 mmd_and
Ax0 [l0 k0] nx0 mmd_or
Al1 [load dn1] l1 mmd_and
Ak1 [nload d1] k1 mmd_and
Ax1 [l1 k1] nx1 mmd_or
Al2 [load dn2] l2 mmd_and
Ak2 [nload d2] k2 mmd_and
Ax2 [l2 k2] nx2 mmd_or
Al3 [load dn3] l3 mmd_and
Ak3 [nload d3] k3 mmd_and
Ax3 [l3 k3] nx3 mmd_or
* enable to analog (0..1 V), then div = enable AND clk
Adac [en] [ena] mmd_dac
Bdiv div vss V={V(clk,vss)*min(max(V(ena,vss),0),1)}
.ends citrell_mmd_b
