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

Run: `signoff sim benches/crossings.toml pump --corner C` with benches/pump.py as at commit
5438d90 and citrell_cp as at commit 7f482a9 (citrell_pfd, citrell_lpf and citrell_bias as at
their last change). Each 258-295 CPU-seconds on one core. Offsets in ps are the untrimmed charge
a cycle over the gain (positive: ref must lag div); q_* and trim_* are charge a cycle with vcp
held by the bench, edges aligned.

| figure | ss_cold | ff_hot_lowv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| icp_up_ua / icp_dn_ua at 0.9 V | 5.373 / 5.373 | 5.009 / 5.011 | 6.13 / 6.13 | 5.044 / 5.044 |
| cp_mismatch_0v9_pct | -0.0015 | -0.03 | -0.0025 | -0.0075 |
| cp_mismatch_worst_pct (0.3-1.5 V) | 0.706 | 0.217 | 0.456 | 0.0359 |
| cp_current_err_worst_pct | 0.687 | 0.438 | 0.439 | 0.459 |
| cp_off_na (en low) | 0.00414 | 342 | 0.0147 | 6.77 |
| cp_charge_fc (lock, aligned) | -0.0564 | 0.134 | -0.0796 | 0.13 |
| pfd_up_width_ps / pfd_dn_width_ps | 231.9 / 231.1 | 185.3 / 194.4 | 233.2 / 232.4 | 151.0 / 158.2 |
| pfd_min_pulse_ps / pfd_pulse_ps | 231.1 / 231.9 | 185.3 / 194.4 | 232.4 / 233.2 | 151.0 / 158.2 |
| gain_fc_per_ps | 0.00777 | 0.00672 | 0.00816 | 0.00657 |
| gain_linearity_pct | 13.5 | 14.3 | 9.8 | 13.3 |
| static_phase_ps | -7.3 | 20.0 | -9.8 | 19.7 |
| q_vcp_lo_fc / q_0v9_fc / q_vcp_hi_fc | 0.385 / -0.056 / -0.599 | 0.340 / 0.135 / -0.185 | 0.323 / -0.079 / -0.525 | 0.462 / 0.132 / -0.110 |
| spo_vcp_lo_ps / spo_at_0v9_ps / spo_vcp_hi_ps | 49.5 / -7.2 / -77.0 | 50.6 / 20.1 / -27.5 | 39.6 / -9.7 / -64.4 | 70.4 / 20.0 / -16.7 |
| spo_worst_ps | -77.0 | 50.6 | -64.4 | 70.4 |
| trim_lo_fc / trim_hi_fc | -0.234 / 0.112 | -0.143 / 0.400 | -0.296 / 0.128 | -0.044 / 0.300 |
| trim_margin_fc | 0.112 | 0.143 | 0.128 | 0.044 |
| cp_start_ns | 118.2 | 144.9 | 117.5 | 123.4 |
| pump_power_mw / bias_power_mw | 0.136 / 0.822 | 0.143 / 0.984 | 0.144 / 1.056 | 0.161 / 0.949 |
| CPU seconds | 258 | 295 | 266 | 268 |

What stopped working, and what was done:

- At ss_cold and ss_rc_low (ss, 1.71 V, -40 and 27 C) the first runs (citrell_cp as at commit
  b756208) had UP running away above vcp 1.3-1.4 V: 13.9 uA at 1.5 V against DN's 5.37
  (cp_mismatch_worst_pct 159.6) at ss_cold, 11.5 against 6.13 (86.9) at ss_rc_low. The servo's
  NMOS half lost its gain (its pfet_01v8 mirror diode at 0.57 V put the input pair into triode);
  its PMOS half has no headroom that high. Mended at commit b7d3a15 with an lvt mirror.
- With that mend, the held-vcp charge at 1.5 V read -5.08 fC (-654 ps) at ss_cold and -2.99 fC
  (-368 ps) at ss_rc_low: the dump buffer's NMOS half has the same mirror, and the dump node stood
  up to 158 mV off vcp. Mended at commit 7f482a9 with an lvt mirror at W16/L2 (an lvt mirror at
  L = 1 moved the charge at 0.9 V by up to +0.33 fC and left the trim short of zero at ff_rc_high;
  not in the product). The table is after both mends; the specification's three corners were
  rerun with each (pump bench, schematic).
- Open: with cp_en low, 342 nA leaks into vcp at ff_hot_lowv (at vcp 0.3 V; 8.8 nA at ss_hot).
  It matters only while the pump is disabled. A .op of citrell_cp alone (ibias an ideal 10 uA,
  both switches on vcp, code 0101, trim 0; commit 78bafa8) gives 323 nA at ff_hot_lowv and 8.7
  nA at ss_hot, all of it the UP drain gate xmgu's subthreshold current (pfet_01v8 W10/L0.15,
  gate at vdd, 1.18 V across it: the UP array pulls its drain dum to 1.707 V, and dup sits at
  0.53 V) passed on to vcp through the UP switch xmsup; the DN side gives 0.14 nA.
- The trim's reach at 0.9 V is thinnest at ff_rc_high: its low end gives -0.044 fC against an
  untrimmed +0.132 fC, with no mismatch.

