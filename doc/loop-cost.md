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

Scratch runs of benches/loop.py with the corner's header and the cells of commit 1aa303e, on
this machine with 3 to 5 other simulations going (so each figure is above an idle machine's):

| run | corner | calibration (8 ring runs) | pump, filter | transistors: probe, off, on | settling | total |
|---|---|---|---|---|---|---|
| /work/runs/loop/dev/tt3 (reltol 1e-4, window at 16 us, reset at 40 ns, 22 ns ring runs) | tt | 144 | 2 | 104 + 184 + 164 (10.9 s a reference cycle) | 1,261 (1,703 cycles, 0.74 s a cycle) | 1,858 (31 min) |
| /work/runs/loop/dev/tt4 (as committed: reltol 3e-4, window at 15 us, reset at 12 ns, 16 ns ring runs) | tt | 163 | 1 | 49 + 198 + 246 (14 s a reference cycle) | 1,022 (1,603 cycles, 0.64 s a cycle) | 1,699 (28 min) |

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

## Recorded whole-transistor runs (make loop-full)

| run | commit | corner | settling | result |
|---|---|---|---|---|
| `make loop-full`, started 00:27 on the session's machine | 3088d0b (cells as then; the pump's enable still shared with the PFD's; reltol 1e-3) | tt | 9 us from a 1 ns phase error, then 100 cycles | not finished: still running after 2 h 38 min (153 CPU minutes) when this page was written, and stopped with the session; no figure. At the step 2 cost of 10-13 s a reference cycle it needs about 2.5-3.5 hours. |

A run that ends is added here with its lock figures, pass or fail.
