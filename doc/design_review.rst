Design review: findings, fixes and their tests
==============================================

One table for every finding of the design reviews: R1-R14 of "Design review of the architecture,
round 1", the ratio FIFO case of its second reading (listed as "F1, round 1"), D1-D15 of
"Design review, round 2", E1-E12 of "Design review, round 3: the re-ported ring, the model and
the plan for the logic", and F1-F9 of "Design review, round 4: the loop as the chip runs it".
Severity: **A** stops a row of the specification at some corner; **B** weakens a margin or a
check; **C** documentation or cost. "Test or run" names the bench, row or test of this project
that covers the finding, and "state" says whether that test runs in CI today (``make test``) and
what it shows; nothing here was judged by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 5 22 4 22 27 20

   * - id
     - failing case
     - sev
     - fix
     - test or run
     - state
   * - R1
     - non-inverting level shifter: Kvco < 0, no lock
     - A
     - inverting replica level shifter
     - ring bench fails if any band's f(1.5 V) <= f(0.3 V); loop row loop_transistor_sign; calibration.kvco_count cal_fail on a non-positive count (tests/test_model_calibration.py)
     - runs in CI
   * - R2
     - one-sided band search misses by up to a step
     - A
     - 6-bit bands, 1024-cycle counts, count at b+1, keep the nearer
     - model/calibration.py band_search (tests with the target across one step); logic bench case target_within_step (six places in one step, RTL against calibration.py)
     - runs in CI (logic bench: pass)
   * - R3
     - load TC mis-taken: +3% drift before the PMOS
     - A
     - drift budget 2% at a fixed band and vc; superseded by D1/D2 (one res_high_po family)
     - ring bench drift_pct, row ring_drift; hold rows
     - see D1
   * - R4
     - beta-multiplier bias: bandwidth 200-500 kHz over corners
     - A
     - Iref = k VDD/Rb, one resistor family; two presets, 4096-cycle counts, 4-bit range
     - rows bandwidth, peaking (model bench, calibration by run temperature grid)
     - see D10, D12
   * - R5
     - extracted ring at 0.45-0.8 of schematic speed misses range_high
     - A
     - design for k >= 0.75; band table from the extracted ring
     - ring bench range rows (schematic with wire loads); the drawn ring's k
     - schematic only; pending ``ring-layout``
   * - R6
     - flicker at L = 0.15 um puts the ring at 9-11.5 ps
     - A
     - pairs and tails at L = 0.30 um
     - row random_jitter with each source's share (model bench)
     - see D9
   * - R7
     - transistor loop settling: 40-90 min a corner
     - B
     - cost measured first; composite for settling, full run as a make target
     - loop bench prints its cost; ``make loop-full`` recorded in doc/loop-cost.md
     - runs in CI
   * - R8
     - ratio word against the divider's edges (+-4 ns)
     - A
     - ratio FIFO read on DIV's edge; cells read late in the cycle
     - mmd bench (row divider_count); mash bench (row ratio_fifo); loop_transistor_count spread on (D4)
     - runs in CI
   * - R9
     - loss of lock unseen; sequencer waits forever
     - A
     - slip detector, lock timeout, 3 retries, recovery
     - logic bench cases lock_timeout (three retries, then cal_fail), slip_during_spread (lost, spread off, n = 10, recalibration), temperature_ramp (-40 to 125 C, lock held)
     - runs in CI (logic bench: pass)
   * - R10
     - profile wraps: N falls to 9.000008
     - A
     - saturating down-offset; writes at D = 0
     - logic bench case spread_writes (writes of step and depth mid-triangle take effect at D = 0; out-of-range writes clamped and flagged); model/spread.py profile tests
     - runs in CI (logic bench: pass)
   * - R11
     - spread mode changes leave a spur or a phase step
     - B
     - off only at D = 0, accumulators cleared; preload on
     - mash bench (row mash_bench); logic bench case spread_on_off (n = 10 on every cycle after off)
     - runs in CI
   * - R12
     - pump compliance at ss_hot; charge sharing
     - A
     - pump specified over vcp 0.3-1.5 V at ss_hot; complementary dump amplifier
     - pump bench: current error and net charge over vcp at every corner
     - runs in CI
   * - R13
     - trim open loop counts input skew; mismatch unobservable
     - B
     - trim in lock from the PFD's order flop
     - logic bench case order_stuck (trim_flag); pump bench trim run and row ref_spur_mismatch
     - runs in CI: logic bench (24 cases, 0 failures, with order_random on the order bit's real lag); the pump bench's trim in lock on the transistor PFD and pump, 8 tt samples trimmed to -11..+8 with mult as drawn (CI run of bf141f8); the loop bench runs on that trim
   * - R14
     - hold and Kvco from chords at one temperature
     - B
     - model bench: vc in 0.1 V steps at -40, 27, 125 C; local Kvco
     - model bench (rows hold_vc_low, hold_vc_high)
     - see the model rows
   * - F1, round 1
     - two-entry ratio FIFO drops, repeats or tears words (479 of 1200 wrong at offset 0)
     - A
     - eight entries, read on every DIV edge, re-centred after lock
     - mash bench, 280 cases over 8 offsets, DIV -8..+8 ns (row ratio_fifo)
     - runs in CI: 0 failures
   * - D1
     - ring drifts 18-20% at a fixed band and vc over -40..125 C
     - A
     - compensation additive in conductance, proportional to the band
     - ring bench drift_pct (row ring_drift), drift_b0_pct, drift_b63_pct; hold rows
     - ring bench at 7aca1ab: 0.32 / 0.27 / 0.04 % at tt / ss_hot / ff_cold (band 0: 0.75 / 1.10 / 0.89 %, band 63: 3.5 / 5.6 / 0.11 %); row ring_drift in CI
   * - D2
     - res_xhigh_po's TC dropped under the sign-off models
     - A
     - loads, Rb and R1 of one res_high_po family
     - ring bench drift at every corner; cell comments state the simulated TC
     - no res_xhigh_po in ring, bias or filter (7aca1ab, c4c23d1); R1 24.0 / 28.0 / 20.6 k at tt / ss_hot / ff_cold by op
   * - D3
     - loop codes typed by corner
     - B
     - loop bench runs on the codes that calibration picks
     - loop bench prints the calibration's path and codes
     - loop bench runs calibration.py's band search, Kvco count and pump range on the transistor IP and prints path and codes (CI run of 0518235, schematic: tt band 7, icp 1); the logic bench shows the RTL equal to calibration.py cycle by cycle; the trim in lock on the transistor pump at the calibrated code (loop bench, CI run of 47f25e6: trims -3 / -3 / -2)
   * - D4
     - transistor cycles with spread off only
     - B
     - ten cycles also with spread on; count equals the co-simulated n
     - row loop_transistor_count in both modes
     - loop bench in the CI run of d6f1f46: 0 count errors spread off and on at tt, ss_hot, ff_cold
   * - D5
     - UP/DN pulses 473-612 ps in lock
     - B
     - <= 250 ps at ss_hot, gain linear through zero
     - pump bench pfd_pulse_ps, gain_linearity_pct at every corner
     - pump bench: 183-188 / 238-239 / 145-153 ps at tt / ss_hot / ff_cold; linearity 9.9 / 9.4 / 14.7 %; rows pfd_pulse, pump_linearity in CI
   * - D6
     - two review tables
     - C
     - this one table
     - this file
     - done
   * - D7
     - CI without margin on a loaded machine
     - B
     - sweeps in one session; costs recorded; no wall-clock caps below signoff's
     - bench costs in doc/bench-cost.md; CI time
     - costs recorded (doc/loop-cost.md, doc/bench-cost.md); the CI run of c6efbf5 took 176 CPU-minutes (within 200) and 31.1 minutes wall on 8 idle cores, over the 30-minute aim (pending ci-wall)
   * - D8
     - figures and comments no run shows
     - C
     - datasheet tables written by a script from signoff's values.csv of a named run
     - doc/make_tables.py
     - doc/make_tables.py writes the datasheet's rows table from the CI run's values.csv
   * - D9
     - ring RC-limited at 0.29 V: a quarter of the published q_max
     - A
     - full switching at 1 GHz (>= 0.5 V), twice the current, no MIM slowing the stage
     - ring bench swing_min_v, qmax_pc; row random_jitter
     - ring bench in the CI run of c6efbf5 (schematic): swing 0.551 / 0.566 / 0.530 V, q_max 0.60 / 0.71 / 0.51 pC, ring 13.7 / 15.0 / 12.7 mW; rows ring_swing, ring_qmax, ring_power; random_jitter 3.04 ps at tt (model bench, model)
   * - D10
     - temperature compensation that scales Kvco or ignores the band
     - A
     - additive in conductance, proportional to the band; Kvco at -40 and 125 C within +-10%
     - ring bench kvco_cold_hot_ratio; model bench bandwidth over the temperature grid
     - ring bench in the CI run of c6efbf5 (schematic): Kvco at -40 / 125 C ratio 0.912 / 1.012 / 0.840 (tt / ss_hot / ff_cold): ff_cold misses after three recorded attempts (doc/failures.md), row ring_kvco_temp pending
   * - D11
     - preset tap scales with VDD; shifter slope falls to 60% below 0.6 V
     - A
     - preset from a reference that does not scale with VDD; slope within +-20%
     - ring bench shifter_slope_dev_pct; hold rows
     - vpreset centre 0.899-0.917 V from a temperature-flat level (PNP core), not VDD; slope deviation 6.6 / 12.0 / 13.1 %, row ring_shifter_slope in CI
   * - D12
     - Kvco count on a settling preset (tau 3.2-3.8 us)
     - B
     - hold each preset >= 6 tau before a count
     - model bench bandwidth over calibration-by-run temperatures; logic bench: in every calibration each preset is held at least 6 tau of the plant's preset RC (3.5 us) before its count
     - runs in CI (logic bench: pass; the logic holds 2560 cycles)
   * - D13
     - model bench costing hours a corner
     - B
     - one power-up a temperature, kicks in one transient a group; <= 10 min a corner
     - model bench cost recorded
     - model bench: one run a temperature from its operating point (vc rising over 0.6-1.1 V, the bands near 1 GHz stepped inside it, a further run for any point a figure reads beyond), kicks in one transient a group; 7.4-7.6 CPU-minutes a corner in the CI run of c6efbf5 (doc/bench-cost.md), short enough for fault-circuit-1's rerun at every corner
   * - D14
     - untrimmed static phase offset moves with vc (10.9 to 36.6 ps)
     - A
     - pump bench prints the offset over vcp; trim in lock at the operating vc
     - pump bench spo_worst_ps, spo_at_0v9_ps; lock rows on calibrated codes with trim
     - runs in CI: untrimmed offset +27 / +8 / -0.7 ps at vcp 0.3 / 0.9 / 1.5 V at tt (pump bench, signoff sim on 786c320); the loop bench trims in lock at its calibrated code and vc_lock (trim -3 / -3 / -2) and locks 0.36 / 0.79 / 0.33 ps from that trim's lock point, lock_phase 29.0 / 29.7 / 12.6 ps at tt / ss_hot / ff_cold (loop bench, CI run of 47f25e6; pending pump-offset-vcp)
   * - D15
     - settling run stops on an overflow in res_xhigh_po's expression
     - B
     - xhigh_po out of the loop's analog path; ladders sized against runaway
     - loop bench also settles from a frequency error at its start, every corner
     - loop bench settles from a 1 MHz error and 1 ns at tt, ss_hot, ff_cold (settle_freq_ok 1; row loop_settle_freq in CI)
   * - E1
     - the jitter estimate leaves out the bias block: vtune and nbias put 38.6 ps into the ring over 1-20 MHz at tt (the PTAT mirror's flicker times the temperature term's 6.8), against the 3.04 ps printed
     - A
     - the bias block's .noise at the lock point, with the ring's sensitivity to vtune and nbias from the same bench, in the estimate at every corner; the block mended (references from a divider of one resistor family, 5 M filters with a fast start, the temperature term's mirror gate filtered, long devices where flicker enters)
     - row random_jitter (model bench rj_ps at tt, each source's share printed at every corner)
     - runs in CI: rj_ps 6.14 / 9.09 / 5.42 ps at tt / ss_hot / ff_cold, the bias block 5.38 / 8.71 / 4.15 of it (38.7 / 48.2 / 33.9 before the mend; model bench, signoff sim on f769a20); the block's 5 ps budget missed by 0.38 ps (pending bias-noise-budget)
   * - E2
     - the model bench picks the pump code from each code's measured current, where the logic holds only the cell's law; the gain target sat 13-15% high
     - A
     - the code by calibration.pump_range's law from the Kvco count, as the logic will; the gain target set on the bench's cases (3.76 uA x 100 MHz/V)
     - rows bandwidth (lowest and highest case) and peaking on the law's codes, calibration at -40 / 27 / 125 C crossed with running there, both spread ends
     - runs in CI: codes 1/1/1, 0/1/1, 2/1/2 (calibrated at -40 / 27 / 125 C); bandwidth 259.2-294.0 / 249.7-286.9 / 237.2-331.1 kHz, peaking 1.29 / 1.17 / 1.57 dB at tt / ss_hot / ff_cold, inside 231-354.5 kHz (model bench, signoff sim on f769a20)
   * - E3
     - the loop's gain near lock is 1.27-1.35x the pump's DC current (the PFD's reset comes sooner at small separations; the pump's current not settled within the pulse)
     - A
     - PFD whose two flops reset from delayed copies of their outputs and whose vcp-side windows close at one edge; pump cascode and switches at half width; the model takes the gain near lock
     - row pump_gain_ratio (0.9-1.1); the loop bench's 30 ps step with model_agreement the worse of the two steps
     - runs in CI: pump bench gain_ratio 1.078 / 1.089 / 1.069 at tt / ss_hot / ff_cold (1.29-1.34 before); model_agreement 6.82 / 9.36 / 4.95% (1 ns step 3.63 / 5.75 / 2.42%, 30 ps step 6.82 / 9.36 / 4.95%, gain that fits it 1.078 / 1.094 / 1.116; loop bench, signoff sim on f769a20; 22.8 / 29.0 / 22.2% on the first cut's pump)
   * - E4
     - the worst bandwidth picked by ratio hides a case over 390 kHz behind one under 300
     - B
     - the lowest and the highest case printed, each judged against its end of the window
     - tests/test_measure.py test_bandwidth_ends_show_both_ends_in_both_orders; row bandwidth, both ends
     - runs in CI
   * - E5
     - node capacitance read over 15 ps of a 20 ps kick: q_max and the ISF figures about 20% high
     - B
     - read over the whole kick and 5 ps either side
     - tests/test_measure.py test_node_capacitance_reads_the_whole_kick; tests/test_model_bench.py test_node_capacitance_on_the_bench_kick
     - runs in CI: C_node 847 fF against 802 at tt (model bench)
   * - E6
     - the band search's first trial (band 32 at the preset) counts 1.61-2.14 GHz, where the divider was run to 1.5 GHz only; 2190 overflows an 11-bit counter
     - A
     - mmd bench at the fastest frequency the search can visit at each corner; a 12-bit saturating counter
     - mmd bench at those frequencies; logic bench case counts_above_2047 (first trials 2370 and 4790 counts, the search still finds its band)
     - runs in CI (logic bench: pass)
   * - E7
     - the band search's miss bound, half the visited step, can never fire (a dead band bit gives band 8 at +79 counts without cal_fail)
     - B
     - a fixed bound from the band table: half the widest step plus 2 counts
     - logic bench case dead_band_bit (band 8 at +81 counts: cal_fail), RTL and model/calibration.py with the same bound of 40 counts
     - runs in CI (logic bench: pass)
   * - E8
     - a drawn ring at k = 0.75 of the schematic's speed takes 19 mW (k = 0.45: the loop 37-42.5 mW)
     - B
     - a wiring budget of about 0.1 pF on each 1.1 pF stage node (k >= 0.9); k measured before the layout key goes in
     - the extracted ring's ring bench and the loop's power
     - not built: the ring layout (pending ``ring-layout``)
   * - E9
     - CI's budget once everything is built: at least 250 CPU-minutes (125 minutes on two cores)
     - B
     - the drawn ring's configuration runs only band 63 at 1.5 V and band 0 at 0.3 V; the trim from the pump bench's held-vcp runs; faults aimed at short benches
     - CI's CPU and wall time in every landing's record; bench costs in doc/bench-cost.md
     - CI run of 78cd34f on eight cores: 230 CPU-minutes, 38.3 minutes wall; of 4d1a150 on two cores (fault-circuit-1 at tt alone): 226 CPU-minutes, 122.5 minutes wall beside other runs, over the 200 (pending ci-wall); the trim runs on the pump bench's held-vcp session; the layout and the later faults are not built
   * - E10
     - the bias cell's xcnb and xcvp hold nbias and vpreset with a drain junction (12.7 fF for 1.56 pF); the spur rows' pending reasons named the trim RTL; lock_freq cannot fail while lock_phase holds
     - C
     - xcnb and xcvp as gate capacitors; the spur's pending reasons name the pump bench's trim and ripple FFT; lock_freq kept as a row and read as a consequence of lock_phase (with the error within 50 ps at both ends of the window the frequency is within 0.1 MHz)
     - model bench (the bias's .noise with the gate capacitors); signoff/pending; rows lock_phase and lock_freq
     - runs in CI; the spur from the pump bench's trim in lock and ripple: -163.0 / -164.4 / -163.9 dBc at tt / ss_hot / ff_cold, -166.5 to -161.4 over the samples (signoff sim on 786c320)
   * - E11
     - the loop bench fails on a run that locked when its record ends before the next divided edge; the settling length clipped at 25 us without a word; the static offset hidden in the settling tail
     - B
     - every record ends 12 ns after a reference edge; a clipped length fails or is lengthened; the static offset from a 200-cycle run started in lock, printed at every corner
     - tests/test_lock.py test_a_record_ending_12_ns_after_a_reference_edge_measures_either_sign; tests/test_loop_checks.py test_a_slow_loop_is_lengthened_past_25_us_not_clipped and test_static_offset_where_the_run_comes_to_rest; loop bench static_offset_ps
     - runs in CI: static offset -15.6 / -15.8 / -12.6 ps, lock_phase 6.9 / 9.5 / 7.5 ps, settling run 16.95 / 22.79 / 12.18 us by its rule (loop bench, signoff sim on f769a20)
   * - E12
     - the ring's switch nets carry no wire and a single stripe's drain area; drift read at -40 and 125 C only; Kvco ratio read 50 ns after each vc step
     - B
     - wire loads and fingered drain areas on sp, sn and t (pairs at 320 um); drift as the largest minus the smallest over -40, 27 and 125 C; Kvco read after 150 ns
     - ring bench: rows ring_drift, ring_qmax, ring_kvco_temp
     - runs in CI: drift 0.71 / 1.09 / 0.55%, q_max 0.621 / 0.726 / 0.516 pC, Kvco ratio 0.930 / 1.011 / 0.838 (pending ring_kvco_temp at ff_cold; ring bench, signoff sim on 32bef9d)
   * - F1
     - the PFD's inputs get different edges (div from the divider's stage 66.7 ps 10-90%, the pump bench's inverters 100 ps): the zero-charge point moves 12 ps and the order arbiter 6.9, so the trimmed loop locked 17 ps off (55.8 ps lock_phase at ss_hot)
     - A
     - ref enters the IP through a copy of the divider's output stage and its load inside citrell_pfd; the pump bench's decks and the composite take ref and div from one front (benches/front.py); every offset as t_div - t_ref
     - pump bench: zero-charge and arbiter flip points with ref driven by 50, 100 and 150 ps edges (row front_match); tests/test_front.py (the front's and the PFD's stages are the divider's); loop rows trim_agreement and static_offset_trimmed
     - runs in CI: zero-charge and flip points within 0.84 ps at tt over 50-150 ps ref edges (both move 20.6 ps); on the trimmed code the static offset is +0.46 / +1.75 / +0.25 ps at the flops and 0.36 / 0.79 / 0.33 ps from the pump bench's lock point at tt / ss_hot / ff_cold (pump and loop benches, CI run of 47f25e6)
   * - F2
     - the run started in lock is biased by its tolerances (+17.15 ps at reltol 3e-4, +13.37 at reltol 1e-4 and chgtol 1e-16 on trim -4)
     - B
     - the run started in lock and the 30 ps step's settling at reltol 1e-4 and chgtol 1e-16, from the predicted lock point
     - loop bench static_offset_ps with its fit residual and its drift over the last 100 cycles; model_agreement
     - runs in CI: the 30 ps step agrees with the model within 0.71 / 0.74 / 0.61%; the large step, against an edge-by-edge model with the PFD's slips, agrees within 1.63 / 7.18% at tt / ff_cold and misses at ss_hot (1190%: the model slips once where the composite slips twice; offline on the records of the CI run of 47f25e6; pending model_agreement)
   * - F3
     - a mismatch sample draws one unit for a whole array (mult stays 1), so the pump samples' UP/DN mismatch is about ten times the arrays'
     - B
     - mult equal to m on every arrayed kit device in the cells (pump, ring, filter, bias); the extracted netlist is not built yet
     - tests/test_mismatch.py: an array of m = 100 with mult against 100 separate units, and without mult, over 24 seeds with the kit's mismatch on; a static check that every arrayed kit device in the cells carries mult equal to m; the pump samples rerun
     - sigma of the current 0.90% with mult against 0.76% over 100 units (1.19x), 8.36% without mult (11.1x); a .op of the whole core identical before and after; pump samples at tt: UP/DN mismatch at 0.9 V -3.2 to +3.4% (was -8.9 to +14.9%), trim codes -11 to +8 with none at a range end (was -16 to +5), lock points -0.5 to +5.2 ps (pump bench, signoff sim at 14712c7; pending pump-mismatch)
   * - F4
     - the lock detector's busy input has no circuit; up and dn leave the top on the pump's switch gates
     - B
     - busy sampler in citrell_pfd (minimum inverters on the window nodes into a flop clocked by a delayed copy of ref); one busy port, up and dn off the top
     - pump bench busy in lock and with div 3 ns late and early (rows busy_in_lock, busy_late, busy_early); row pump_gain_ratio with the sampler on
     - runs in CI: busy 0 in lock, 1 with div 3 ns late and early at every corner; gain ratio 1.077 / 1.088 / 1.064 with the sampler on the dump-side windows (pump bench, CI run of 47f25e6)
   * - F5
     - a lost lock powers the ring down (POWER_DOWN, then the 2000-cycle bias wait)
     - B
     - a lost lock or a lock timeout goes to the band search with the bias and ring running; pd only after a window with no DIV edge; trim and MASH cleared
     - logic bench cases slip (pd low and DIV edges throughout) and dead_ring (pd still pulses)
     - runs in CI (logic bench: 20 cases, 0 failures, signoff sim on 4a560c3)
   * - F6
     - the loop is released from the high preset, 14-25 MHz fast, with cp_en and pfd_en in one cycle: 51 slips and 71.9 us at ss_hot in the composite
     - A
     - citrell_seq re-applies the centre preset after the Kvco count and holds it 2560 cycles (CENTRE_HOLD); cp_en with preset_en's fall and pfd_en 32 cycles (320 ns) later; the composite's settling run starts as the logic releases the loop
     - logic bench: the release order and the calibration time; loop bench lock rows from the release at every corner
     - runs in CI: from the release the loop settles in 15.7 / 34.6 / 12.1 us with lock_phase 29.0 / 29.7 / 12.6 ps at tt / ss_hot / ff_cold (loop bench, CI run of 47f25e6)
   * - F7
     - the drawn ring in every bench can break CI's budget (an unmerged extraction about 9x the schematic's instances)
     - B
     - the extraction merges parallel devices, capacitance only; one extracted band-63 run's CPU time measured before the layout key goes in
     - bench costs in doc/bench-cost.md; CI within its budget
     - not built: the ring layout (pending ring-layout)
   * - F8
     - the DIV-domain logic would be timed at 10 ns while the band search runs DIV up to 214 MHz
     - A
     - the flow declares DIV at 1.05x the fastest rate the search visits (about 4.45 ns), the Gray-coded count bounded to one reference period, the ratio FIFO's memory-to-n paths false by its pointer separation
     - the flow bench's slack at that period (rows logic_setup_slack, logic_hold_slack)
     - not built: the flow (pending flow)
   * - F9
     - the bias block's noise swamps the loop in band: 198 ps rms from 10 kHz to 20 MHz at tt, the static references filtered at 16-64 kHz
     - A
     - static references filtered with corners well below 1 kHz; the level shifter's flicker cut with larger input devices; the bias block below the loop's other sources from 10 kHz to 20 MHz at tt
     - model bench rows: the jitter from 10 kHz to 20 MHz at tt (at most 25 ps) and the bias block's share; the phase-noise plot redrawn
     - runs, unmet: the model bench prints the 10 kHz-20 MHz jitter and the bias block's share (row jitter_in_band); 148.3 ps at tt on the committed cell (larger OTA3 pair and temperature-term mirror; CI run of bf141f8), 32.0 ps with the references filtered at 330-500 Hz, which was taken back because its 47 pF nodes settle in 3-7 us from zero supply while the ring bench reads the ring 300 ns after power-up (model bench, signoff sim at tt; pending jitter_in_band and bias-inband-noise)
