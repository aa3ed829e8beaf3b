# Bench costs

CPU time of each bench a corner (one ngspice thread a run), as measured by the runs named. The
machine ran other simulations beside them (load 3-8 on 8 cores), so these read high against an
idle core. The whole CI run's time is in the closing record of each landing.

| bench | CPU minutes a corner | runs a CI (corners + samples) | where measured |
|---|---|---|---|
| all of CI, two cores, fault at tt | 226 CPU-minutes (13463 s user, 110 s system), 122.5 minutes wall; signoff's spec check 6627 s wall, its two faults 633 s (1177 s with fault-circuit-1 at three corners) | 1 | .ci/run on a clean clone of 4d1a150, empty HOME, held to two cores with taskset while the other six cores ran the pump and loop benches (load 6-8): loop 1837 / 1853 / 1693 CPU-s, model 614 / 622 / 632 |
| pump, with the trim in lock, ripple and ring gain | 7.5 at tt (451 CPU-s: DC 111, lock 116, held 121, start 10, trim and ripple 47, ring 45; 430 before); a sample 2.1 (128 CPU-s against 85) | 3 + 8 samples at tt | pump bench, one bench at a time (load 1-4), commit 786c320 |
| all of CI, eight cores | 261 CPU-minutes (15521 s user, 134 s system), 43.5 minutes wall; signoff's spec check 1934 s, its two faults 575 s | 1 | .ci/run on a clean clone of 0518235 (the logic and its bench included), empty HOME, the 8-core machine otherwise idle |
| all of CI, two cores | 221 CPU-minutes (12950 s user, 332 s system), 117.9 minutes wall; signoff's spec check 5838 s wall, its fault reruns 1177 s | 1 | .ci/run on a clean clone of f86fe6f, empty HOME, held to two cores of the 8-core machine with taskset |
| loop, two cores | 23.6 / 25.4 / 23.6 (1438 / 1526 / 1414 CPU-s at tt / ss_hot / ff_cold); settling run 870 / 1023 / 802 | 3 | the same CI run |
| model, two cores | 9.9 / 9.7 / 9.9 (593 / 582 / 593 CPU-s); tuning 371 / 348 / 326 | 3, and 3 for fault-circuit-1 | the same CI run |
| ring, two cores | 12.4 / 10.8 / 15.5 | 3 | the same CI run |
| pump, two cores | 7.1 / 5.7 / 6.8 (wall of a one-thread run); a mismatch sample 1.2-1.4 | 3 + 8 samples at tt | the same CI run |
| mmd, two cores | 5.4 / 5.0 / 5.5 (wall of a one-thread run) | 3 | the same CI run |
| idle machine, one bench at a time | loop 21.3, model 8.0, ring 10.3, pump with its 8 samples 16.6, mmd 5.2 (tt) | | signoff sim at tt on f86fe6f's cells, the 8-core machine idle but for these runs |
| logic | 1.9 (112 CPU-s, 18 cases and the reset bench) | 1, and 1 for fault-logic | signoff sim of the logic bench on 44b471e |
| ring | 11.8 / 10.6 / 14.2 (tt / ss_hot / ff_cold); at ss_hot: band ends 255 s, the two 0.9 V sessions 53 s, the two temperature runs 149 + 144 s, saturation 15 s; 12-13.5 at each of the four crossings | 3 | signoff sim of the ring bench with citrell_ring of bd204f2 |
| ring, this round (bias of 32bef9d) | over 30 minutes wall at each corner with three rings beside six model runs (load 7-9; signoff stopped them); three rings alone (load 3): ring_ends 14 minutes wall at tt | 3 | signoff sim, scratch folders; the whole CI run gives the cost on an even load |
| pump | 3.9-4.6 at tt (236-273 CPU-s); a mismatch sample 0.75-1.0 (44-58 CPU-s: DC at three vcp and five held-vcp runs only); 4.3-4.9 at each crossing | 3 + 8 samples at tt | signoff sim of the pump bench, commits 5438d90 and 7f482a9 |
| mmd | about 5 | 3 | mmd bench at the four crossings (doc/crossings.md) |
| loop | 19.1 / 22.3 / 20.2 (tt / ss_hot / ff_cold; 17.1-18.0 on a less loaded machine); the settling run 620-870 CPU-s of it, the 65 ns ring runs 187-229 | 3 | signoff sim of the loop bench, commit d94f55f; doc/loop-cost.md |
| loop, this round (cells of f769a20) | 60.3 / 61.7 / 57.0 (3620 / 3705 / 3417 CPU-s, load 6-10); the settling run 2020 / 2457 / 1560 CPU-s (0.92 / 0.91 CPU-s a reference cycle at tt / ff_cold) | 3 | signoff sim of the loop bench on f769a20 |
| model | 7.2-7.8 / 7.7-7.8 / 7.6-8.5 (tt / ss_hot / ff_cold, two runs each of one bench, the CPU time rising with the machine's load; 22.4 / 22.3 / 21.0 in the CI run of d6f1f46); at tt each temperature's tuning run 97-107 s, the four ISF runs 22-24 s each, dc and filter 30 s, noise 5 s; a further tuning run (a band or vc that the first pass lacks; none at these corners) about 66 s for six points (scratch run, ss_hot, 125 C) | 3, and 3 for fault-circuit-1; its first tuning runs and ISF runs side by side were tried (commit f516fc3; tt: 2.97 minutes wall for 7.9 CPU-minutes, figures as in the CI run of c6efbf5), but in the whole of CI that raised every bench's CPU time by 13-18% (200 CPU-minutes against 176), so they run one after another, as in c6efbf5 | signoff sim of the model bench at each corner (load 5-7 on 8 cores), commits daa4d43 and b84af13 |
| model, this round (cells of f769a20) | 18.0 / 19.5 / 18.9 (1081 / 1169 / 1137 CPU-s at tt / ss_hot / ff_cold, load 6-10); tuning 625-678 s, ISF 235-243 s, pump near-lock runs 99-191 s; with the bias first guesses of 69eaf89 1441 s at tt under load 9-11 | 3, and 3 for fault-circuit-1 | signoff sim of the model bench on f769a20 and 69eaf89 |
| mash | under 1 | 1 | mash bench |
| all of CI, eight cores, this round (matched front, release start, trimmed code) | 362 CPU-minutes (21553 s user, 183 s system), 85.4 minutes wall; signoff's spec check 4853 s, its two faults 198 s | 1 | .ci/run on a clean clone of 47f25e6, empty HOME, the machine otherwise idle |
| loop, same run | 64.7 / 80.3 / 68.4 (3880 / 4816 / 4107 CPU-s at tt / ss_hot / ff_cold); the run started in lock 1327 / 1240 / 1377 CPU-s, the settling run 0.73 CPU-s a reference cycle at ss_hot over 39.8 us | 3 | the same CI run |
| loop, shorter small step (commit 8add668) | about 61 / 77 / 65 at the CI run's rate: the run started in lock 16% fewer Newton iterations (1,578,080 against 1,883,138 at ss_hot), its figures as before; every other part unchanged to the iteration | 3 | the CI run's decks and a whole run at ss_hot of the run started in lock; signoff sim at tt on 54b465a (3,184 CPU-s, load 3-6); "The transistor loop's cost" |
| model, same run | 9.7 / 11.6 / 11.9 (583 / 695 / 713 CPU-s), each picked pump code trimmed in lock | 3, and 1 for fault-circuit-1 | the same CI run |
| pump, same run | 14.2 / 9.6 / 10.7 (852 / 576 / 641 CPU-s; the front run at tt included); a mismatch sample 2.5-4.0 (149-238 CPU-s) | 3 + 8 samples at tt | the same CI run |
| CI run of bf141f8 (eight cores, with the crossings' ring and pump runs beside it: load 5-12) | pump 834 / 596 / 636 CPU-s, a mismatch sample 159-203 (mult as drawn); model 541 / 700 / 781; ring 8.9 / 8.2 / 11.0 CPU-minutes; logic 76 CPU-s (24 cases); the loop bench's settling run 1.02 CPU-s a reference cycle at tt; the loop bench stopped at its comparison at tt and ff_cold (a name clash, doc/failures.md), so neither its whole cost nor CI's was recorded | 1 | .ci/run on a clean clone of bf141f8, empty HOME |
