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
   at n = 10), one 65 ns transient for each band that model/calibration.py's band search visits
   at the centre preset, then the low and high presets on the chosen band: the band, the Kvco
   count, the pump range code; trim 0 (the trim in lock is the logic's next step). f(vc)
   through the three presets gives vc at lock and the local Kvco. Each ring is read over
   55-65 ns, after the kick that its start gives the bias's vtune loop has died out (below);
   a run that still moves by more than 0.25% from 40-50 ns fails.
2. The pump's UP and DN currents at the code (operating points) and the filter's R1, C1, C2, R3,
   C3 fitted to its AC impedance at vc_lock.
3. Transistors alone, started in lock (schematic), spread off and spread on: ten reference
   cycles each, from the first divided edge after 55 ns (the ring's start settled); every divided cycle's count of output edges against the co-simulated word at
   the divider's pins; the change of vc (the correction's sign), the output frequency and the
   power from the spread-off run.
4. Settling (composite): transistor PFD, pump, filter and bias; the ring, level shifter and
   divider as their phase (cells/behavioural/citrell_vcodiv_b.spice) with f(vc) from step 1; the
   filter preset 1 MHz of output below vc_lock and the specification's 1 ns phase error. The
   run lasts 1.15 times the model's time to 50 ps (on the pump's DC current, since the 1 ns
   step is large-signal) plus 1 us, then the 100-cycle lock window, from which lock_phase_ps and
   lock_freq_mhz come. The length is printed with the rule that set it, and a run that would
   need more than 60 us fails. Every composite record ends 12 ns after a reference edge, so the
   last compared edge has its divided edge inside the record. The run is at reltol 3e-4: at the
   default 1e-3 the pump's charge a cycle against phase is a staircase that stalls the loop
   ("Design failures", Loop). Its largest step is 300 ps, with the phase model's step guard on
   the divided edge while the model's error is over 300 ps (below).
5. The pump's gain near lock at the calibrated code (the pump bench's near_lock_gain), then a
   composite run started at the predicted lock point, at reltol 1e-4 and chgtol 1e-16 (fourth
   review F2): 200 cycles for the static offset (the model's response to the pump's offset
   fitted to it gives static_offset_ps, where the run comes to rest), then a small step: from
   the next reference edge on, the reference leads by 30 ps more, for 300 more cycles (400
   before commit 54b465a).
6. The model (model/step.py) from steps 1, 2 and 5, with the pump's gain near lock as its Icp,
   against step 4 twice: the 1 ns step from the start to the window (step_large_error_pct) and
   the small step about a fitted static offset and tail (step_small_error_pct, with the
   multiplier on the DC current that fits it best, step_gain_fit). step_error_pct is the worse.

