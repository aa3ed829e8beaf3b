# The transistor loop's cost, and where the lock figures come from

The specification (Check) asks for the closed loop on transistors to reach and hold lock at each
corner from preset codes and voltages with a phase error, and allows a composite where that takes
over 30 minutes a corner. This page records the measured cost and the runs.

## Cost of the whole transistor loop (measured)

Run: the loop bench's open-loop transistor deck (benches/loop.py, the transistor step without
the pump, every analog block as transistors, the ratio word co-simulated in Icarus), 100 ns at
tt, one thread, trap, at most 20 ps a step, ngspice's default tolerances, on this machine with
other runs going (commit 3088d0b's cells):

| quantity | value |
|---|---|
| MOS devices in the IP (cells/) | about 470, plus the kit cells of the bench |
| time points in 100 ns | 7,632 (6,184 accepted, 1,448 rejected) |
| Newton iterations | 29,053 (3.8 a time point) |
| analysis time | 67 s, of which device evaluation (load) 47 s |
| wall time per reference cycle | 6.7 s (this run); 11-17 s in the loop bench's transistor step in CI at the three corners (`tr_wall_s_per_ref_cycle`, eight benches sharing the cores) |

The edges of the divider, PFD and buffers force steps of 7 ps on average, well under the 20 ps
limit. Settling from a 1 ns phase error and a 1 MHz frequency error takes about 13 us (the
composite at tt, below: 12.6 us), so a settling run with its 100-cycle window is about 1,400
reference cycles: 2.5 to 4 hours a corner. That is over the 30 minutes, so the loop bench runs
the specification's composite (below) and the whole transistor run is `make loop-full`.

With the [spice] option reltol=1e-4 the same 100 ns took twice the time points (14,547); the
transistor runs use ngspice's default (1e-3) with trap and a 20 ps step ceiling.

## The loop bench (CI): the specification's composite, on calibrated codes

1. Calibration (schematic): the whole IP open loop (PFD off, pump on, filter preset on, divider
   at n = 10), one 22 ns transient for each band that model/calibration.py's band search visits
   at the centre preset, then the low and high presets on the chosen band: the band, the Kvco
   count, the pump range code; trim 0 (the trim in lock is the logic's next step). f(vc)
   through the three presets gives vc at lock and the local Kvco.
2. The pump's UP and DN currents at the code (operating points) and the filter's R1, C1, C2, R3,
   C3 fitted to its AC impedance at vc_lock.
3. Transistors alone, started in lock (schematic), spread off and spread on: ten reference
   cycles each; every divided cycle's count of output edges against the co-simulated word at
   the divider's pins; the change of vc (the correction's sign), the output frequency and the
   power from the spread-off run.
4. Settling (composite): transistor PFD, pump, filter and bias; the ring, level shifter and
   divider as their phase (cells/behavioural/citrell_vcodiv_b.spice) with f(vc) from step 1; the
   filter preset 1 MHz of output below vc_lock and the specification's 1 ns phase error;
   lock_phase_ps and lock_freq_mhz over the last 100 reference cycles. It runs at reltol 1e-4:
   at the default 1e-3 the pump's charge a cycle against phase is a staircase that stalls the
   loop (doc/failures.md).
5. The model (model/step.py) from steps 1 and 2, started as step 4: step_error_pct.

Steps 3 and 4 run side by side, one ngspice process each.

### Cost a corner (CPU seconds; one thread a run)

Runs of benches/loop.py with the corner's header, on this machine with 3 to 5 other
simulations going (so each figure is above an idle machine's); the first two are scratch runs
on the cells of commit 1aa303e (the first-cut ring):

| run | corner | calibration (8 ring runs) | pump, filter | transistors: probe, off, on | settling | total |
|---|---|---|---|---|---|---|
| scratch folder tt3 (reltol 1e-4, window at 16 us, reset at 40 ns, 22 ns ring runs) | tt | 144 | 2 | 104 + 184 + 164 (10.9 s a reference cycle) | 1,261 (1,703 cycles, 0.74 s a cycle) | 1,858 (31 min) |
| scratch folder tt4 (reltol 3e-4, window at 15 us, reset at 12 ns, 16 ns ring runs) | tt | 163 | 1 | 49 + 198 + 246 (14 s a reference cycle) | 1,022 (1,603 cycles, 0.64 s a cycle) | 1,699 (28 min) |
| `signoff sim signoff/citrell.toml loop --corner tt`, 17:05: the cells of commit f8b521e (re-ported ring and bias, new PFD and pump) with the ring and bias edits then uncommitted in the tree | tt | 104 | 2 | 38 + 155 + 194 (11 s a reference cycle) | 855 (1,603 cycles, 0.53 s a cycle) | 1,349 (22.5 min; 16 min wall) |
| scratch run ss_hot_new, 17:20, the cells of that signoff sim run, window at 15 us, one run at a time | ss_hot | 121 | 2 | 30 + 93 + 124 | 804 (1,603 cycles) | 1,177 (19.6 min) |
| scratch run ff_cold_new, 17:27, the same | ff_cold | 123 | 2 | 46 + 146 + 198 | 895 (1,603 cycles) | 1,412 (23.5 min) |

Each ring run costs 16-24 s, of which about 6 s is reading the deck and solving the operating
point (a 1 ns run of the same deck). The settling run's 157 time points a reference cycle are
set by the PFD's and pump's edges: a step ceiling of 400 ps in place of 100 ps saved 7% over
its first 200 cycles.

Figures of run tt4 (schematic; the settling figures from the composite, step_error_pct from the
composite and the model): band 16, icp 2, trim 0; path 32:1370 16:1035 8:865 12:949 14:990
15:1010 16:1035; presets 0.749 / 0.899 / 1.048 V; vc at lock 0.802 V, Kvco there 118.3 MHz/V
(122.9 from the 4096-cycle counts); pump 4.417 uA; filter 24.06 k, 230.2 pF, 5.77 pF, 39.73 k,
3.31 pF; model bandwidth 312 kHz, peaking 1.15 dB; transistor runs: 0 count errors in both
(spread on: words 9 8 10 10 10 10 9 11 10 9), vc +0.58 mV, 1000.33 MHz, 9.14 mW; settling from
the output 1.0 MHz slow and 1 ns: settled at 12.9 us, 32.7 ps peak (27.2 ps mean) over the
window at 15-16 us, 1000.01 MHz; step_error_pct 1.33 (at 0.71 us). Run tt3, with the window at
16 us: 21.0 ps.

Figures of the signoff sim run at tt on the re-ported ring (schematic; the settling figures from
the composite, step_error_pct from the composite and the model): band 5, icp 3, trim 0; path
32:1905 16:1423 8:1147 4:1001 6:1073 5:1038 5:1038 (band 5 kept: 14 counts off against 23);
presets 0.755 / 0.898 / 1.042 V; vc at lock 0.778 V, Kvco there 109.4 MHz/V (113.1 from the
counts); pump 4.775 uA; filter 24.01 k, 230.2 pF, 5.77 pF, 40.00 k, 3.31 pF; model bandwidth
311 kHz, peaking 1.16 dB; transistor runs: 0 count errors in both (spread on: words 8 10 10 10
12 8 10 10 9 11), vc +0.44 mV, 1003.36 MHz, 17.34 mW; settling from the output 1.0 MHz slow and
1 ns: settled at 11.7 us, 19.9 ps peak (16.8 ps mean), 1000.00 MHz; step_error_pct 3.26 (at
1.62 us). The transistor loop started at the fitted vc_lock ran 0.34% fast: the fit through
the three presets misses the closed loop's ring by that much.

The same cells at ss_hot and ff_cold (scratch runs above; schematic, composite and model as at
tt):

| figure | ss_hot | ff_cold |
|---|---|---|
| band, icp; path | 7, 4; 32:1720 16:1284 8:1042 4:915 6:979 7:1010 8:1042 | 1, 6; 32:2204 16:1648 8:1323 4:1149 2:1059 1:1014 2:1059 |
| vc at lock (V); Kvco there (MHz/V); pump (uA) | 0.999; 113.5; 4.25 | 1.000; 100.7; 7.10 |
| model bandwidth (kHz); peaking (dB) | 332; 1.13 | 363; 1.23 |
| transistor runs: count errors (off + on); vc change (mV); output (MHz); power (mW) | 0 + 0; +0.60; 996.12; 18.24 | 0 + 0; -0.31; 1011.58; 17.51 |
| settling: peak / mean phase error over the window at 15-16 us (ps); settled at | 76.9 / 70.8; not within 50 ps by 15 us (settle_freq_ok 0) | 7.8 / 6.9; 8.8 us |
| step_error_pct | 4.83 | 2.53 |

At ss_hot the loop is slower (R1 28.0 k, C1 258 pF: the zero's time constant 7.2 us) and the
phase error was still falling at 15 us: 76.1 ps there, where the model built from the same
figures gives 74.2 ps. The window now starts where the model says (1.15 x its time to 50 ps,
plus 1 us: 21.2 us at ss_hot, 11.4 us at ff_cold). Rerun so at ss_hot (scratch run
scratch folder ss_hot_adapt, both runs side by side): settled at 18.3 us, 31.4 ps peak
(30.4 ps mean), 1000.00 MHz, settle_freq_ok 1; 1,259 CPU seconds (settling 967 s, 2,224
cycles). At ff_cold the transistor loop started at
the fitted vc_lock ran 1.16% fast, so the divided edge overtook the reference within the ten
cycles and vc fell: loop_transistor_sign misses there (open: the ring in the calibration deck,
preset on, and in the closed deck at the same vc differ by 0.3-1.2%).

## Recorded whole-transistor runs (make loop-full)

| run | commit | corner | settling | result |
|---|---|---|---|---|
| `make loop-full`, started 00:27 on an 8-core machine | 3088d0b (cells as then; the pump's enable still shared with the PFD's; reltol 1e-3) | tt | 9 us from a 1 ns phase error, then 100 cycles | not finished: still running after 2 h 38 min (153 CPU minutes) when this page was written, then stopped unfinished; no figure. At the step 2 cost of 10-13 s a reference cycle it needs about 2.5-3.5 hours. |

A run that ends is added here with its lock figures, pass or fail.
