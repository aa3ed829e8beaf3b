# Citrell datasheet

1.0 GHz spread-spectrum clock generator for a serial-link PHY's transmit clock, SKY130 (sky130A),
1.8 V +-5%, -40 to 125 C, from a 100 MHz reference. Status: every analog block exists as
transistors (schematic with junction areas and estimated wire loads). The calibration logic is
RTL (sequencer, band search, Kvco count, pump range, trim in lock, lock detector, registers,
spread profile and modulator), checked cycle by cycle against the calibration algorithm by its
self-checking bench and by a reset test. The loop locks on the codes that the logic picks, from
the logic's release, at every corner (composite runs of the loop bench), and the phase-domain
model is built from blocks measured at each corner. Not built: the ring's layout (nothing here
is extracted), the logic's stock OpenROAD flow and the duty bench; signoff/pending lists every
open item. Every figure names its run and says whether it comes from the model or the
schematic.

## Blocks

| block | cell | what it is |
|---|---|---|
| PFD | citrell_pfd | tristate PFD of two resettable flops; each flop's precharged node discharged by stacks gated by both outputs (three-stage reset loop, no common reset node); vcp-side windows around a dump-off window; ref enters through a copy of the divider's output stage and its load, so both flops see the same edge whatever drives the ref pin; `order` for the trim from an arbiter on copies of the two inputs and a latch set while both are high (1 = div's edge first); `busy` from one flop on each input's delayed copy (about 2 ns) sampling minimum inverters on the window nodes (1 = UP or DN still high) |
| charge pump | citrell_cp | current steering with a dump node held at vcp by a complementary-input unity-gain amplifier; cascoded DN mirror; UP a PMOS servoed by a replica to carry DN's current at every vcp; en cuts only the main UP drains and the DN output cascode (start 92-185 ns); 5-bit signed UP trim, -32% to +30% in 2% steps; 4-bit range Icp = ibias*(10 + icp[2:0])/(30 - 13*icp3), steps <= x1.10 |
| filter | citrell_lpf | R1 24 k + C1 230 pF, C2 5.75 pF, R3 40 k + C3 3.3 pF; res_high_po resistors at the ring loads' width, MIM capacitors (C1: 128 units); preset gates on n1, vcp and vc |
| bias | citrell_bias | Iref = (VDD/2)/Rb, Rb of res_high_po; start-up and power-down; replica half stage setting the ring's tail current; native-follower level shifter with a two-stage vtune amplifier; temperature term 6.8 I_P - 1.4 Iref per load unit; vpreset 0.76 / 0.91 / 1.05 V from a temperature-flat PNP level through a buffered ladder |
| ring | citrell_ring | three NMOS pairs (300/0.30 um) with res_high_po loads (17 base units plus 2^k per band bit) and tails (6/0.30 um a unit) switched together; a triode lvt PMOS (0.84/0.35 um) per load unit from vtune; no MIM |
| buffer | citrell_buf | NMOS pair with lvt PMOS mirror load, two inverters; self-biased; on stage 1 (divider), stage 2 (output), stage 3 (dummy) |
| divider | citrell_mmd | three TSPC 2/3 cells with extension, ratio 4..15; ratio word registered on the divided edge (one cycle of latency); output retimed by clk, so its delay does not depend on n |
| ratio word | rtl/citrell_mash.sv | MASH 1-1-1, 20 bits; spread off: n = n_int constant, accumulators cleared; spread on: third accumulator preloaded at half scale (no phase step); eight-entry ratio FIFO to the DIV domain, re-centred after lock |
| calibration logic | rtl/citrell_logic.sv | sequencer, band search and DIV-edge counter, Kvco count, pump range, trim, lock detector, register port, spread profile and the ratio modulator; clocked from the reference, except the DIV-edge counter and the FIFO's read side |
| calibration (model) | model/calibration.py | band search, Kvco count, pump range and trim SAR in Python; the logic bench shows the RTL equal to it cycle by cycle |

The divider is three 2/3 cells in the classic modular chain (cell i divides by 2, or by 3 once
a cycle when its bit is set), so the ratio is 8 + 4 n2 + 2 n1 + n0; with n3 low the third cell
is held in the state it has at every divided edge, and the ratio is 4 + 2 n1 + n0, so a change
of n3 counts right at once. A four-bit register clocked on div's rising edge captures n: the
word may change from that edge on and must settle one clock period before the next, and sets
the cycle that the next edge starts (one cycle of latency, which the ratio FIFO allows for).
div is retimed by a fourth flop on the divider's clock, so its delay does not depend on n.
rstb low forces every cell and the register to a defined state without a clock; div first
rises on the fourth clock edge after the release. The PFD's two flops reset together from
delayed copies of both outputs, and both vcp-side windows end at one edge, so the reset delay
does not depend on the inputs' separation (third review, E3). The pump keeps its bias, replica,
servo and dump buffer running with cp_en low, and cuts only the main UP drains and the DN
output cascode, so it settles within 2% 92-185 ns after cp_en (pump bench).

## Ports

| port | direction | what it is |
|---|---|---|
| vdd, vss | supply | 1.8 V +-5% and ground, one pair for the analog blocks |
| ref | in | 100 MHz reference, CMOS levels; enters through the PFD's own input stage |
| en | in | ring enable (its tails) |
| pd | in | bias block power-down |
| cp_en, pfd_en | in | pump enable and PFD enable; pfd_en follows cp_en by 320 ns at release |
| preset_en, psel1, psel0 | in | filter preset on, and which of the three presets (low, centre, high) |
| band5..band0 | in | ring band, 64 bands |
| trim4..trim0 | in | signed UP trim, -32% to +30% in 2% steps |
| icp3..icp0 | in | pump range code |
| n3..n0 | in | divider ratio 4..15, registered on div's edge |
| rstb | in | divider reset, active low |
| div | out | divided clock, 100 MHz in lock, to the logic |
| clk_out | out | 1.0 GHz clock to the PHY (20 fF load assumed) |
| vc | out | control voltage, for test only |
| order | out | 1 when div's edge comes first (the trim's comparator) |
| busy | out | 1 when UP or DN is still high about 2 ns after an edge (the lock detector's slip input) |

## Calibration and control logic

After reset the logic calibrates the loop without help. We hold each preset for 2560 reference
cycles before its count, which settles each preset except at 1.71 V and -40 C: there the preset
gates barely conduct near 1 V, so the high preset is still rising through its count, the Kvco
count reads low and the pump code comes out several steps high, which raises the loop bandwidth
(it stays within its row).

| state (status[11:8]) | what happens | reference cycles |
|---|---|---|
| 1 POWER_DOWN, 2 BIAS_WAIT | pd pulse re-arms the bias start-up, then the bias settles | 16 + 2000 |
| 3 BAND_SEARCH | centre preset; 6-bit binary search on 1024-cycle DIV counts (a trial kept while its count is at most 1024), then a count at b+1 and the nearer band kept | 2560 + 7-8 counts of about 1043 |
| 4 KVCO_COUNT | low and high presets, 4096 cycles each | 2 x (2560 + 4096) |
| 5 PUMP_RANGE | the pump code from the count difference by the pump cell's law, against the gain target 376 (3.76 uA x 100 MHz/V) | 1 |
| 13 CENTRE_HOLD | the centre preset again, so the loop starts where the band search measured it | 2560 |
| 14 PUMP_ON | preset_en low and cp_en high in the same cycle, the pump code already applied; pfd_en once the pump has settled (pump_start row: 200 ns) | 32 |
| 6 LOCK_WAIT | PFD on; locked after 4096 cycles with no slip; timeout 32 windows of 1024, three retries, each from the band search | from 4096 |
| 7 TRIM | SAR over trim[4:0] from its top bit, each decision the majority of `order` over 256 cycles after 128 cycles of settling | 5 x 384 |
| 8 RECENTRE, 9 SPREAD_WAIT | the ratio FIFO re-centred; spread waits for 256 cycles with UP and DN low at ref + 2.5 ns | from 256 |
| 10 RUN, 11 SPREAD_STOP | spread on; it turns off only at D = 0 | |
| 12 FAILED | cal_fail, with its reason in flags[15:8] | |

In the logic bench's cold start on the tt ring table (cases cold_start_0p45 to cold_start_1p00,
the RTL in Icarus around the cycle-level plant, signoff sim of the logic bench on 4a560c3) the
logic reaches spread on 34,028 reference cycles (340 us) after reset, locked 4095 cycles after
pfd_en; a ring 1.3 times as fast slips once and takes 36,176. A slip (the running difference of
reference and DIV edges moving by 2) drops locked at once, turns spread off, returns n to n_int,
clears the trim and the modulator and calibrates again from the band search, with the bias,
ring and divider running, so the output clock never stops. A lock timeout retries the same way.
Only a window with no DIV edge (a ring that did not start) pulses pd again and counts a retry;
in the logic bench's dead_ring case the bias stays stuck through the first pulse, and the second
one starts the ring and the calibration ends as a cold start (band 7 on the tt table, one retry).