Step 4 runs beside step 5 and the transistor runs (one ngspice process each side). Ring,
transistor and composite runs use the KLU solver.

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
| `signoff sim ... loop --corner tt`, 20:55, commit b710925's bench without its CPU figures (65 ns ring runs read at 55-65 ns, transistor edges from 56 ns, KLU), cells of commit 052fd8c | tt | about 230 (not printed) | 2 | not printed (7.5 s a reference cycle, wall) | 709 wall (1,688 cycles, 0.42 s a cycle) | 1,304 (21.7 min; 16.3 min wall) |
| the same bench with its CPU figures (commit b710925), 21:24 | ff_cold | 189 | 2 | 39 + 116 + 125 | 537 (1,266 cycles, 0.424 s a cycle) | 1,023 (17.1 min; 12.4 min wall) |
| the same, 21:41 | ss_hot | 165 | 2 | 28 + 67 + 79 | 824 (2,213 cycles, 0.372 s a cycle) | 1,179 (19.7 min; 16.8 min wall) |
| the same with tr_words_excursion_on, 22:00 (same figures as the 20:55 run) | tt | 183 | 2 | 43 + 84 + 111 | 641 (1,688 cycles, 0.379 s a cycle) | 1,081 (18.0 min; 14.0 min wall) |
| commit d94f55f (one-threshold bridge) with the pump of commit b7d3a15, 22:30, three corners one after the other | ff_cold | 229 | 2 | 56 + 141 + 154 | 618 (1,266 cycles, 0.488 s a cycle) | 1,214 (20.2 min; 14.4 min wall) |
| the same, 22:45 | ss_hot | 219 | 2 | 35 + 78 + 114 | 866 (2,213 cycles, 0.391 s a cycle) | 1,336 (22.3 min; 18.4 min wall) |
| the same, 23:03 | tt | 187 | 2 | 39 + 89 + 108 | 702 (1,688 cycles, 0.416 s a cycle) | 1,146 (19.1 min; 15.1 min wall) |
| commit 1fe4012, the next day at 06:00, with five other benches' runs going | tt | 223 | 2 | 54 + 150 + 219 | 859 (1,688 cycles, 0.509 s a cycle) | 1,415 (23.6 min; 19.1 min wall) |
| commit c97be1c (small step, run started in lock, near-lock pump run; 300 ps ceiling), 06:39 | tt | 238 | 2 | 41 + 112 + 145 | 651 (2,090 cycles, 0.311 s a cycle) + 66 started in lock (254 cycles) | 1,312 (21.9 min; 15.1 min wall) |
| commit c3badbe (the step guard), 07:09 | tt | 198 | 2 | 37 + 111 + 155 | 758 (2,090 cycles, 0.363 s a cycle) + 67 (204 cycles) | 1,378 (23.0 min; 16.2 min wall) |
| the same, 07:27 | ss_hot | 217 | 2 | 41 + 109 + 118 | 839 (2,618 cycles, 0.321 s a cycle) + 54 (204 cycles) | 1,442 (24.0 min; 18.0 min wall) |
| the same, 07:45 | ff_cold | 267 | 2 | 57 + 115 + 124 | 556 (1,669 cycles, 0.333 s a cycle) + 59 (204 cycles) | 1,243 (20.7 min; 18.5 min wall) |
| the same, 08:08 (the command started 08:04), with two other benches' runs going | tt | 165 | 2 | 31 + 75 + 91 | 585 (2,090 cycles, 0.280 s a cycle; 1,005,936 Newton iterations) + 48 (204 cycles, 83,456) | 1,045 (17.4 min; 12.8 min wall) |

Columns of the rows from 21:24 on are the analyses' CPU seconds as ngspice's `rusage time` prints
them (ring_cpu_s, tr_probe/off/on_cpu_s, settle_cpu_s, offset_cpu_s); the total is the bench's
loop_cpu_s (every child process and the bench itself), which also holds reading each deck and
the models (about 5 s a run, 12 to 15 runs) and, from commit c97be1c, the pump's near-lock run
(about 35 s). The ring runs do the same work in every row from 21:24 on, so they show the
machine's load: against the run of 06:00 they took 11% less CPU at 07:09 and 26% less at
08:08. Wall times run from the command's start to its end, except at 08:08: from the run's
header, since signoff sim spent 5 minutes before it that time. Counted in Newton iterations, which the
load does not move, the settling run with the small step (1,005,936 at tt) does about the work
that the settling run alone did before (scratch runs of its deck: about 710 iterations a cycle
while the error is large and 560 near lock at the 100 ps ceiling, so about 1.0 million for
1,688 cycles); the run started in lock and the near-lock pump run add about 8% to the bench.

Each 16 ns ring run cost 16-24 s, of which about 6 s is reading the deck and solving the
operating point (a 1 ns run of the same deck); a 65 ns run with KLU costs 20-24 s of analysis. The settling run's 157 time points a reference cycle are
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
the three presets missed the closed loop's ring by that much (the ring read during its own
start: see "The ring's start window").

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
cycles and vc fell: loop_transistor_sign missed there. Cause and fix: next section.

### Where the CPU goes now, and what was tried

