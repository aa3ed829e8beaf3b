# Review table

The design review of the architecture found fourteen faults in the plan (R1-R14, "Design review
of the architecture, round 1"). Each row names the test or run of this project that covers it
today, or the part not built yet that will. "Covered" means the named bench or test runs in CI
(`make test`); nothing here was judged by reading alone.

| fault | subject | covered by | state |
|---|---|---|---|
| R1 | tuning sign | ring bench fails if any band's f(1.5 V) <= f(0.3 V); the loop bench's fit fails if the ring's frequency does not rise with vc; the loop bench's transistor cycles must move vc up with ref leading (row loop_transistor_sign); logic case (negative Kvco count) not built yet | covered (schematic) |
| R2 | one-sided band search | band search logic (citrell_band) and its logic cases | not built yet (logic) |
| R3 | load temperature coefficient | ring bench prints drift_pct (band near 1 GHz, vc 0.9 V, -40 against 125 C) at every corner; the model bench's hold rows | ring bench runs it: 18.2% at tt against the 2% budget, open (doc/failures.md); model: not built yet |
| R4 | loop-gain calibration | Iref = k*VDD/Rb in citrell_bias; bandwidth and peaking rows need the model | bias: built; rows: not built yet (model) |
| R5 | extraction and the band plan | ring bench range rows with estimated wire loads; the extracted ring's k | schematic only; ring-layout not built yet |
| R6 | flicker | pairs and tails at L = 0.30 um in citrell_ring; random_jitter row with breakdown | sizes built; estimate not built yet (model) |
| R7 | transistor loop run time | loop bench prints the cost per reference cycle and presets C1, C2, C3 (n1, vcp, vc); it runs the specification's composite, the whole run is `make loop-full` (doc/loop-cost.md) | covered |
| R8 | ratio word against the divider | mmd bench (n changing every cycle over 4..15, counts checked); citrell_mash FIFO read on DIV's edge, bench over every pointer offset and DIV skew | covered (schematic, RTL) |
| R9 | loss of lock | slip detector, lock timeout, recovery in citrell_lockdet / citrell_seq | not built yet (logic) |
| R10 | profile wrap | citrell_ssc saturating down-offset | not built yet (logic) |
| R11 | spread mode changes | citrell_mash bench: n constant after spread off, no phase step at spread on | covered (RTL) |
| R12 | pump compliance | pump bench: vcp 0.3-1.5 V, worst current error and net charge a cycle, at every corner; complementary dump amplifier in citrell_cp | covered (schematic) |
| R13 | trim observable | PFD `order` output built; trim logic and its run in the pump bench | order flop: built; trim: not built yet (logic) |
| R14 | benches for hold and Kvco | model bench's vc sweep in 0.1 V steps at -40, 27, 125 C; loop bench reports the local Kvco it runs on | loop bench: Kvco printed; model: not built yet |