Nothing else stopped working: pulse width at most 233 ps, linearity at most 14.3%, start at most
145 ns, UP and DN within 0.71% of each other over vcp 0.3-1.5 V at all four.

## Ring (ring bench, schematic)

Runs: `signoff sim benches/crossings.toml ring --corner C`, first at commit 052fd8c, then at
bd204f2 (the ring's tail legs of segments 4 and 5 at 5/6 of a unit); citrell_bias and
citrell_buf as at their last change in both. Each 12-13.5 minutes on one core (CPU seconds,
user and system, in the tables). Figures as the bench prints them: the band of 1 GHz at vc 0.9 V at the crossing's
temperature; Kvco at -40 and 125 C and the shifter's slope from one power-up a temperature;
drift of the band of 1 GHz, -40 against 125 C; saturation margin the least V_DS - V_DSsat of
stage 2's pair and tails over a cycle at band 63 (band 0 in brackets).

At bd204f2:

| crossing | range (MHz) | overlap (%) | band of 1 GHz, f (MHz) | Kvco (MHz/V) | Kvco -40 / 125 C (MHz/V), ratio | slope dev. (%) | drift (%) | swing (V) | q_max (pC) | sat. margin (mV) | ring power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 728.9-2683.4 | 66.1 | 6, 993.1 | 108.9 | 112.2 / 117.0, 0.959 | 20.32 | 0.25 | 0.541 | 0.608 | 107.8 (265) | 11.58 | 794 |
| ff_hot_lowv | 723.7-2842.2 | 70.2 | 6, 1001.7 | 123.2 | 113.5 / 122.9, 0.924 | 12.38 | 0.76 | 0.506 | 0.608 | 20.4 (190.8) | 14.34 | 747 |
| ss_rc_low | 819.4-3045.2 | 75.0 | 3, 1005.9 | 140.9 | 114.3 / 96.6, 1.183 | 67.53 | 0.238 | 0.514 | 0.611 | 88.5 (190.7) | 13.21 | 722 |
| ff_rc_high | 662.3-2632.2 | 61.4 | 8, 992.1 | 99.3 | 102.4 / 105.1, 0.974 | 7.72 | 1.714 | 0.572 | 0.577 | 42.8 (267.9) | 13.91 | 744 |

At 052fd8c:

| crossing | range (MHz) | overlap (%) | band of 1 GHz, f (MHz) | Kvco (MHz/V) | Kvco -40 / 125 C (MHz/V), ratio | slope dev. (%) | drift (%) | swing (V) | q_max (pC) | sat. margin (mV) | ring power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 728.8-2636.8 | 66.4 | 6, 992.7 | 109.5 | 112.6 / 116.9, 0.963 | 19.96 | 0.292 | 0.543 | 0.618 | 12.9 (265.1) | 11.58 | 809 |
| ff_hot_lowv | 724.6-2816.6 | 70.2 | 6, 1002.4 | 123.3 | 113.9 / 122.8, 0.927 | 12.55 | 0.762 | 0.508 | 0.612 | -47.7 (191.3) | 14.34 | 740 |
| ss_rc_low | 819.8-3004.7 | 75.1 | 3, 1006.1 | 140.9 | 114.7 / 96.7, 1.187 | 67.53 | 0.251 | 0.516 | 0.617 | 0.5 (190.9) | 13.21 | 779 |
| ff_rc_high | 663.4-2607.6 | 61.5 | 8, 992.7 | 99.6 | 102.9 / 105.2, 0.978 | 7.97 | 1.677 | 0.574 | 0.584 | -34.8 (266.8) | 13.91 | 717 |

At bd204f2 fmax (band 63 at 1.5 V) is 0.8-1.8% higher (the stage there swings less) and
q_max 0.6-1.6% lower; the other figures move by less than 0.5% or 0.4 percentage points.

What stops working (the crossings judge no row; against the specification's rows):

- ss_rc_low: the tuning runs out of gate drive hot. Kvco -40 / 125 C 114.3 / 96.6 MHz/V
  (ratio 1.183 against 0.9-1.1; 1.187 at 052fd8c), shifter slope 67.5% against 20%. A DC run
  of the bias alone with this crossing's models (scratch, schematic) puts vtune at 0.095 V at
  vc 0.9 V and 125 C, 0.020 V at 1.2 V and 0.001 V at 1.5 V: with the low sheet resistance the replica asks the tuning PMOS for more conductance
  than slow PMOS at 125 C and 1.71 V can give, so above vc ~1 V the frequency stops following
  vc. Not mended: a wider tuning PMOS would cost linearity at ff_cold, where Kvco's
  temperature ratio is already short (second review D10).
- ss_cold: shifter slope deviation at the 20% limit (19.96% at 052fd8c, 20.32% at bd204f2).
- ff_hot_lowv: swing 0.506 V (0.508 V at 052fd8c), 6 mV above the 0.5 V row.
- Before bd204f2, the pair left saturation at band 63 at ff_hot_lowv and ff_rc_high; at
  bd204f2 every crossing holds it.