The aim is at most 15 CPU-minutes a corner; the runs above take 17.1-20.2 (ff_cold),
19.7-22.3 (ss_hot) and 18.0-21.7 (tt) minutes: the same work costs up to about 20% more when
more simulations share the machine (the ring runs of the two ff_cold runs: 189 and 229 CPU-s). The settling run is half to 70% of it: its length is the rows' need (1.15 x the
model's time to 50 ps plus the 100-cycle window: 11.6 / 15.9 / 21.1 us at ff_cold / tt /
ss_hot, where the composite settled at 8.3 / 12.5 / 18.6 us), and each reference cycle costs
0.37-0.42 CPU-s. Scratch runs of the ff_cold settling deck over its first 1.5 us (150 cycles,
two at a time): trap, reltol 3e-4, 100 ps ceiling 110 s (24,488 time points, 4.7 Newton
iterations a point); KLU 71.5 s with phase errors within 2 ps (taken); gear 118 s; trtol 20
86 s but 45 ps off; ceiling 1 ns 112 s (fewer points, more rejected); KLU with 200 / 300 ps
ceilings 81 / 89 s, 14 / 23 ps off; bypass = 1 63 s but 71 ps off; tstep 100 ps no change.
About 100 of the 165 points a cycle sit at the PFD's and pump's edges (the reference's rising
and falling edges), 65 at the 100 ps ceiling. Ending the run once the last 100 cycles are
within 50 ps would save 11-19% of it, but would put the lock window at the settling bound
(lock_phase near 50 ps), so it was not done. The 65 ns ring runs (needed for a settled
reading) cost about 110 s a corner more than the 16 ns ones; a band switch on a running ring
settles in 35-40 ns (scratch run sw, tt), so one continuous run for the band search would win
back about 50 s. Merging the spread-off and spread-on transistor runs into one would save one
start (about 40 s). Neither was built.

### The composite's step ceiling and its step guard

