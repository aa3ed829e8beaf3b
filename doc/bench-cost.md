# Bench costs

CPU time of each bench a corner (one ngspice thread a run), as measured by the runs named. The
machine ran other simulations beside them (load 3-8 on 8 cores), so these read high against an
idle core. The whole CI run's time is in the closing record of each landing.

| bench | CPU minutes a corner | runs a CI (corners + samples) | where measured |
|---|---|---|---|
| ring | 11.8 / 10.6 / 14.2 (tt / ss_hot / ff_cold); at ss_hot: band ends 255 s, the two 0.9 V sessions 53 s, the two temperature runs 149 + 144 s, saturation 15 s; 12-13.5 at each of the four crossings | 3 | signoff sim of the ring bench with citrell_ring of bd204f2 |
| pump | 3.9-4.6 at tt (236-273 CPU-s); a mismatch sample 0.75-1.0 (44-58 CPU-s: DC at three vcp and five held-vcp runs only); 4.3-4.9 at each crossing | 3 + 8 samples at tt | signoff sim of the pump bench, commits 5438d90 and 7f482a9 |
| mmd | about 5 | 3 | mmd bench at the four crossings (doc/crossings.md) |
| loop | 19.1 / 22.3 / 20.2 (tt / ss_hot / ff_cold; 17.1-18.0 on a less loaded machine); the settling run 620-870 CPU-s of it, the 65 ns ring runs 187-229 | 3 | signoff sim of the loop bench, commit d94f55f; doc/loop-cost.md |
| model | 7.2-7.8 / 7.7-7.8 / 7.6-8.5 (tt / ss_hot / ff_cold, two runs each of one bench, the CPU time rising with the machine's load; 22.4 / 22.3 / 21.0 in the CI run of d6f1f46); at tt each temperature's tuning run 97-107 s, the four ISF runs 22-24 s each, dc and filter 30 s, noise 5 s; a further tuning run (a band or vc that the first pass lacks; none at these corners) about 66 s for six points (scratch run, ss_hot, 125 C) | 3, and 3 for fault-circuit-1; its first tuning runs and ISF runs side by side were tried (commit f516fc3; tt: 2.97 minutes wall for 7.9 CPU-minutes, figures as in the CI run of c6efbf5), but in the whole of CI that raised every bench's CPU time by 13-18% (200 CPU-minutes against 176), so they run one after another, as in c6efbf5 | signoff sim of the model bench at each corner (load 5-7 on 8 cores), commits daa4d43 and b84af13 |
| mash | under 1 | 1 | mash bench |
