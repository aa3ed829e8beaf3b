# Corner crossings (outside CI)

The specification's corners are tt, ss_hot (ss, 1.71 V, 125 C, res and cap high) and ff_cold
(ff, 1.89 V, -40 C, res and cap low). Four crossings that they do not take are run once a block,
outside CI, by `make crossings` (configuration benches/crossings.toml, which judges no row):

| crossing | process | vdd | temp | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_lowv | ff | 1.71 V | 125 C | typical |
| ss_rc_low | ss | 1.71 V | 27 C | low |
| ff_rc_high | ff | 1.89 V | 27 C | high |

## Divider (mmd bench, schematic)

Run: `signoff sim benches/crossings.toml mmd --corner C` at commit 78bafa8 (citrell_mmd and
citrell_buf as at their last change), two crossings at a time. CPU seconds are user and system
of the whole `signoff sim`, its own time included. The figures are those of the earlier run at
94c1573, digit for digit.

| crossing | count errors, 145 changes at 1.0 GHz | at 1.5 GHz | clk to div delay (ps) | delay at 1.5 GHz (ps) | delay spread over n (ps) | power (mW) | clk input (fF) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 236.1 | 234.9 | 0.154 | 0.205 | 22.2 | 223 |
| ff_hot_lowv | 0 | 0 | 173.1 | 171.9 | 0.858 | 0.227 | 24.3 | 219 |
| ss_rc_low | 0 | 0 | 235.1 | 234.2 | 0.184 | 0.211 | 22.7 | 244 |
| ff_rc_high | 0 | 0 | 145.5 | 144.1 | 0.176 | 0.263 | 24.0 | 250 |

Nothing stopped working; nothing to mend.

## PFD and pump (pump bench, schematic)

Run: `signoff sim benches/crossings.toml pump --corner C` at commit ebcfac4 (this round's cells:
the matched front and busy in citrell_pfd, mult on the arrays, the bias block of bf141f8), run
alongside the CI run of bf141f8 (load 5-12 on 8 cores). Offsets in ps: the untrimmed static
phase and its worst over vcp 0.3-1.5 V; the trim in lock at vcp 0.9 V and its lock point at the
PFD's flops (t_div - t_refi).

| crossing | UP / DN at 0.9 V (uA) | mismatch worst 0.3-1.5 V (%) | current error worst (%) | leak, en low (nA) | pulse (ps) | gain ratio | linearity (%) | static phase / worst (ps) | trim, lock point (ps) | trim margin (fC) | start (ns) | busy lock / late / early | ref spur (dBc) | pump / bias power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 5.206 / 5.206 | 0.79 | 0.76 | 0.004 | 224.9 | 1.077 | 4.8 | -8.4 / 37.0 | -3, 3.11 | 0.290 | 122.4 | 0 / 1 / 1 | -156.9 | 0.347 / 0.790 | 566 |
| ff_hot_lowv | 4.836 / 4.839 | 0.26 | 0.88 | 324 | 183.0 | 1.134 | 9.1 | -19.0 / -29.5 | -5, 4.51 | 0.301 | 148.6 | 0 / 1 / 1 | -172.7 | 0.398 / 0.968 | 418 |
| ss_rc_low | 5.983 / 5.983 | 0.55 | 0.53 | 0.015 | 234.5 | 1.076 | 6.9 | -4.7 / 22.5 | -2, 3.66 | 0.392 | 125.9 | 0 / 1 / 1 | -151.7 | 0.345 / 1.033 | 564 |
| ff_rc_high | 4.861 / 4.862 | 0.04 | 0.94 | 6.4 | 148.3 | 1.087 | 6.1 | -7.4 / -15.2 | -3, 2.50 | 0.235 | 126.1 | 0 / 1 / 1 | -171.6 | 0.474 / 0.924 | 510 |

What stops working, against the specification's and the project's rows (the crossings judge
none):

- ff_hot_lowv: the pump's charge per ps near lock is 1.134 of its DC current, against the
  0.9-1.1 of pump_gain_ratio (1.064-1.088 at the three corners). Not mended.
- ff_hot_lowv: with cp_en low 324 nA leaks into vcp at 0.3 V. Cause: the UP drain gate xmgu
  (pfet_01v8 W10/L0.15, gate at vdd) conducts below threshold with 1.18 V across it, the UP
  array pulling its far side to 1.707 V while dup sits at 0.53 V (a .op of citrell_cp alone:
  323 nA at ff_hot_lowv, 8.7 nA at ss_hot; the DN side 0.14 nA). It flows only while the pump
  is disabled, when the filter is held by the preset. Not mended.

Every other figure holds: pulse at most 234.5 ps, linearity at most 9.1%, start at most 149
ns, busy right at all four, the trim in lock reaching zero with 0.23 fC or more to spare.

## Ring (ring bench, schematic)

Run: `signoff sim benches/crossings.toml ring --corner C` at commit ebcfac4 (the ring of
bd204f2 with mult on its arrays, the bias block of bf141f8), alongside the CI run of bf141f8.
Figures as the bench prints them: the band of 1 GHz at vc 0.9 V at the crossing's temperature;
Kvco at -40 and 125 C and the shifter's slope from one power-up a temperature; drift of the band
of 1 GHz over -40, 27 and 125 C; saturation margin the least V_DS - V_DSsat of stage 2's pair
and tails over a cycle at band 63 (band 0 in brackets).

| crossing | range (MHz) | overlap (%) | band of 1 GHz, f (MHz) | Kvco (MHz/V) | Kvco -40 / 125 C (MHz/V), ratio | slope dev. (%) | drift (%) | swing (V) | q_max (pC) | sat. margin (mV) | ring power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 689.8-2624.6 | 65.6 | 8, 1010.7 | 113.2 | 111.8 / 120.0, 0.932 | 18.77 | 1.106 | 0.535 | 0.625 | 146.6 (276.4) | 12.25 | 574 |
| ff_hot_lowv | 694.2-2761.2 | 68.7 | 7, 995.1 | 117.5 | 108.6 / 116.2, 0.934 | 17.70 | 0.598 | 0.516 | 0.629 | 34.7 (197.2) | 14.85 | 563 |
| ss_rc_low | 781.8-2956.7 | 73.3 | 4, 995.2 | 132.8 | 107.4 / 115.0, 0.934 | 71.68 | 0.819 | 0.504 | 0.617 | 108.0 (206.2) | 13.45 | 524 |
| ff_rc_high | 637.1-2585.4 | 60.7 | 9, 988.6 | 99.4 | 102.6 / 100.7, 1.019 | 8.91 | 1.438 | 0.583 | 0.602 | 49.7 (263.3) | 14.72 | 609 |

What stops working (against the specification's and the project's rows):

- ss_rc_low: the tuning runs out of gate drive. The shifter slope deviates 71.7% against 20%
  (67.5% on the cells before this round). With the low sheet resistance the replica asks the
  tuning PMOS for more conductance than slow PMOS at 1.71 V can give hot, so above vc about
  1 V the frequency stops following vc (a DC run of the bias alone, before this round: vtune
  0.095 V at vc 0.9 V and 125 C, 0.001 V at 1.5 V). Not mended: a wider tuning PMOS would cost
  linearity at ff_cold, where Kvco's temperature ratio is already short (second review D10).
- ss_rc_low: swing 0.504 V, 4 mV above the 0.5 V row.

Mended by this round's cells at the crossings: ss_cold's slope deviation, 18.77% against
20.32% before; ss_rc_low's Kvco ratio, 0.934 against 1.183 (its slope is not).