The small step and the run started in lock add about 600 reference cycles of the composite to a
corner, so its cost a cycle was measured first. Scratch runs of the tt settling deck started in
lock (band 6, 300 cycles, reltol 3e-4, two at a time; Newton iterations, which do not move with
the machine's load):

| run (scratch folder prof) | Newton iterations | accepted / rejected points | static offset, mean of the last 100 cycles (ps) |
|---|---|---|---|
| 100 ps ceiling (as the bench was), base | 169,024 | 43,037 / 5,054 | -9.5 |
| 300 ps, t300p | 123,210 | 26,102 / 5,178 | -10.3 |
| 500 ps, t500p | 121,936 | 24,251 / 6,909 | -9.8 |
| 1 ns, tmax1n | 127,570 | 24,062 / 8,323 | -9.5 |
| 1 ns with bypass=1, byp1n | 129,553 (load time halved) | 24,388 / 8,301 | -3.7 |
| 300 ps with itl4 = 30, or abstol 1e-10 | 123,210 / 121,721 | the same | -10.3 |

With a 100 ps ceiling about 65 of the 143 points a cycle sat at the ceiling between edges; the
rest are the reference's rising edge with the PFD's pulses and the pump (about 35 points over
the first 550 ps, at 15-25 ps), its falling edge (about 20), and the 4 pulse corners, after
each of which ngspice starts again at a tenth of the previous step. Near lock the divided edge
falls inside the reference's fine steps.

While the error is large it does not. Over the first 2 us of the tt settling deck (scratch
folder tr, the 1 ns step's worst difference from the model on the DC current lies there), the
figure read 3.75 / 4.14 / 4.58 / 5.00% at ceilings of 50 / 100 / 200 / 300 ps (Newton
iterations 183,646 / 141,871 / 131,550 / 135,161), the trajectories up to 25 ps apart: a
coarse step that lands on the divided edge moves the pump's pulse. The phase model now puts a
1 V bump on a capacitor of its own at each divided edge (1/e at 100 ps from it), whose
truncation error makes the solver step finely there: 3.73% at 300 ps with 127,444 iterations
(tr/sen300); a damped 850 MHz sine on a spare capacitor held the steps near 100 ps instead, at
4.06% and 163,705 iterations (tr/g300). Left on in lock the bump moved the static offset by
2.1 ps (prof/lsen300: -11.7 ps), so it stays on only while the model's error is over 300 ps
(4.5 us at tt) and fades over 20 ns.

The static offset itself is not converged at the bench's tolerances: the same 300 cycles give
-13.9 ps at reltol 1e-4 (206k iterations), -14.7 at 3e-4 with chgtol 1e-15 and a 300 ps
ceiling (205k), -15.4 at 3e-4 with chgtol 1e-16 (344k) and -15.6 at 1e-4 with chgtol 1e-16
(501k). lock_phase holds the same bias. The bench keeps reltol 3e-4 and the default chgtol, so
that its figures stay as they were; chgtol 1e-15 with the 300 ps ceiling would cost about
what the composite cost before the ceiling was raised.

### Figures with the small step (signoff sim of commit c3badbe: 07:27 ss_hot, 07:45 ff_cold, 08:08 tt)

Schematic; the lock, settling, offset and small-step figures from the composite; the step
figures from the composite and the model; icp_gain_ratio from the pump's near-lock run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, icp; settle_run_us; settle_guard_us | 6, 4; 15.86; 4.51 | 10, 4; 21.14; 5.99 | 2, 5; 11.65; 3.35 |
| lock_phase_ps, mean; lock_freq_mhz; settle_freq_ok | 14.50, 12.15; 1000.00; 1 | 20.92, 18.52; 1000.00; 1 | 5.01, 2.95; 1000.00; 1 |
| static_offset_ps (fit rms); mean of the last 100 cycles | -8.63 (0.72); -9.42 | -3.87 (0.48); -3.94 | -10.29 (0.54); -11.74 |
| icp_gain_ratio; model bandwidth near lock / on DC (kHz) | 1.292; 432 / 338 | 1.324; 426 / 336 | 1.336; 454 / 336 |
| step_large_error_pct; on the DC current | 22.78; 3.76 | 28.97; 3.07 | 22.20; 4.96 |
| step_small_error_pct; step_gain_fit; fit rms (ps) | 9.62; 1.236; 0.58 | 16.40; 1.130; 1.26 | 11.04; 1.251; 0.71 |
| step_error_pct (model_agreement) | 22.78 (missed) | 28.97 (missed) | 22.20 (missed) |
| transistor runs: count errors; tr_dvc_mv; power_mw | 0; +0.70; 17.32 | 0; +0.44; 18.21 | 0; +1.22; 17.32 |
| settle_cpu_s (cycles); offset_cpu_s; loop_cpu_s; wall | 585 (2,090); 48; 1,045; 12.8 min | 839 (2,618); 54; 1,442; 18.0 min | 556 (1,669); 59; 1,243; 18.5 min |

The model with the pump's gain near lock misses the 1 ns step at every corner, where the model
on the DC current meets it (3-5%): the pump's charge a cycle is not linear in phase (third
review E3), so model_agreement now shows what the 1 ns step alone could not. The small step
starts from the window's error (means of +3 to +19 ps, the settling tail on the static offset),
so it spans about 3 to 50 ps, where the pump's gain lies between its DC current and its gain within 10 ps of lock:
the run fits 1.13-1.25 times the DC current against 1.29-1.34 near lock.

### The composite in the CI run of 47f25e6: where its points sit, and the run started in lock

The CI run's records (every accepted time point is in the composite's waveform file) and scratch
runs of its decks on this machine, one thread each, two at a time (load 2-4):

