# The transistor loop's cost, and where the lock figures come from

The specification (Check) asks for the closed loop on transistors to reach and hold lock at each
corner from preset codes and voltages with a phase error, and allows a composite where that takes
over 30 minutes a corner. This page records the measured cost and the runs.

## Cost of the whole transistor loop (measured)

Run: the loop bench's open-loop transistor deck (benches/loop.py, step 2 without the pump, every
analog block as transistors, the ratio word co-simulated in Icarus), 100 ns at tt, one thread,
trap, at most 20 ps a step, ngspice's default tolerances, on this machine with other runs going:

| quantity | value |
|---|---|
| MOS devices in the IP (cells/) | about 470, plus the kit cells of the bench |
| time points in 100 ns | 7,632 (6,184 accepted, 1,448 rejected) |
| Newton iterations | 29,053 (3.8 a time point) |
| analysis time | 67 s, of which device evaluation (load) 47 s |
| wall time per reference cycle | 6.7 s (this run); 11-17 s in the loop bench's step 2 in CI at the three corners (`tr_wall_s_per_ref_cycle`, eight benches sharing the cores) |

The edges of the divider, PFD and buffers force steps of 7 ps on average, well under the 20 ps
limit. Settling from a 1 ns phase error takes about 7.6 us in the behavioural loop (benches/
behavioural_loop.py, 300 kHz bandwidth, the filter zero's slow tail), so a settling run with its
100-cycle window is about 950 reference cycles: 1.8 to 2.6 hours a corner. That is over the
30 minutes, so the loop bench runs the specification's composite (below) and the whole
transistor run is `make loop-full`.

With the [spice] option reltol=1e-4 the same 100 ns took twice the time points (14,547); the
project uses ngspice's default (1e-3) with trap and a 20 ps step ceiling.

## The loop bench (CI): the specification's composite

1. Fit (schematic): bias, ring and three buffers open loop at vc = 0.7, 0.9, 1.1 V: f(vc) as a
   quadratic, the locked control voltage and the local Kvco.
2. Transistors alone, started in lock (schematic): the whole transistor loop, filter preset to
   the locked voltage, the reference 400 ps ahead of the divided edge at its source, ten reference cycles:
   the count of output edges in each divided cycle (must be 10), the change of vc (must be
   positive: the right sign), the output frequency, and the power.
3. Settling (composite): transistor PFD, pump, filter and bias; the ring, level shifter and
   divider as their phase (cells/behavioural/citrell_vcodiv_b.spice) with f(vc) from step 1; the
   specification's 1 ns phase error; lock_phase_ps and lock_freq_mhz over the last 100 reference
   cycles. It runs at reltol 1e-4: at the default 1e-3 the pump's charge a cycle against phase
   is a staircase that stalls the loop (doc/failures.md). About 0.76-0.84 s a reference cycle in CI (`settle_wall_s_per_ref_cycle`), 1,500 cycles a corner.

## Recorded whole-transistor runs (make loop-full)

| run | commit | corner | settling | result |
|---|---|---|---|---|
| `make loop-full`, started 00:27 on the session's machine | 3088d0b (cells as then; the pump's enable still shared with the PFD's; reltol 1e-3) | tt | 9 us from a 1 ns phase error, then 100 cycles | not finished: still running after 2 h 38 min (153 CPU minutes) when this page was written, and stopped with the session; no figure. At the step 2 cost of 10-13 s a reference cycle it needs about 2.5-3.5 hours. |

A run that ends is added here with its lock figures, pass or fail.
