# Bench costs

CPU time of each bench a corner (one ngspice thread a run), as measured by the runs named. The
machine ran other simulations beside them (load 3-8 on 8 cores), so these read high against an
idle core. The whole CI run's time is in the closing record of each landing.

| bench | CPU minutes a corner | runs a CI (corners + samples) | where measured |
|---|---|---|---|
| ring | 13.1 / 11.3 / 16.1 (tt / ss_hot / ff_cold) | 3 | ring bench, commit 7aca1ab |
| pump | 4.7 / 4.4 / 5.5; a mismatch sample about 5 | 3 + 8 samples at tt | pump bench, commit b756208 |
| mmd | about 5 | 3 | mmd bench at the four crossings (doc/crossings.md) |
| loop | 22.5 at tt (calibration 1.7, transistor runs 6.5, settling 14.3); 21 ss_hot, 23.5 ff_cold | 3 | loop bench, doc/loop-cost.md |
| model | 7.2-7.8 / 7.7-7.8 / 7.6-8.5 (tt / ss_hot / ff_cold, two runs each of one bench, the CPU time rising with the machine's load; 22.4 / 22.3 / 21.0 in the CI run of d6f1f46); at tt each temperature's tuning run 97-107 s, the four ISF runs 22-24 s each, dc and filter 30 s, noise 5 s; a further tuning run (a band or vc that the first pass lacks; none at these corners) about 66 s for six points (scratch run, ss_hot, 125 C) | 3, and 3 for fault-circuit-1 | signoff sim of the model bench at each corner (load 5-7 on 8 cores), commits daa4d43 and b84af13 |
| mash | under 1 | 1 | mash bench |