| run | accepted / rejected points a reference cycle | Newton iterations | a point's steps |
|---|---|---|---|
| settling run, tt, first 2 us (step guard on) | 180-190 / about 55 | 1,840,386 in all (910 a cycle) | 10-20 ps over about 750 ps at the reference's rising edge, the PFD and the pump; about 30 at the two falling edges; 300 ps between |
| settling run, tt, last 2 us | 131 / about 55 | | the same, the divided edge inside the reference's fine steps |
| run started in lock, tt (reltol 1e-4, chgtol 1e-16) | 685 / 300 | 1,946,747 (3,240 a cycle) | median 3.2 ps: 330 points at the rising edge and the pump, 200 at the falling edges, about 30 at each edge of the busy window (2.1 ns after each reference edge) |

The settling run repeats to the iteration in a rerun (1,840,386 at tt, the run below), and its
points are the circuit's own edges: the step ceiling, the solver and the tolerances were tried
before (above) and nothing cheaper kept its figures. Its length comes from the model and is
not clipped, so it stays 1,500-2,900 CPU-s a corner and is most of the bench.

The run started in lock costs 3.6 times as much a cycle as the settling run, all of it from
chgtol 1e-16. Scratch runs of its CI deck, the whole 6.04 us:

| tolerances | corner | analysis CPU-s | Newton iterations | static_offset_ps | step_small_error_pct; step_gain_fit |
|---|---|---|---|---|---|
| reltol 1e-4, chgtol 1e-16 (the CI run, load about 8) | tt / ss_hot | 1,327 / 1,240 | 1,946,747 / 1,883,138 | 0.46 / 1.75 | 0.71; 1.047 / 0.74; 1.054 |
| reltol 3e-4, chgtol 1e-16 (folder x1) | tt | 415 for the first 2.06 us, then stopped: 2.0 CPU-s a cycle, not much below the CI run's 2.2 under a heavier load | | | |
| reltol 3e-4, default chgtol (folder x2) | tt / ss_hot | 339 / 322 | 435,285 / 397,801 | 3.79 / 7.06 | 14.8; 1.053 / 17.2; 1.093 |

At the settling run's tolerances the offset moves by 3.3-5.3 ps (the fourth review's F2 again)
and the small step's error by 14-16 points, so the small step needs the tight tolerances as much
as the offset does, and the two stay one run.

What the fits need of its length was read from the CI records cut short (a run's first k
cycles are the same whatever follows them), with the bench's own figure code:

| cycles before the step / after it | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_offset_ps, drift over the last 100 cycles: 200 (the CI run) | 0.46, +0.02 | 1.75, +0.17 | 0.25, +0.11 |
| the same over 150 | 0.40, -0.09 | 1.85, +0.44 | 0.26, +0.19 |
| the same over 120 | 0.35, -0.19 | 1.96, +0.61 | 0.28, +0.26 |
| step_small_error_pct; step_gain_fit; fit rms (ps): 400 after (the CI run) | 0.71; 1.047; 0.10 | 0.74; 1.054; 0.12 | 0.61; 1.035; 0.04 |
| the same, 300 after | 0.71; 1.041; 0.10 | 0.70; 1.048; 0.13 | 0.53; 1.031; 0.03 |
| the same, 250 after | 0.71; 1.040; 0.11 | 0.80; 1.049; 0.14 | 0.47; 1.029; 0.02 |
| the same, 200 after | 0.70; 1.055; 0.11 | 0.85; 1.074; 0.12 | 0.44; 1.028; 0.02 |

The bench now takes 300 cycles after the step, where no corner's error is worse than with 400.
A whole run of 150 cycles before the step and 300 after (ss_hot, folder n_ss_hot: 1,124 CPU-s,
1,422,388 iterations) gave step_small_error_pct 0.91 against 0.74, since the step came while
the offset was still settling, so the 200 cycles before it stay.
A whole run of 200 and 300 (ss_hot, folder m_ss_hot, the CI deck ending 1 us sooner) gave the
cut records' figures to the last digit (static_offset_ps 1.749, step_small_error_pct 0.700,
step_gain_fit 1.048) with 1,578,080 iterations against 1,883,138: 16% less, about 210 CPU-s a
corner at the CI run's rate (1,235 CPU-s here under a load of 4-6).

