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
| model | about 20 at tt (one power-up a temperature about 6.5 each, with 40 ns vc windows) | 3 | model bench at tt, this commit |
| mash | under 1 | 1 | mash bench |