The output runs at n_int x 100 MHz with spread off (900 MHz, 1.0 GHz or 1.1 GHz, the span of
the ring's bands), and the spread lowers the ratio from n_int by D/2^20. The sequencer takes
n_int when a calibration starts (reset, cal_enable rising, recalibrate, a lost lock, a retry),
with the loop open, so a write in lock moves nothing until the next calibration. The band search
and the Kvco count work in DIV edges, so they carry over to another n_int: a count of 1024 is
n_int x 100 MHz at the ring, and the count difference that picks the pump code is Kvco/n_int,
the loop gain's own factor (Icp x Kvco / N), so with settled presets the code holds the gain
whatever n_int. The
bench's plant puts the loop at 221, 216 and 211 kHz at n_int 9, 10 and 11 (each on its band's
chord Kvco, pump code 0 at all three). The spread's depth is in units of the ratio, so
the default depth gives a profile peak of 0.555% at n_int 9 and 0.454% at 11. In the logic
bench (signoff sim on 576d11b's RTL) cases ratio_9 and ratio_11 calibrate to bands 4 and 10 of
the tt table and lock at 900.000 and 1100.000 MHz before spread on, with 897.443 and
1097.440 MHz over a triangle of spread.

| cal_fail reason (flags[15:8]) | cause |
|---|---|
| 1 | band 63 still slow |
| 2 | band 0 still fast |
| 3 | the count does not rise from b to b+1 |
| 4 | the kept band misses 1024 by more than 40 counts |
| 5 | the Kvco count difference is not positive |
| 6 | no lock after three retries |
| 7 | no DIV edge after three retries |

Registers (addr[3:0], wdata[15:0], we for one reference cycle, rdata combinational). A write out
of range is clamped and sets flags bit 0; it never wraps. Reading status or flags (a cycle with
addr on it and we low) clears its sticky bit.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | ctrl | 0 cal_enable, 1 spread_enable, 2 band_override, 3 icp_override, 4 trim_override, 5 recalibrate (write 1) | 0x0003 | rw |
| 1 | band_set | 5:0 | 32 | rw, 0..63 |
| 2 | icp_set | 3:0 | 1 | rw, 0..15 |
| 3 | trim_set | 4:0, signed | 0 | rw, -16..15 |
| 4 | n_int | 3:0 | 10 | rw, 9..11, taken when a calibration starts |
| 5 | ssc_step | 15:0 | 33 | rw, 1..1023, taken at D = 0 |
| 6 | ssc_depth | 15:0 | 52371 | rw, 0..52371, taken at D = 0 |
| 7 | status | 0 cal_done, 1 cal_fail, 2 locked, 3 spread_on, 4 trim_flag, 5 lost (sticky), 11:8 state | | ro |
| 8 | result_band | 5:0 band, 11:8 pump code | | ro |
| 9 | result_count | 11:0 count of the chosen band | | ro |
| 10 | kvco_lo | 12:0 count at the low preset | | ro |
| 11 | kvco_hi | 12:0 count at the high preset | | ro |
| 12 | result_trim | 4:0 | | ro |
| 13 | flags | 0 clamped write (sticky), 3:1 retries, 15:8 cal_fail reason | | ro |

## What changed in the port of the published ring, and why

The published oscillator is a three-stage differential ring of resistor-loaded pairs with tail
sources, at 1.08 GHz and 11 mW with 601 mV peak-to-peak swing ("Voltage-Controlled Oscillator
(VCO)", lecture slides, EECS 270C, UC Irvine, slide "ISF Example: 3-Stage Ring Oscillator").
Citrell keeps its operating point: the stage switches fully at 1 GHz (single-ended swing 0.53-0.57
V, q_max 0.51-0.71 pC over the three corners; ring bench in the CI run of c6efbf5, schematic) at
12.7-15.0 mW.

- Tuning: the published ring has a fixed frequency. Six binary band bits switch load segments
  (res_high_po units) and tail legs together, because a resistor-loaded stage's delay is set by
  its load; a triode lvt PMOS across each load unit, split with the band segments, tunes
  continuously from vc through the bias block's level shifter, so the tuning conductance scales
  with the band.
- Tail current: with a fixed tail, more load conductance only shrank the swing (band 5 moved
  968-995 MHz over vc 0.3-1.5 V, scratch run at tt). A replica half stage and an amplifier now
  set the tail current so that the low level sits a fixed swing below vdd as vtune moves.
- Loads, Rb and the filter's R1 and R3 are one res_high_po family: the sign-off models drop
  res_xhigh_po's temperature coefficient, so no product behaviour rests on it.
- Temperature: uncompensated, the ring drifts about 17% from -40 to 125 C at tt (about 6.5
  points from the resistors, the rest from the transistors). A temperature term (6.8 I_P - 1.4
  Iref, I_P from a PNP delta-Vbe core) is added to the tuning target per load unit, additive in
  conductance and proportional to the band: 0.35 / 0.19 / 0.06% drift at the band of 1 GHz (tt /
  ss_hot / ff_cold; ring bench in the CI run of c6efbf5).
- Pairs 300/0.30 um: their gates are the node capacitance (the first cut's MIM across each stage
  is gone) and L = 0.30 um, twice the minimum, holds down flicker.
- vc preset: from a temperature-flat level off the same PNP core through a buffered ladder of
  equal units, 0.76 / 0.91 / 1.05 V at tt (the centre 0.899-0.917 V over corners), not a VDD tap.
- Band 63: at the top bands the node capacitance is mostly the fixed pair, so the stage nears
  the replica's DC swing and the pair left saturation at the bottom of it (-22 mV at tt, -56 mV at
  ss_hot); the tail legs of band segments 4 and 5 are 5/6 of a unit, which keeps it saturated
  (+59 / +15 / +107 mV) with every band step rising.
- Known departure: Kvco at -40 C is 0.84 of its 125 C value at ff_cold (the tuning PMOS nears
  saturation cold; three attempts in doc/failures.md).

## Rows of the specification and of the project

Every row at every corner from one CI run (`signoff run signoff/citrell.toml` on a clean clone);
'schematic' means transistors with junction areas and estimated wire loads or, for the model.*
rows (hold, spread, bandwidth, peaking, jitter, ISF), the model built from schematic blocks
simulated at that corner; 'configured' is the logic in Icarus. Nothing is extracted yet. Where
the block figures below differ from this table (the loop bench's earlier runs), this table is
the later run. The bandwidth and peaking rows take the pump code from a Kvco count on settled
presets; a calibration at 1.71 V and -40 C picks a higher pump code and a higher bandwidth (see
Calibration and control logic).

<!-- ROWS_BEGIN -->
Generated by doc/make_tables.py from spec/values.csv of CI run of 47f25e6 (local clean clone, empty HOME); do not edit by hand.

| row | about | limit | tt | ss_hot | ff_cold | status | netlist |
|---|---|---|---|---|---|---|---|
| lock_tt_phase | Lock at 1.0 GHz, spread off, typical: peak phase error at the PFD over the last 100 reference cycles | <= 50 ps | 29.02 |  |  | met | schematic |
| lock_tt_freq | Lock at 1.0 GHz, spread off, typical: mean output frequency over the last 100 reference cycles | 999.9 to 1000.1 MHz | 1000 |  |  | met | schematic |
| lock_phase | Lock at 1.0 GHz, spread off, every corner (extracted ring once drawn): peak phase error over the last 100 reference cycles | <= 50 ps | 29.02 | 29.69 | 12.62 | met | schematic |
| lock_freq | Lock at 1.0 GHz, spread off, every corner (extracted ring once drawn): mean output frequency over the last 100 reference cycles | 999.9 to 1000.1 MHz | 1000 | 1000 | 1000 | met | schematic |
| model_agreement | Model against transistors on the loop's step response: largest difference of the phase-error trajectories, as a share of the step | <= 20 % | 11.02 | 1116 | 7.207 | not met | schematic |
| range_low | Lowest frequency reached: lowest band at 0.3 V control | <= 900 MHz | 699.8 | 628.5 | 822.3 | met | schematic |
| range_high | Highest frequency reached: highest band at 1.5 V control | >= 1100 MHz | 2742 | 2454 | 3189 | met | schematic |
| band_overlap | Least overlap of neighbouring bands, as a share of the wider band's width (control 0.3 to 1.5 V) | >= 20 % | 67.3 | 69.91 | 57.48 | met | schematic |
| hold_vc_low | Band chosen at -40 or 125 C: least control voltage needed for 995 to 1000 MHz from -40 to 125 C | >= 0.3 V | 0.7917 | 0.771 | 0.8357 | met | schematic |
| hold_vc_high | Band chosen at -40 or 125 C: greatest control voltage needed for 995 to 1000 MHz from -40 to 125 C | <= 1.5 V | 0.9054 | 0.9353 | 0.9382 | met | schematic |
| spread_peak | Peak down-spread of the output frequency, 31.5 kHz triangle | 0.45 to 0.55 % | 0.5147 | 0.5143 | 0.5153 | met | schematic |
| bandwidth | Closed-loop -3 dB bandwidth of the output's response to the reference (300 kHz +-30%) | 210 to 390 kHz | 243.8 | 230.3 | 224.6 | met | schematic |
| peaking | Closed-loop peaking | <= 2 dB | 1.334 | 1.212 | 1.621 | met | schematic |
| random_jitter | Random jitter, 1 to 20 MHz, spread on: an estimate from each device's impulse sensitivity function and .noise | <= 12 ps | 6.127 |  |  | met | schematic |
| ref_spur | Reference spur, spread off, after trim | <= -35 dBc | -162.7 | -164.6 | -162.9 | met | schematic |
| ref_spur_mismatch | Reference spur, spread off, after trim, under mismatch (8 fixed-seed samples at typical) | <= -35 dBc | -161.6 |  |  | met | schematic |
| power | Supply power of every analog block, loop in lock | <= 40 mW | 18.17 |  |  | met | schematic |
| duty_cycle | Output duty cycle under mismatch (8 fixed-seed samples at typical) | 47 to 53 % |  |  |  | not in this run |  |
| isf_rms_pair | Gamma rms of a differential-pair device; the published ring gives 1.86 | printed | 0.8645 | 0.7946 | 0.9561 | printed (stretch) | schematic |
| isf_rms_load | Gamma rms of a load; the published ring gives 1.72 | printed | 0.7324 | 0.691 | 0.7791 | printed (stretch) | schematic |
| isf_rms_tail | Gamma rms of a tail source; the published ring gives 1.00 | printed | 0.5533 | 0.4745 | 0.6263 | printed (stretch) | schematic |
| logic_bench | Failed checks of the logic's self-checking bench, loops closed around the model, with a calibration that cannot succeed | <= 0 | 0 |  |  | met | configured |
| logic_reset | Outputs unknown after reset in Icarus | <= 0 | 0 |  |  | met | configured |
| logic_route | Violations left after routing the logic in the kit's stock OpenROAD flow | <= 0 |  |  |  | not in this run |  |
| logic_setup_slack | Worst setup slack of the routed logic, slow and fast corners, 5% derate | >= 0 ns |  |  |  | not in this run |  |
| logic_hold_slack | Worst hold slack of the routed logic, slow and fast corners, 5% derate | >= 0 ns |  |  |  | not in this run |  |
| divider_count | Divider cycles with a wrong count, n changing every cycle over 4..15 through kit buffers (review R8) | <= 0 | 0 | 0 | 0 | met | schematic |
| ring_drift | Ring drift: the band of 1.0 GHz at vc 0.9 V, the largest minus the smallest frequency over -40, 27 and 125 C (architecture, Temperature; second review D1; third review E12) | <= 2 % | 0.706 | 1.093 | 0.553 | met | schematic |
| ring_swing | Ring: least single-ended swing, peak to peak, at the band of 1.0 GHz: the stage switches fully (second review D9; the published ring has 0.6 V) | >= 0.5 V | 0.5527 | 0.5555 | 0.5441 | met | schematic |
| ring_qmax | Ring: node charge q_max at the band of 1.0 GHz (architecture, Blocks; second review D9) | >= 0.5 pC | 0.6214 | 0.7255 | 0.5156 | met | schematic |
| ring_shifter_slope | Ring: largest deviation of the tuning slope df/dvc from its mid value over vc 0.3-1.5 V, at -40 and 125 C (second review D11) | <= 20 % | 5.54 | 15.86 | 16.24 | met | schematic |
| ring_kvco_temp | Ring: Kvco at -40 C over Kvco at 125 C at the band of 1.0 GHz, vc 0.9 V (second review D10) | 0.9 to 1.1 | 0.93 | 1.011 | 0.838 | not met | schematic |
| ring_saturation | Ring: least V_DS - V_DSsat of the pairs and tails over a cycle at bands 0 and 63 | >= 0 mV | 81.9 | 45.8 | 113.3 | met | schematic |
| ring_power | Ring: supply power at the band of 1.0 GHz (architecture, Budgets) | <= 15 mW | 14.26 |  |  | met | schematic |
| pfd_pulse | PFD: UP and DN pulse width in lock, the wider (architecture, Blocks; second review D5) | <= 250 ps | 181.6 | 246.7 | 141 | met | schematic |
| pump_linearity | PFD and pump: largest departure of the charge-against-phase slope over -50..+50 ps from its mean (no dead zone; second review D5) | <= 25 % | 4.975 | 5.168 | 4.699 | met | schematic |
| pump_gain_ratio | PFD and pump: charge per ps of phase near lock (slope over -10..+10 ps in lock) over the DC current at vcp 0.9 V, so that the loop's small-signal gain is the pump's DC current within 10% (third review E3) | 0.9 to 1.1 | 1.077 | 1.088 | 1.064 | met | schematic |
| pump_start | Pump: time from cp_en until its current stays within 2% of its DC value (the first cut took about 1 us) | <= 200 ns | 131.4 | 184.6 | 92.21 | met | schematic |
| front_match | PFD inputs: the zero-charge point against the order arbiter's flip point, the worse over ref edges of 50, 100 and 150 ps 10-90% at the source (fourth review F1) | <= 2 ps | 0.8438 |  |  | met | schematic |
| busy_in_lock | busy over the trim's last cycles in lock: never set (fourth review F4) | <= 0 | 0 | 0 | 0 | met | schematic |
| busy_late | busy with div 3 ns behind ref at the sources, UP still high at ref + 2.5 ns: set (fourth review F4) | >= 1 | 1 | 1 | 1 | met | schematic |
| busy_early | busy with div 3 ns ahead of ref at the sources, DN still high at ref + 2.5 ns: set (fourth review F4) | >= 1 | 1 | 1 | 1 | met | schematic |
| loop_transistor_count | Composite, transistor part: twenty divided cycles started in lock (ten spread off; ten spread on with the co-simulated modulator's words) whose count of output edges differs from the word at the divider's pins (second review D4) | <= 0 | 0 | 0 | 0 | met | schematic |
| loop_transistor_sign | Composite, transistor part: the change of vc over ten cycles with the reference 400 ps ahead at the source (positive: a correction of the right sign) | >= 0.1 mV | 0.2832 | 0.1449 | 0.7018 | met | schematic |
| loop_settle_freq | Composite settling run started as the logic releases the loop (every filter node at the centre preset, so the ring starts at the band search's own miss; cp_en, then pfd_en the sequencer's gap later; the reference 1 ns off, on the side the miss pushes; the trimmed code): 1 when it settles within 50 ps before its window (second review D15, fourth review F6) | >= 1 | 1 | 1 | 1 | met | schematic |
| trim_agreement | The composite started in lock on the trimmed code (reltol 1e-4, chgtol 1e-16): its fitted static offset against the pump bench's lock point at the same code and vc, both as t_div - t_refi at the PFD's flops, ref after the IP's ref stage (fourth review F1, F2) | <= 3 ps | 0.3591 | 0.7887 | 0.3307 | met | schematic |
| static_offset_trimmed | |static offset| of the composite started in lock on the trimmed code, fitted, t_div - t_refi at the PFD's flops (architecture, Budgets: static phase offset after trim under 10 ps; fourth review F1) | <= 10 ps | 0.4609 | 1.749 | 0.2507 | met | schematic |
| div_edge_agreement | The composite's divided edge against the transistor divider's: 10-90% rise time at the PFD's div pin, |composite / transistor - 1| (fourth review F1) | <= 10 % | 1.959 | 1.728 | 2.438 | met | schematic |
| div_clock_agreement | The phase model's edge into the composite's copy of the divider's output stage against the transistor divider's clock (clk_div) in lock: 10-90% rise time, |composite / transistor - 1| (fourth review F1) | <= 10 % | 1.636 | 0.7794 | 2.878 | met | schematic |
| ratio_fifo | Ratio words dropped, repeated, reordered or torn across the ref-to-DIV FIFO, every starting pointer offset, DIV swept +-4 ns about ref (second review, case 1) | <= 0 | 0 |  |  | met | configured |
| mash_bench | Failed checks of the modulator's bench: mean ratio to 1e-4 over 2^16 cycles, n within 4..15, n = 10 with spread off, no phase step at spread on (review R11) | <= 0 | 0 |  |  | met | configured |
| peaking_tt | Closed-loop peaking at the typical corner (the specification's peaking row, which holds every corner) | <= 2 dB | 1.334 |  |  | met | schematic |
<!-- ROWS_END -->

## Block figures

Schematic figures from `signoff sim` runs of the benches of signoff/citrell.toml, one corner a
run: ring bench in the CI run of bf141f8, pump bench on f2c408b, model bench on f769a20 but
for its jitter and ISF rows (CI run of bf141f8), loop bench in the CI run of 47f25e6 (the
matched front); the model bench's figures are from the model built from schematic blocks. The rows' table above is from the CI run it names.

Ring bench:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lowest / highest frequency (MHz) | 700 / 2741 | 628 / 2453 | 821 / 3191 |
| least band overlap (%) | 67.3 | 69.9 | 57.7 |
| band of 1.0 GHz | 7 | 11 | 3 |
| Kvco at vc 0.9 V; at -40 / 125 C (MHz/V), read 150 ns after each vc step | 109; 105 / 113 | 115; 116 / 115 | 95; 94 / 112 |
| shifter slope deviation over vc 0.3-1.5 V (%) | 8.3 | 18.1 | 16.1 |
| drift over -40, 27 and 125 C, band of 1 GHz / band 0 / band 63 (%) | 0.66 / 1.51 / 2.67 | 0.98 / 2.26 / 4.79 | 0.58 / 0.98 / 1.10 |
| single-ended swing (V); q_max (pC) | 0.552; 0.623 | 0.555; 0.725 | 0.543; 0.519 |
| least saturation margin, band 0 / band 63 (mV) | 294 / 79 | 178 / 45 | 328 / 109 |
| ring / bias / buffer power (mW) | 14.23 / 0.97 / 2.28 | 15.81 / 0.92 / 1.70 | 13.62 / 1.09 / 2.97 |

Pump bench (code 0101):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP / DN pulse in lock (ps) | 182 / 180 | 247 / 242 | 139 / 141 |
| gain near lock (uA); over the DC current | 5.77; 1.082 | 4.85; 1.094 | 6.85; 1.067 |
| linearity over -50..+50 ps (%) | 5.7 | 5.1 | 5.6 |
| untrimmed static phase offset at vcp 0.3 / 0.9 / 1.5 V (ps) | +27 / +8 / -0.7 | +24 / +15 / -5.8 | +23 / +7 / +0.6 |
| pump start after cp_en (ns) | 131 | 185 | 92 |
| UP / DN current at 0.9 V (uA) | 5.33 / 5.33 | 4.43 / 4.43 | 6.42 / 6.42 |
| trim ends -16 / +15 at 0.9 V (fC a cycle) | -0.281 / +0.364 | -0.349 / +0.480 | -0.247 / +0.329 |
| trim in lock at vcp 0.9 V: code; static offset after it (ps); charge a cycle at aligned edges (fC) | -3; -2.7; -0.016 | -3; -1.6; -0.009 | -3; -1.3; -0.009 |
| vc ripple at 100 MHz in lock, filter free (nV) | 12.8 | 10.0 | 13.8 |
| vtune / nbias ripple at 100 MHz (nV) | 0.3 / 0.2 | 0.2 / 0.2 | 1.2 / 0.3 |
| band of 1 GHz; Kvco at vc 0.9 V (chord over 0.8-1.0 V, MHz/V) | 7; 110.5 | 11; 120.5 | 3; 92.2 |
| reference spur (dBc) | -163.0 | -164.4 | -163.9 |

The trim in lock runs citrell_trim's SAR (model/calibration.py) on the transistor PFD's order
output with div at each trial code's lock point; the spur is 20 log10(Kvco a1 / (2 fref)) from
the vc ripple a1 at 100 MHz and the ring's Kvco from vc, measured in the same bench (the vc path
only, at the level shifter's DC gain: an upper bound for that path).

Mismatch (8 fixed-seed samples at each of tt, ss_hot and ff_cold, pump bench): the untrimmed
charge a cycle at 0.9 V from -0.30 to +0.27 fC; the trim reaches the order's threshold in every
sample (codes -10 to +12, none at a range end), leaving a static offset of -6.5 to +1.9 ps
(tt -5.3 to +1.9, ss_hot -6.5 to +1.3, ff_cold -3.1 to +1.3); reference spur -166.5 to -161.4
dBc. The kit draws one unit's mismatch for a device of m units, so these samples' UP/DN
mismatch (-13.5 to +10.2%) is about ten times that of the pump's arrays as drawn (pending
pump-mismatch).

Filter (pump bench's operating point, commit c4c23d1): R1 24.0 / 28.0 / 20.6 k and R3 40.0 /
46.7 / 34.3 k at tt / ss_hot / ff_cold (res_high_po), C1 230 pF, C2 5.75 pF, C3 3.3 pF (MIM).

Model bench (calibration at -40 / 27 / 125 C crossed with running at each, 1000 and 995 MHz;
the pump code by the cell's law from the Kvco count at the gain target 3.76 uA x 100 MHz/V;
Icp the DC current times the gain near lock):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump codes calibrated at -40 / 27 / 125 C; gain near lock over DC | 1 / 1 / 1; 1.074 | 0 / 1 / 1; 1.094 | 2 / 1 / 2; 1.060 |
| bandwidth, lowest case, settled presets (kHz; calibrated, run at) | 259.2 (-40, -40) | 249.7 (-40, 27) | 237.2 (27, -40) |
| bandwidth, highest case, settled presets (kHz; calibrated, run at) | 294.0 (-40, 125) | 286.9 (27, 125) | 331.1 (-40, 125) |
| peaking, worst (dB); least phase margin (deg) | 1.29; 59.1 | 1.17; 56.7 | 1.57; 60.3 |
| hold vc (V), band | 0.792-0.905, 7 | 0.771-0.935, 11 | 0.836-0.938, 3 |
| spread peak (%) | 0.514 | 0.514 | 0.515 |
| random jitter 1-20 MHz / 10 kHz-20 MHz, spread on (ps rms, estimate; by source below) | 5.87 / 148.3 | 8.88 / 172.7 | 5.20 / 124.7 |
| ISF rms pair / load / tail, model's normalisation; on the published one | 0.869 / 0.728 / 0.546; 1.555 / 1.302 / 0.977 | 0.793 / 0.692 / 0.475; 1.434 / 1.251 / 0.860 | 0.952 / 0.776 / 0.631; 1.696 / 1.384 / 1.126 |

Jitter by source, spread on, in the two windows (model bench, CI run of bf141f8, model from
schematic blocks; an estimate). The bias block's groups are its cell's sections; rest is the
ring, pump, filter resistors and modulator together. Before this round's bias cell the output
carried 208.0 ps from 10 kHz to 20 MHz at tt, at -51.9 / -55.4 / -89.4 dBc/Hz at 10 kHz /
100 kHz / 1 MHz (model bench, signoff sim at tt on 7bcf4d4). The PTAT core's noise reaches the
tuning through the temperature term, whose mirror gate is filtered at 16-64 kHz only (pending
jitter_in_band and bias-inband-noise).

| source | tt, 1-20 MHz / 10 kHz-20 MHz (ps) | ss_hot | ff_cold |
|---|---|---|---|
| all | 5.87 / 148.3 | 8.88 / 172.7 | 5.20 / 124.7 |
| bias | 5.09 / 147.4 | 8.49 / 172.2 | 3.86 / 122.6 |
| rest | 2.93 / 16.3 | 2.60 / 13.1 | 3.49 / 22.9 |
| ring pair | 1.82 / 7.3 | 1.78 / 7.6 | 1.90 / 7.7 |
| ring load | 1.13 / 4.9 | 1.09 / 4.9 | 1.21 / 5.0 |
| ring tail | 1.98 / 13.5 | 1.52 / 9.1 | 2.65 / 20.9 |
| bias level shifter | 4.37 / 42.2 | 7.89 / 82.0 | 2.53 / 24.5 |
| bias mirrors | 0.86 / 22.5 | 1.87 / 22.3 | 0.35 / 20.2 |
| bias power down | 0.01 / 0.0 | 0.00 / 0.0 | 0.00 / 0.0 |
| bias preset | 0.00 / 0.0 | 0.00 / 0.0 | 0.00 / 0.0 |
| bias ptat | 1.66 / 138.4 | 2.25 / 149.5 | 1.09 / 115.7 |
| bias reference | 0.30 / 5.0 | 0.73 / 6.1 | 0.10 / 4.0 |
| bias start up | 0.01 / 0.0 | 0.02 / 0.0 | 0.00 / 0.0 |
| bias tail bias | 1.78 / 16.3 | 0.80 / 7.0 | 2.68 / 24.9 |
| pump | 0.04 / 0.7 | 0.04 / 0.8 | 0.04 / 0.6 |
| r1 | 0.09 / 1.1 | 0.09 / 1.4 | 0.09 / 0.8 |
| r3 | 0.19 / 1.5 | 0.21 / 2.0 | 0.16 / 1.1 |
| mash | 0.02 / 0.0 | 0.02 / 0.0 | 0.04 / 0.0 |
| phase noise at 10 kHz / 100 kHz / 1 MHz (dBc/Hz) | -52.32 / -59.99 / -90.22 | -49.66 / -59.12 / -86.91 | -55.83 / -60.29 / -90.82 |

The jitter row is judged at tt (an estimate: ngspice has no periodic noise analysis). Before
this round's bias block the bias alone put 38.7 / 48.2 / 33.9 ps in (model bench on 6a3cdee's
cells). The bias block's own budget is 5 ps at tt (pending bias-noise-budget). ISF against the
published 1.86 / 1.72 / 1.00 ("Voltage-Controlled Oscillator (VCO)", slides "ISF Example:
3-Stage Ring Oscillator" to "Phase Noise Calculation"): the model normalises each Gamma to q_max =
C_node x the single-ended peak-to-peak swing of a stage output; the slides take q_max = C_out x
V_out, 601 mV p-p, with V_out marked across the pair (+ Vout -). On that normalisation each
Gamma grows by the differential over the single-ended swing, 1.790 at tt (1.809 / 1.782 at
ss_hot / ff_cold), to 1.555 / 1.302 / 0.977 for the pair, load and tail at tt (model bench, CI
run of bf141f8, printed as isf_rms_*_published_norm); the model's own 0.869 / 0.728 / 0.546.
The phase noise does not depend on the choice: Gamma / q_max is the same in both.

Loop bench (CI run of 47f25e6; lock figures from the composite's settling run on the
trimmed code, started as the logic releases the loop: filter at the centre preset, pfd_en 320
ns after cp_en, the reference 1 ns off; phase errors at the PFD's flops, div against ref after
the IP's input stage; count and sign from the whole transistor loop; model agreement against
the model built from the bench's own figures with Icp the pump's gain near lock at the trimmed
code, the worse of the settling run's 1 ns step and a 30 ps step from a run started in lock):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| calibrated band, pump code, trim; Kvco count (MHz/V) | 7, 1, -3; 102.5 | 11, 1, -3; 105.8 | 3, 3, -2; 88.7 |
| vc at lock (V); pump current (uA); gain near lock over DC | 0.911; 3.85; 1.050 | 0.816; 3.19; 1.061 | 0.882; 5.50; 1.045 |
| lock phase error, peak (ps), last 100 cycles; static offset from a run started in lock (ps) | 29.0; +0.46 | 29.7; +1.75 | 12.6; +0.25 |
| static offset against the pump bench's lock point at the same code (ps) | 0.36 | 0.79 | 0.33 |
| settling time from the release (us); settling run before its window (us) | 15.65; 18.91 | 34.56; 38.48 | 12.08; 16.05 |
| count errors, ten cycles spread off + ten spread on | 0 + 0 | 0 + 0 | 0 + 0 |
| vc change over ten cycles, ref 400 ps ahead, spread off (mV) | +0.28 | +0.14 | +0.70 |
| model against transistors: 1 ns step / 30 ps step (% of the step); gain that fits the 30 ps step | 11.02 / 0.71; 1.047 | 1116 / 0.74; 1.054 | 7.21 / 0.61; 1.035 |
| power, loop in lock (mW) | 18.17 | 18.79 | 18.35 |

At ss_hot the release leaves the ring 7.79 MHz fast and the composite slips two cycles before
it locks; the linear model has no slip, so the 1 ns step's comparison misses there (pending
model_agreement).

Plots (doc/plots/): ring_tuning.png (every band, ring bench, schematic, CI run of c6efbf5);
model_tuning.png (the bands near 1 GHz at -40, 27 and 125 C, model bench, CI run of c6efbf5);
model_noise.png (phase noise by source at tt, model from schematic blocks, model bench in the
CI run of bf141f8); lock_transient.png (loop bench, schematic, CI run of c6efbf5, on the
cells before this round).

## Known limits of this cut

- Kvco at -40 C is 0.84 of its 125 C value at ff_cold (ring bench): the row ring_kvco_temp
  is pending, with three attempts in doc/failures.md.
- The bias block puts 5.38 ps into the jitter at tt against its 5 ps budget (the row, 12 ps, is
  met at 6.14 ps).
- The untrimmed static phase offset moves with vcp (+27 ps at 0.3 V, -0.7 ps at 1.5 V at tt);
  the trim in lock cancels it at the vc where it runs only (the pump bench runs it at 0.9 V).
- At the crossing ss_rc_low the tuning ran out of gate drive at 125 C above vc ~1 V
  (doc/crossings.md, on the cells before this round's bias, PFD and pump).
- The ring layout, the flow and the duty bench are not built.
- The model misses the composite's large step at ss_hot, where the loop slips two cycles from
  the release (pending model_agreement).