The loop bench at tt on commit 54b465a (150 cycles before the step, 300 after; `signoff sim`,
CITRELL_LOOP_JOBS=1, load 3-6) repeated every figure of the CI run outside the run started in
lock to the printed digit (calibration, trim, settling, lock rows, large step, transistor
runs); that run gave static_offset_ps 0.40 (0.46 in CI), trim_agreement_ps 0.42 (0.36),
step_small_error_pct 0.61 (0.71), step_gain_fit 1.043 (1.047), with 1,467,863 iterations.
CPU-s against the CI run: ring runs 264 (359), trim 40 (70), near-lock 43 (95), probe 9 (17),
settling 1,481 (1,757), transistor probe, off, on 54 + 143 + 218 (43 + 95 + 125), the run
started in lock 967 (1,327); loop_cpu_s 3,184 (3,880), 54 minutes wall. The same work costs
from 0.6 to 1.7 times as much with the machine's load, so the iteration counts are the
comparison. The bench stays about 60 / 77 / 65 CPU-minutes a corner at the CI run's rate, the
settling run most of it.

## The ring's start window (the ff_cold sign case)

The calibration read each ring over 5-16 ns of its run; the closed transistor runs compared
edges from about 40 ns to 140 ns. Three attempts (schematic, the CI decks of commit d6f1f46's
cells at ff_cold unless said; scratch runs, named by their folders):

1. (recorded before) the two decks at the same band and vc differ by 0.3-1.2%; not found why.
2. The closed deck held open (PFD never enabled) at vc_lock 1.015 V, 80 ns (expA): 1000.04 MHz
   over 5-16 ns, 1011.4 MHz after 45 ns. The same with the divider held in reset (expB):
   1011.35 MHz. Ring loads, buffers, supplies, vpreset, enables, temperature and the step
   ceiling are the same in both decks; what differs is the time of reading. vtune is at its
   operating point (0.8734 V) at t = 0, dips to 0.826 V as the ring starts, overshoots to
   0.900 V at 7-12 ns and rings back (period about 16 ns) to 0.8735 V by about 45 ns.
3. The calibration deck (band 2, centre preset) run to 70 ns (calA): 990.9 MHz over 5-16 ns
   (vtune 0.919 V), 1000.5 MHz after 45 ns (vtune 0.891 V, its operating point); started
   0.1 V apart instead of 0.6 V (calB): half the swing, the same settling time. At tt (band 6)
   the settled ring is 0.33% above its 5-16 ns reading and at ss_hot (band 9) 0.45% below
   (cal_tt, cal_ss_hot, 80 ns), as the closed decks' +0.34% and -0.39%.

So the benches differed, not the circuit: the calibration read the ring during the kick that
its own start gives the bias's vtune loop (the tuning PMOS's mean gate charge differs between a
still ring and a running one), where the product's counts last 10 us on a running ring. The
ring runs now last 65 ns and read 55-65 ns (within 0.03% of their 80 ns value at all three
corners), a run that moves more than 0.25% from 40-50 ns fails, and the closed runs compare
from the first divided edge after 55 ns. Circuit note for the bias: at ff_cold the vtune loop
rings for about 45 ns after the ring starts (+-28 mV); at ss_hot it does not overshoot but is
0.09% of ring frequency short at 50 ns. A band switch on a running ring (tt, 32 to 16 to 8,
scratch run sw) settles in about 35-40 ns.

### Figures after the fix (signoff sim runs of 22:00 at tt, 21:41 at ss_hot, 21:24 at ff_cold)

Schematic; the lock and settling figures from the composite; step_error_pct from the composite
and the model. The runs of commit d94f55f (22:30-23:03, with the pump of commit b7d3a15)
give the same figures within 0.3%, apart from the spread-on ones (the table after this one):
ff_cold sign +1.16 mV, lock_phase 13.4 ps, step_error_pct 3.54; ss_hot +0.42 mV, 32.0 ps,
1.78; tt +0.66 mV, 26.6 ps, 2.01.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, icp; path (band:count) | 6, 4; 32:1867 16:1380 8:1102 4:955 6:1029 5:991 6:1029 | 10, 4; 32:1649 16:1217 8:977 12:1099 10:1038 9:1008 10:1038 | 2, 5; 32:2190 16:1625 8:1293 4:1116 2:1024 3:1069 3:1069 |
| vc at lock (V); Kvco there (MHz/V); from the counts | 0.853; 110.5; 107.4 | 0.759; 115.6; 108.2 | 0.901; 100.0; 97.7 |
| ring drift, 40-50 ns to 55-65 ns, worst of 8 runs (%) | -0.060 | +0.149 | +0.064 |
| model bandwidth (kHz); peaking (dB) | 338; 1.12 | 338; 1.14 | 337; 1.28 |
| transistor runs: count errors; vc change, spread off (mV); output (MHz); power (mW) | 0; +0.66; 1000.38; 17.31 | 0; +0.42; 1000.31; 18.22 | 0; +1.16; 1000.03; 17.30 |
| spread on, before the one-threshold fix: vc change (mV); words' walk from 9.975 (VCO periods) | -4.12; 2.25 | -3.25; 1.23 | -18.98; 7.75 |
| settling: lock_phase (ps), mean; lock_freq (MHz); settled at (us); settle_freq_ok | 26.7, 23.0; 1000.01; 12.45; 1 | 32.0, 30.5; 1000.00; 18.57; 1 | 13.4, 10.5; 1000.01; 8.32; 1 |
| step_error_pct (at us) | 2.02 (0.71) | 1.79 (0.53) | 3.55 (1.24) |

The words' walk at ss_hot and ff_cold is computed from the printed words (those runs predate
the figure). At ff_cold the spread-on words walked 7.75 VCO periods from the modulator's ratio
in ten cycles, where a MASH 1-1-1 read in order stays under about 4, and vc fell 19 mV. A
rerun with the FIFO re-centred before spread on (scratch run on_ff) still walked 6.8. Replays
of that run's reference and divided waveforms into the same modulator build, logic alone
(scratch folder cos): with the deck's bridge (in_low 0.45 vdd, in_high 0.55 vdd) the words are
torn; with ideal edges and one threshold they are the clean sequence 9 12 8 11 10 10 9 11 10 9
11; the run's own waveforms with one threshold give the clean sequence too. Cause: between
in_low and in_high the bridge gives X, and Icarus takes 0-X and X-1 as two rising edges, so
the modulator and the FIFO stepped twice on the edges where a time point fell inside the band.
Fix: one threshold at vdd/2. Spread-on runs with it (scratch folder on2, schematic; the spread-off
runs are untouched, their words are all 10):

| corner | words (= counts) | walk (VCO periods) | vc change (mV) | analysis CPU-s |
|---|---|---|---|---|
| tt | 12 8 11 10 10 9 11 10 9 11 | 2.03 | +0.33 | 129 |
| ss_hot | 12 8 11 10 10 9 11 10 9 11 | 2.03 | +0.24 | 109 |
| ff_cold | 12 8 11 10 10 9 11 10 9 11 | 2.03 | +0.56 | 147 |

## Recorded whole-transistor runs (make loop-full)

| run | commit | corner | settling | result |
|---|---|---|---|---|
| `make loop-full`, started 00:27 on an 8-core machine | 3088d0b (cells as then; the pump's enable still shared with the PFD's; reltol 1e-3) | tt | 9 us from a 1 ns phase error, then 100 cycles | not finished: still running after 2 h 38 min (153 CPU minutes) when this page was written, then stopped unfinished; no figure. At the step 2 cost of 10-13 s a reference cycle it needs about 2.5-3.5 hours. |

A run that ends is added here with its lock figures, pass or fail.
