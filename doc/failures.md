# Design failures

Each failure met while designing, with its cause and its fix. Runs are named by the bench (or
scratch deck) and corner that showed them; every figure is from the schematic unless it says
otherwise.

## Ring, bias and buffer

- Short res_xhigh_po gave a false operating point (ring bench, ss_hot): a 0.35 x 0.66 um
  xhigh_po part let the solver land at -5.9 V with 0.94 A of supply current. Cause: the kit's
  voltage coefficient goes as 1/length and turns a short xhigh_po negative at a few volts. Fix:
  the xhigh_po part of each unit is 0.69 um wide and 1.23 um long.
- Level-shifter amplifier offset (scratch, tt): its input pair sat in triode behind a standard
  PMOS mirror and the replica node settled 40 mV off. Fix: lvt PMOS mirror load.
- vpreset 1.7% low (scratch, tt): the ladder's 1 k power-down switch was in series. Fix: switch
  widened to W = 40 um.
- range_low missed at ff_cold with the first band plan (0.74-2.07 GHz at tt: fmin 978 MHz at
  ff_cold). Fix: the always-on load cut from 30 to 24 units (0.61-1.98 GHz at tt).
- The ring bench's window missed band 0 at ss_hot (failed measure). Fix: each run's length is
  set from the band measured below it.
- .ic holding o1p/o1n apart gave false operating points at ff_cold, band 18 (+-70 V across
  xhigh_po). Fix: a 300 uA, 0.3 ns current kick from the bench, and nodesets for bias and ring.
- Scratch decks without `set ngbehavior=hsa` doubled the kit's poly parasitic capacitors and ran
  the ring 8-9% slow against signoff's runs. Fix: every deck the project runs sets hsa
  (model/ngspice.py writes it).
- Mixed oscillation mode (scratch, a ring with no buffers at -40 C): the two halves ran out of
  antiphase. Fix: the ring bench fails if the buffer's frequency differs from the ring's by more
  than 1%.
- Drift at a fixed band and vc (ring bench, tt): 18% from -40 to 125 C against the 2% budget of
  review R3 (ss_hot 20%, ff_cold 17%). Mechanism (scratch runs, tt, band 15, vc 0.9 V): the
  pairs' mobility falls with temperature and slows the ring about 10-11% by itself (a bare ring
  of the real pairs with ideal R, C and tails: -10.9%; with the pairs' mobility temperature
  terms zeroed: +3.2%); the level shifter holds the tuning PMOS's conductance flat, as review R4
  asks, so nothing offsets it; ngspice's dropping of the xhigh_po body's TC adds about 5 points
  (-18.2% as run, -13.4% with the kit's stated TC in a scratch copy of the model). Attempts:
  the composite as specified (18%); a Vt-referenced offset current in the level shifter (14.6%,
  but the ring stopped at ss_hot); equal degeneration (17.9%); an ideal current rising
  +0.15 uA/K into the replica (-2.65% tt, -4.6% ss, -1.2% ff with the kit's TC); that current
  from transistors (-12%, and the 27 C frequency fell to 926 MHz); vtune held fixed (-3.6%,
  against review R4). None is in the product. Open: a conductance rising about 20% over
  temperature at every band is needed.
- False operating point at ss_hot, -40 C (ring bench's drift step): the direct solve put stage
  3's xhigh_po middle nodes at -64 V and -124 V, where the kit's voltage-dependent body
  resistance turns negative; the ring stood still with 20.6 mA. No powered circuit reaches it.
  Fix in the bench: temperature runs start from zero supply with a ramp, and every solved
  operating point is checked against the rails (the bench fails on one outside).

## PFD and pump

- Dump amplifier too weak (scratch DC run, tt): 4-5 uA tails could not take a full pump current,
  and the dump node rose to 1.5-1.7 V for vcp above 0.85 V. Fix: 16-28 uA tails, loads four
  times wider.
- Break-before-make switching (pump bench, tt): dnb fell before dn rose, DN's cascode node lost
  about 90 mV and refilled from vcp: -0.51 fC a cycle. First fix: skewed drivers.
- Static charge of the skewed drivers (pump bench, tt): -0.385 fC a cycle (-70 ps static phase
  error; ss_hot -107 ps). Found by integrating each switch event's charge apart (UP +2.93 fC, DN
  -3.30 fC): UP's slow dump-side gate let its current ramp in late, and DN's pair crossed at
  0.65 V with both switches off. Fix: each flop's output and a delayed copy form two windows, the
  wider on the vcp-side gate, so each pair makes before it breaks at both edges, with the same
  structure for UP and DN; NAND reset. Now +0.039 fC at tt, +0.078 ss_hot, -0.016 ff_cold.
- The pump bench's DC deck did not converge from an all-zero guess: Newton's first steps
  overflowed the xhigh_po expression in the bias cell. Fix: a .nodeset on three bias nodes.

## Divider

- Plain extension gate (cycle-level model before any circuit): with the classic OR extension,
  cell 2 ran free for n = 4..7, and the first cycle after n3 rose counted wrong. Fix: cell 2 is
  held at its divided-edge state while n3 = 0.
- Bits read at staggered times (review R8): a bare chain reads p0..p2 over the last periods of a
  cycle, which at n = 4 overlaps the word change. Fix: a word register clocked by the div flop.
- Reset released 100 ps before a clk edge (mmd bench, ss_hot): that edge did not count. Fix: the
  bench releases rstb mid clk-low; the cell's header gives the 0.2 ns rule.

## Logic

- Phase step at spread on (modulator bench): preloading the first accumulator (the plan's
  wording) leaves a lasting one-VCO-period step; a cleared start gives a +-1 doublet. Fix: the
  third accumulator starts at half scale; the first words are 10 and the running phase stays
  within 0.004 periods over 16 words.
- The two-entry ratio FIFO of the plan (second review, case 1): see doc/design_review.rst.
  Fix: eight entries, re-centred after lock.

## Loop

- The first behavioural PFD had a dead zone of about +-10 ps (behavioural loop): state nodes of
  1 fF let the solver's step control ignore its fast internal edges. Fix: the output follows the
  input edge while it rises, states on 1 pF.
- wrdata wrote time to 0.1 ps and repeated times (behavioural loop, 10 us): `set numdgt=15`
  before writing.
- The co-simulated modulator gave n = 0 to the divider (loop bench, tt): the deck held the
  logic's reset low from time 0, so its asynchronous reset saw no falling edge and the outputs
  stayed unknown, which d_cosim passes on as 0; the divider divided by 4. Fix: the bench gives a
  reset pulse.
- .ic on a node of the wrong name was only a warning (loop bench): the runner now fails on
  "IC on non-existent node".
- [spice] reltol = 1e-4 doubled the loop's time points (14,547 against 7,632 in 100 ns). Fix:
  ngspice's default tolerances with trap and a 20 ps step ceiling.
- The settling run with a 20 ps step ceiling stopped with "timestep too small" at 133.9 ns
  (loop bench, step 3, tt, reltol 1e-3; trap ringing on the MOS body nodes was seen just
  before), while the 100 ps ceiling runs through; 100 ps and 50 ps ceilings give phase
  trajectories within 20 ps. The bench keeps 100 ps for the settling run (it has no 1 GHz
  node). Cause not found; open.
- Plateaus in the settling run (loop bench, step 3, tt): the phase error sat near -70 ps from 5
  to 12.6 us with vc flat, then jumped to 0; another band showed plateaus at -90 and -63 ps.
  The pump's internal nodes stayed flat through it (scratch rerun with them saved). Cause: at
  ngspice's default reltol (1e-3) the pump's charge a cycle against a slowly swept ref-to-div
  offset is a staircase, flat from -77 to -47 ps and jumping by 0.1 fC, with 0.03-0.1 fC of
  scatter a cycle; at reltol 1e-4 it is a straight line of 4.0 fC/ns (Icp = 3.67 uA) with
  0.005 fC of scatter (scratch sweeps, PFD, pump and bias with vcp held). A flat step has no
  loop gain, so the phase lingered while C1 drained through R1. Fix: the settling run and the
  pump bench's transient run at reltol 1e-4; the settling run then follows a smooth tail and is
  within 50 ps from 7.4 us (scratch rerun, tt).
- The pump takes about 1 us to start after cp_en rises (scratch run, tt): the UP servo's gate
  slews from vdd with 1.33 uA into its 0.4 pF Miller capacitor and rings, and the charge a cycle
  swings from -3 to +2.5 fC before it settles. Open: it moves the first microsecond of a lock
  from a disabled pump.

## Re-port (second review): ring and bias

- Tuning barely moved the frequency (band 5, tt: 968-995 MHz over vc 0.3-1.5 V). Cause: with the
  tail current fixed, a higher load conductance lowered the swing rather than the delay (the
  stage slews for part of each half period), and at vtune ~0.9 V the tuning PMOS ran saturated
  over the swing. Fix: the tail current follows the load (replica half stage and OTA3 hold the
  low level at vdd - V_sw), and OTA2 got a second stage so vtune reaches the gate drive that
  keeps the tuning PMOS near triode.
- vtune railed at 0.05 V. Cause: OTA2's output stage used pfet_01v8 (|Vt| ~0.97 V at L 0.5),
  which could not pull vtune up. Fix: lvt PMOS there and in OTA3's mirror.
- vtune rang (7.5 mV p-p limit cycle, bias alone, tt -40 C). Cause: the two-stage OTA2 had no
  compensation. Fix: Miller capacitor with a nulling resistor; 2 pF settled a vc step in
  ~100 ns, 0.7 pF (kept) faster with some overshoot.
- Power-up not settled at 120 ns (958 then 964 MHz, tt -40 C). Cause: the PTAT core's output
  crept for ~500 ns (pp's 0.9 pF against a 10 uA OTA). Fix: smaller cap, 20 uA tail; every bias
  node within 1 mV by 300 ns at tt -40 C, ss_hot, ff_cold; the bench waits 300 ns.
- Slope of f against vc 18-28% off its mid value at -40 C (tt, band 6). Cause: at low vc the
  tuning PMOS's gate drive was small, so over the swing it left triode. Fix: base replica
  current I_0 2.5 times larger (1.75 Iref), base load 20 -> 18 units to keep the band plan;
  slope within 4-15% at both ends and every corner after.
- Kvco readings after vc steps out of order at 125 C (0.8 V read above 0.9 V). Cause: 30 ns
  after a step of up to 0.7 V the replica loop had not settled. Fix: vc swept upwards in steps
  of at most 0.3 V, 50 ns hold.
- vpreset 6% low (0.845 V for 0.9). Cause: OTA_v's gain (~30) loaded by its feedback
  resistors; also resistors of unequal lengths changed their ratio with temperature (heads
  carry no TC). Fix: every ratio from equal units; gain set by 9:17 units with the
  amplifier's own gain counted; 0.899-0.917 V over corners.
- The bench could not import model.ngspice. Cause: a script benches/model.py beside the bench
  shadows the namespace package model/ (no __init__.py) when Python puts benches/ first on the
  path. Fix: the ring bench removes its own folder from sys.path; its test loads it by path.
- Three signoff sim runs of the ring at once: two refused ("another run is using
  build/signoff/citrell.sim.ring"). Fix: --out per corner.
- Session with 'save' of device vectors failed ('v(o1p)[0]' invalid). Cause: save listed only
  some vectors, and the operating-point check reads node voltages. Fix: 'save all' plus the
  device vectors.
- Drift after the tails were widened: 2.56 / 3.05 / 2.93 % (tt / ss_hot / ff_cold, the hot end
  faster). Cause: with the tails saturated the ring's own slowing with temperature fell, so the
  temperature term (8 I_P - 1.6 Iref) overcompensated. Fix: 6.8 I_P - 1.4 Iref: 0.32 / 0.23
  (base 18 units) / 0.04 %.
- range_low missed at ff_cold (900.37 MHz) after V_sw was raised for swing. Cause: band 0 sped
  up with the larger tail current. Fix: base load 18 -> 17 units (856.9 MHz).
- Saturation run failed at ss_hot ('meas tb rise=11 failed'). Cause: band 0 with 17 base
  units runs below the 0.67 GHz that 10 periods in 15 ns need. Fix: 24 ns runs for those bands.
- Open: Kvco at -40 against 125 C at ff_cold 100.6 / 119.4 MHz/V (ratio 0.843, row aim
  0.9-1.1); tt 0.916, ss_hot 1.008 (base 18). Cause not found; the hot end's larger tuning
  conductance (temperature term) gives the tuning PMOS more gate drive there.
- Open: the pair leaves saturation at the bottom of the swing at band 63: -22 mV (tt), -56 mV
  (ss_hot); single-ended swing there exceeds the pair's threshold. A wider pair would cost power
  at the band of 1 GHz (13.7 mW at tt against 15).

## Re-port: PFD, pump and filter

- UP/DN pulse 473 ps at tt and 612 ps at ss_hot (pump bench, first cut). Cause: a five-stage reset
  loop (two NAND2, the flop's au and bu nodes, qu with ~20 fF of fan-out), and vcp-side windows
  that added two more inverter delays to it. Fix: no common reset node; each flop's au falls
  through NMOS stacks gated by qu and qd in both orders (three-stage loop), keeper and order
  buffer moved to a light Q copy, vcp-side window nand(bu, d1u): 178 / 183 ps at tt, 230 / 231 ps
  at ss_hot (scratch PFD deck).
- Charge against phase with a slope four times the pump current near zero (pump bench, tt, first
  try of the shorter PFD). Cause: the dump-side window, Q and Q two inverters later intersected,
  was under 60 ps and its gate never crossed vdd/2: the dump switch stayed half on and the split
  depended on phase. Fix: the dump switch is off for Q's own window and the vcp switch for one
  stage more at each end.
- PFD dead at its operating point (scratch, tt): a three-PMOS precharge stack lost to the au
  keeper and au sat at 0.63 V. Fix: the qu-gated device on top at 0.84 um, the lower two 1.5 um.
- Pump start about 1 us after cp_en (first cut). Cause: en cut ibias, so the bias nodes rebuilt
  from zero (~100 ns) and the servo slewed vgp down from vdd with ~3 uA into ~3.4 pF and rang
  (its second pole below its unity-gain frequency). Fix: en cuts only the main UP drains (series
  PMOS, matched by an always-on one in the replica) and the DN output cascode; the servo's gate
  node 4x lighter (W0.5/L1 units) and a 0.8 pF Miller capacitor with a 10 k nulling resistor:
  73 ns at tt.
- A header switch on the main UP sources (scratch start deck, tt) kicked vgp by 66 mV through the
  sources' gate capacitance at start. Fix: the switch on the drain side.
- The start current crept by 1-2% for a microsecond with every node settled to 10 uV (scratch
  start deck, tt). Cause: trap integration of the current; gear agrees with the operating point.
  Fix: the start run uses gear.
- Charge of neighbouring 10 ps phase steps scattered by +-0.02 fC at reltol 1e-4 (scratch lock
  decks, tt). Cause: ngspice's chgtol default 1e-14 C, some 2000 times a picosecond of pump
  charge. Fix: chgtol 1e-16 on the switching transients (steps then agree to 0.001 fC between
  20 ps and 10 ps largest steps).
- The pump bench failed at ss_hot on ".nodeset on non-existent node xbias.sn" after the bias
  cell changed. Fix: the nodeset is written only for nodes the bias cell has.
- Untrimmed offset falls with vcp: net charge +0.41 fC a cycle at 0.3 V, -0.05 at 0.9 V, -1.33
  at 1.5 V (pump bench, tt, before the A2 change). Cause at the top, in part: the dump buffer's
  NMOS half ran its mirror output with 0.3 V and held dump 33 mV below vcp at 1.5 V, so the UP
  source node's capacitance shares charge at each switching. Mended in part: that mirror twice
  as wide (-19 mV). The slope in mid-range is not explained yet.
- A mismatch sample's lock charge and its offset at 0.9 V disagreed by up to 0.7 fC (pump bench,
  tt samples 1 and 2). Cause: each deck of the bench instantiated a different set of cells in a
  different order, so ngspice drew every device's mismatch afresh in each deck: four decks, four
  samples. Fix: the four cells under test first and in one order in every deck (a parked PFD and
  a filter on a held node where a deck does not use them); sample 1 then gives -0.001 fC in lock
  and -0.008 fC at 0.9 V with vcp held.
- The PFD stuck at ff_cold (pump bench): au reached only 0.67 V against its keeper (L = 1). Fix:
  keeper back-inverter L = 2, the qu-gated precharge device 1.5 um.
- UP current 11-28% below DN in five tt mismatch samples (pump bench, DC at 0.9 V), with the
  trim's two ends on one side of zero in two of them. Cause: the UP source units shrunk from
  W1/L2 to W0.5/L1 (a quarter of the area; each m-multiplied instance takes one mismatch draw)
  to lighten the servo's gate node. Fix: back to W1/L2; the servo is compensated instead with a
  0.8 pF Miller capacitor and a 20 k nulling resistor (start 132 ns at tt, scratch start deck).
- Found later (next section): in tt mismatch sample 8 the lock run's charge (-0.25 fC a cycle, filter at 0.9 V) and the
  held-vcp run's at 0.9 V (-0.017 fC) disagree, and the lock run's linearity is 34%; the other
  seven samples agree within ~0.06 fC (pump bench, run s5); the cause, the PFD's start state, is in
  the section on mismatch samples below.
- Open: tt mismatch sample 3 has UP 17% below DN at 0.9 V; the trim's ends give -0.43 and
  -0.075 fC a cycle: the +-16% trim does not reach zero there (pump bench, run s5).

## Model

- Test expectation for the filter's resistor noise (tests/test_model_noise.py, first run): the
  integrated R1 noise on vcp came out 7.03e-10 V^2 against kT (C1 + C2)/(C1 C2) = 7.39e-10 V^2.
  Cause: the filter has no DC path to ground, so its charge is conserved and equipartition
  gives kT (1/C2 - 1/(C1 + C2)) on vcp (kT (1/C3 - 1/(C1 + C2 + C3)) on vc with R3, C3), not
  kT/C. Fix: the test's expectation; the transfer functions were right (they give the
  constrained figure to 0.2%).
- MASH in-loop hand figure (tests/test_model_noise.py, first run): -202.75 against -202.90
  dBc/Hz at 10 kHz. Cause: |H/N| is 1.017 there (the loop's zero), not 1. Fix: the hand figure
  is taken at 1 kHz, where |H/N| is 1 within 0.01 dB.
- Sine through the loop (tests/test_model_spread.py, first run): the test's 488 kHz tone lay
  above the bandwidth (|H/N| 0.36), where the test meant the peaking region. Fix: 91.6 kHz
  (|H/N| 1.139).
- Cyclostationary flicker weighting (tests/test_model_noise.py): with K ~ ((1 + cos x)/2)^2 and
  Gamma = cos, weighting by K/K_max and by sqrt(K/K_max) both give 1/4, so a missing square
  root passed. Fix: K ~ (1 + cos x)/2, where the two give 2/(3 pi) and 1/4.

## Model bench

- Scan windows unsettled after a large band change (model bench scratch run, tt, 27 C): a jump
  of 16 band units (32 -> 16) left the ring at 1.4-1.7 GHz and then 0.9-1.25 GHz for about 5 ns,
  and one of 8 units still moved 4% after 6 ns (nbias and vtune kicked by the tail and load
  switches), so a 1.5 ns settle read band 16 as 1521 MHz. Fix: the settle grows with the jump
  of the bisection (12, 9, 5, 3.5, 2.5 ns for 16, 8, 4, 2, 1 units) and every window must be
  flat (its first and last periods within 0.3%) or the bench fails.
- A 2.6 ns sweep window held only two rising crossings at 929 MHz (failed measure, tt). Fix:
  frequency over whole periods between crossings of either direction, windows of 3 ns.
- ISF pairing check read the start-up's crossings (scratch run, tt): the period taken as the
  median of all crossings in the record came out tens of ps, from the near-zero wiggles before
  the ring started, and a 13.8 ps shift failed as "more than a quarter period". Fix: the period
  from the reference run's rising crossings after the first window starts; kicked crossings
  paired with reference crossings of the same direction.
- The kit's res_xhigh_po body is silent in .noise (scratch fixture, tt): a ring load unit gave
  1.48e-23 A^2/Hz where 4kT/R of its 940 ohm is 1.76e-23 (84%: the xhigh_po part, 16% of the
  unit, runs as an expression of its own voltage and adds no noise). Fix: the model takes each
  resistor's thermal noise as 4kT I/V from its bias point, and prints the simulated ratio.
- Flicker of nfet_01v8 is not 1/f (scratch fixture, tt, W 80 / L 0.30): the density falls about
  0.85 decade a decade from 1 kHz to 10 MHz. Fix: S_w + K/f is fitted over 0.5-40 MHz, the
  offsets that the 1-20 MHz jitter sees, and its worst misfit is printed.
- Fixed settling times failed at -40 C (model bench, tt, first-cut ring): at vc 0.3-0.7 V the
  ring still moved 0.34% across a window 7 ns after a 0.1 V step (vtune settles more slowly
  cold). Fix: each window is moved on by its own length until its first and last periods agree
  within 0.1% (at most 12 times), decided inside the run; the run prints each window's bounds.
  Measured: at -40 C the windows at vc 0.3-0.7 V needed up to 22 ns.
- A 3 ns window held only 2.4 periods of the band chosen cold, run at 125 C (about 0.8 GHz):
  the clock buffer's check failed for want of crossings. Fix: sweep windows of 3.5 ns; the
  buffer's agreement is checked over one whole period.
- ISF samples placed by the reference run alone (model bench, tt): the kicked run's phase is
  ahead of the reference by the sum of the earlier kicks' shifts (up to 0.1 rad, 0.016 of a
  period after 20 pair kicks), so the last kicks landed elsewhere in the cycle than assumed, and
  the 1x and 2x kicks of the pair differed by 22% of the peak. Fix: each kick's phase is the
  reference run's moved on by the shifts before it (then 8%).
- Kicks on a tail leg's own drain node were not linear (model bench, tt): 6 fC on that small
  node, 1x and 2x differing by 30% of the peak. Fix: the tail's kicks go from the pair's common
  source to vss (the legs' noise reaches the pair there through their switches).
- Tables at 125 C not monotonic on the re-ported ring and bias (model bench at tt and at
  ss_hot, commit dfd7f21 and later): band 5 at tt read 1073.3 MHz at 1.5 V and 1074.0 MHz at
  1.4 V, band 4 rose in alternate steps of 15 and 3 MHz. Cause, measured (scratch run at tt,
  125 C, band 5): the bias block settles slowly there. After a power-up the ring still rose
  877 -> 940 MHz from 80 to 100 ns; after vc 0.9 -> 0.3 V it dipped to 904 MHz and crept back
  to 951 MHz over about 200 ns (vtune 0.620 -> 0.583 V, nbias 0.970 -> 0.975 V, a tail of
  roughly 50 ns). A window 3.5 ns long looks flat on such a tail (0.2 MHz/ns), so the windows
  were read 5-40 MHz before the end. Not mended: the bench fails there, naming band,
  temperature and points; waiting out a 50 ns tail at each of 39 points would add about
  400 s a temperature. The slow mode is the bias block's to settle.
- The 125 C tuning table of the re-ported ring was non-monotonic (model bench, tt: band 6, 1079.10
  MHz at 1.4 V, 1076.34 MHz at 1.5 V). Cause: 7 ns windows after each 0.1 V step of vc and a
  60 ns power-up, against the re-ported bias's vc-to-vtune loop (settling within about 100 ns)
  and its 300 ns start. Fix: power-up 300 ns, 40 ns a vc step, 200 ns after the jump to the
  sweep's start; the rerun at tt met every model row, at 20.4 CPU-minutes (was about 9.6
  estimated).

## Loop bench on calibrated codes

- The transistor run's count check failed: "the output's edges do not span the divided cycles"
  (scratch run of benches/loop.py, tt, a mismatch-sample header). Cause: the closed run stopped
  1 ns after the tenth divided edge, and a ring 0.7% slower than its fit put that edge after the
  last output edge in the record. Fix: the run stops half a reference cycle after it.
- Ring frequencies differed by 1% between decks of the same ring and bias at the same vc, and the
  settling run held a 108 ps static phase error (scratch runs, tt). Cause: the scratch header was
  a mismatch sample (MC_MM_SWITCH=1, seed 1), so each deck drew other device offsets. Fix: the
  corner's own header (mismatch off); with it the calibrated band runs at 1000.28 MHz in the
  closed transistor run and the settling run locks at 21 ps.
- A failed transistor run was reported only when the settling run ended (about 20 minutes
  later): the two run side by side and the bench waits for both. Not changed: the bench still
  exits non-zero; the cost falls only on a failing run.
- The settling run cost 1,261 s at tt (0.74 s a reference cycle, reltol 1e-4, 1,703 cycles),
  over the 25 CPU-minute budget with the rest of the bench (1,858 s). Tried: step ceiling
  100 -> 400 ps (7% less: the PFD's and pump's edges set the steps, not the ceiling); reltol
  3e-4 (15% less; phase errors within 7 ps of reltol 1e-4, lock 21.65 against 20.97 ps): taken;
  reltol 1e-3 with chgtol 1e-16, abstol 1e-13 ran longer than 3e-4 and was stopped. Also taken:
  the window from 16 to 15 us after the start (tt settles at 12.6 us), the divider's reset 40 ->
  12 ns (its words read 10 from 1 ns), a shorter probe run and 16 ns ring runs.
- The Kvco count's ring run at the low preset stopped at ss_hot with "Error: -2.31962e+155, 2
  out of range for ^" (scratch run of benches/loop.py with the cells of commit 1aa303e,
  ss_hot, band 32 at psel 00), after the band search had run. Cause: the kit's res_xhigh_po body
  expression in the first cut's bias (review D15's failure, met here in the open-loop deck).
  The bench stopped with the error, as it must. Fix: in the cells, not the bench: the re-ported
  bias (commit dfd7f21) has no xhigh_po; the run is to be repeated on it.
- lock_phase missed at ss_hot on the re-ported ring: 76.9 ps peak, 70.8 ps mean over the window
  at 15-16 us, settle_freq_ok 0 (scratch run of the loop bench at ss_hot, schematic and
  composite). Cause: the loop is slower there (R1 28.0 k x C1 258 pF = 7.2 us) and the start's
  1 MHz error leaves a tail through the zero; the phase error was still falling (76.1 ps at
  15 us; the model from the same figures: 74.2 ps; a fit of the tail: 2.8 ps offset, 6.3 us).
  Fix: the window starts at 1.15 x the model's time to 50 ps plus 1 us (21.2 us at ss_hot);
  rerun: settled at 18.3 us, 31.4 ps peak, 30.4 ps mean.
- loop_transistor_sign missed at ff_cold: vc fell 0.31 mV over the ten cycles (scratch run
  of the loop bench at ff_cold, schematic). Cause: started at the vc that the calibration
  fit gives for 1.0 GHz, the closed transistor loop's ring ran at 1011.6 MHz (1.16% fast; tt
  +0.34%, ss_hot -0.39%), so the divided edge overtook the reference's 400 ps lead within the
  ten cycles and DN won. The ring in the open-loop calibration deck (preset on) and in the
  closed deck at the same vc differ; found in the next section (the ring's start window).

## PFD and pump: mismatch samples and the crossings

- In tt mismatch sample 8 the lock run's aligned charge (-0.25 fC a cycle) and the held-vcp run's
  at 0.9 V (-0.019 fC) disagreed, and the lock run's linearity read 34% (pump bench, CI run of
  d6f1f46 and scratch rerun b_s8). Cause: the bench held the PFD's en high from the operating
  point on; with ref and div low, the operating point leaves both flops' keeper loops balanced at
  mid-rail (qu, qd, bu, bd 0.84-0.91 V, in the nominal tt run too). In sample 8 it put both DN
  switches on and the UP switches off (dn 1.80 V, up 1.49 V), the dump node at 0.04 V and the
  servo's replica node at 0.05 V; the first cycle then carried about +3 fC and the charge a cycle
  rang for about 150 ns, so the lock run's aligned cycles (40-90 ns) and each held-vcp run's third
  cycle read different points of the ringing (scratch 30-cycle lock deck). Fix: the bench starts
  the PFD in reset, its en rising through a kit inverter at 1 ns, before the first ref edge; the
  measured cycles of a run must agree (5 aC + 2%) or the bench fails. Sample 8 then gives -0.069
  fC a cycle in lock and with vcp held at 0.9 V, steady from the second cycle (scratch decks
  inv8b, 12 cycles each, tt).
- Scratch decks run without the bench's .spiceinit (no ngbehavior=hsa) drew another sample 8: a
  lock deck settled to +0.013 fC where the bench's held-vcp run gave -0.069 fC (scratch inv8,
  inv8b). Fix: the bench's .spiceinit copied into every scratch folder; the same decks then agree
  with the bench.
- A mismatch sample ran the whole corner bench (about 5 CPU-minutes, 8 samples about 40 of CI's
  246 CPU-minutes) for a row whose figure it does not print yet. Fix: a sample runs only what
  mismatch bears on (three DC points, five held-vcp runs): 44-45 CPU-seconds a sample at tt.
- tt mismatch sample 3 (UP 17.1% below DN at 0.9 V): the trim's ends give -0.442 and -0.090 fC a
  cycle, so the +-16% trim misses zero by 0.090 fC (pump bench, run n_s3, pump cell before the
  mends). With both mends (the lvt devices draw another sample 3): UP 17.1% below DN, ends -0.377
  and -0.012 fC, short by 0.012 fC; sample 5 (UP 16.8% below) reached by 0.009 fC (runs a3_s*).
  Open.
- The pump's UP current ran away above vcp 1.3-1.4 V at ss, 1.71 V, -40 C and 27 C (crossings
  ss_cold and ss_rc_low, DC): 13.9 uA at 1.5 V against DN's 5.37 (ss_cold), 11.5 against 6.13
  (ss_rc_low); the held-vcp charge a cycle read +1.63 fC at 1.4 V (ss_cold). Cause: the servo
  A1's NMOS half loads its input pair with a pfet_01v8 mirror whose diode sat at 0.57 V there
  (Vsg 1.14 V cold), so above vcp ~ 0.57 V + Vt the input device went into triode and the half
  lost its gain; the PMOS half has no headroom that high. The replica node left vcp (+273 mV at
  1.4 V) and vgp fell. Fix: lvt PMOS for that mirror (xms4, xms5): the diode at 1.03 V, UP within
  0.7% of DN over 0.3-1.5 V at ss_cold (DC).
- With A1 mended, the held-vcp charge a cycle at ss, 1.71 V fell steeply at the top: -0.53 /
  -1.84 / -5.08 fC at 1.3 / 1.4 / 1.5 V at -40 C (-654 ps; crossing ss_cold), -0.44 / -0.97 /
  -3.00 fC at 27 C (-368 ps; crossing ss_rc_low); before the A1 mend, with UP running away,
  ss_cold read -0.52 / +1.63 / -0.50 fC. Cause: the dump buffer A2's NMOS half has the same
  pfet_01v8 mirror and loses its gain there too: the dump node stood up to 158 mV below vcp at
  1.5 V (DC, DN steered to dump), and each switching shares the UP drain node's charge with vcp.
  First attempt, lvt W8/L1 for A2's mirror (xma4, xma5): -0.55 / -0.85 fC at 1.4 / 1.5 V at
  ss_cold, but the charge at 0.9 V moved by +0.10 fC at tt, +0.15 at ss_hot, +0.11 at ff_cold and
  +0.33 at ff_hot_lowv, so the trim's low end no longer reached zero at crossing ff_rc_high
  (+0.029 fC, no mismatch) nor in one of 8 tt samples (scratch runs m2_*, z_*); likely A2's
  systematic offset, its mirror diode far from its output's Vsd (not measured apart). Fix: lvt
  W16/L2: -0.60 / -0.53 fC at 1.5 V at ss_cold / ss_rc_low; the charge at 0.9 V moves by +0.01 to
  +0.20 fC over the corners and crossings, and the untrimmed offset at tt is +56 / +2 / -35 ps at
  0.3 / 0.9 / 1.5 V (was +56 / -6 / -128); thinnest trim reach +0.044 fC at ff_rc_high (pump
  bench, runs a3_*, w_*).
- Open: A2 leaves the dump node 155-197 mV below vcp at 0.6-0.7 V at ss_cold while it carries a
  full pump current (DC, UP on vcp, DN on dump, A1 mended, A2 as before its mend; 46 mV at 0.3 V, 45-55 mV at
  0.8-1.3 V): neither half has headroom in mid-range at 1.71 V and -40 C (the NMOS half's tail
  drain at 0-5 mV). In lock A2 carries only Iup - Idn; the held-vcp charge shows no step there.
- Open: with cp_en low, 342 nA leaks into vcp at 0.3 V at ff, 1.71 V, 125 C (crossing
  ff_hot_lowv, DC; 37 nA at 1.5 V; 8.8 nA at ss_hot), on the UP side (its sign): likely the off
  UP drain switch xmgu, W10/L0.15 (not isolated). It matters only while the pump is disabled; no row judges it.

## Model bench: cost and accuracy

- Model bench cost 1344.6 CPU s at tt (CI run of d6f1f46) against its 10-minute aim. Cause: each
  temperature's run spent 39 windows x 43.5 ns on vc steps of 0.1 V (40 ns settling each, bands
  outer), 200 ns after the jump to a sweep's start and a 300 ns power-up, and each of the four
  ISF runs another 300 ns power-up. Fix: every run starts from its operating point (flat within
  0.05% after 30-45 ns, scratch runs at -40 and 125 C), vc outer and rising with the bands inner,
  and vc swept over 0.6-1.1 V only (the presets and the vc of 995-1000 MHz at every corner, with
  the points around them that the slope reads); a further run sweeps any point a figure reads
  beyond it. 430 / 465 / 455 CPU s at tt / ss_hot / ff_cold (doc/bench-cost.md).
- Capacitance of the kicked node read at one kick (model bench, tt): the first kick's place in
  the cycle depends on when the run starts, and the node's capacitance moves over the cycle from
  678 to 1042 fF (load run, tt), so C_node read 912 fF in the CI run and 683 fF once the run
  started from its operating point, and q_max and the three isf_rms moved with it by 25% (rj_ps
  does not depend on it). Fix: C_node is the mean over the 20 single-size kicks, each step read
  against the reference run at the kicked run's own delay (802-817 fF at tt).
- Local Kvco taken at the end of its parabola (model bench, tt): slope_at took the point below vc
  and two above, so for vc just above a point the slope came from the parabola's end, where an
  error of 5e-4 in one point moves it by 10%; the loop case calibrated at 27 C, run at 27 C,
  995 MHz read 90.4 MHz/V in one run and 102.7 in the CI run, and bw_min 256 against 293 kHz.
  Fix: the three points nearest vc (as its docstring said), vc in the middle interval.
- Steps of both signs in one table (model bench, tt, first reordering): points after a down-step
  and after an up-step carry settling errors of opposite sign (0.03-0.09% at 40 ns), so band 6's
  table at 27 C zigzagged (steps of 9.8, 11.9, 10.2, 12.2, 10.7 MHz a 0.1 V). Fix: vc rising in
  0.1 V steps, bands in one order at every vc, so a band's points share one error that its slope
  does not see.
- Band changes leave a tail (model bench, tt): band 6, read 6 ns after the change from band 7, sat
  0.10% high at 27 C and 0.065% low at -40 C against long runs from the operating point (hold
  max 9 mV low). Cause: the band bits switch tuning PMOS segments on vtune, whose bias loop
  settles over about 20 ns more. Fix: the band whose table the figures read is read 25 ns after
  its band change, last at each vc; its neighbours, read 6 ns after theirs, feed plots only.
- First sweep window after the scan read 5.9e-4 high (model bench, tt, -40 C): it waited 6 ns
  after the scan's last band change while the scan's large changes still rang. Fix: the first
  sweep point follows a vc jump with its own settling (80 ns for 0.3 V).
- Scan readings about a count apart (model bench, ff_cold and tt): read 2.5-12 ns after large band
  changes, band 2 at ff_cold, -40 C counted under the 1024 threshold in its trial window and over
  it (1002.04 MHz) when read again as band + 1's neighbour; Python's band search, on the last
  reading, then asked for band 1, which only the old neighbour table held, and the bench failed.
  At tt, 27 C band 6 read 1003.75 and 1004.94 MHz in one run. Fix: Python takes each band's first
  count, as the run's bisection does; the run picks the band nearest 1.0 GHz by counts, a tie to
  the lower, as calibration.band_search (at ss_hot, 125 C it had picked band 9 by frequency where
  the counts pick 10, and a further run was needed); a scan band within 3% of 1.0 GHz is read
  again 25 ns on.
- KLU tried on the tuning runs (scratch, tt, 27 C): 84.6 against 87 CPU s, frequencies within
  0.005%: not taken (the ring fixture is too small for it to pay).

## Ring: saturation at band 63, Kvco over temperature, the crossings

- The pair left saturation at band 63 (ring bench, tt -22 mV, ss_hot -56 mV; crossings
  ff_hot_lowv -48, ff_rc_high -35 mV). Cause: the node capacitance is mostly the fixed pair, so
  at band 63 the stage nears the replica's DC swing (0.87 V at ss_hot) and the on device's
  drain falls below its gate by more than its V_th (0.70 V with body effect) minus V_DSsat.
  A wider pair did not help (-57 mV: the swing there stays), a shorter pair at equal area
  (0.20 um) cost the band of 1 GHz's swing (0.593 -> 0.530 V at ss_hot). Fix: segments 4 and 5's
  tail legs at 5/6 of a unit: +59 / +15 / +107 mV (tt / ss_hot / ff_cold), every crossing
  positive, bands below 16 unchanged (bd204f2).
- Segment 5's tail leg alone at 3/4 made band 32 slower than band 31 (ring bench, ff_cold,
  step_min -3.19 MHz). Cause: the leg's missing current cost more frequency than its one added
  load unit gave. Fix: the deficit split over segments 4 and 5 (5/6 each): steps 12.9-20.0 MHz.
- Kvco at -40 C short of Kvco at 125 C (ring bench, ff_cold 0.843, tt 0.916). Cause, measured
  (ff_cold, band 2, forced vtune and nbias in turn): cold the tuning PMOS (V_SG 0.98 V) nears
  saturation at the bottom of the 0.535 V swing and the ring's frequency follows the tail
  current more; the conductance path gives 58 MHz/V cold against 98 hot. Tried: longer tuning
  PMOS (worse, 0.52), the replica's V_x raised 1.4-1.5x with its currents (ratio 0.94-0.96 at
  ff_cold, but drift 2.3-3.2% until the temperature term is retuned, and then q_max at ff_cold
  0.498 pC against 0.5 and a vtune loop that rang until its nulling resistor was made 4x).
  Not mended (pending ring_kvco_temp).
- The ring bench's temperature run stopped with 'Timestep too small' (trial bias, ss_hot,
  -40 C, at the end of the 1 ns vc edge 0.9 -> 0.3 V). Cause: where the PWL edges fall; the
  committed cells stop at the same instant with the same edge times, and a 0.3 ps shift of
  that one point runs through. Fix not made (proposed: edges off the step grid or one logged
  rerun with the edges shifted); the committed state's own edge times pass at every corner
  and crossing run here.
- ss_rc_low (crossing): vtune reaches 0 V at 125 C above vc ~1.2 V (0.095 V at 0.9 V; DC, bias
  alone), shifter slope 67.5%, Kvco ratio 1.18. Cause: low sheet resistance asks the tuning
  PMOS for more conductance than slow PMOS at 125 C and 1.71 V gives. Not mended.

## Loop bench: the ring's start window, the bridge, the cost

- loop_transistor_sign missed at ff_cold (vc -0.32 mV; the closed transistor ring 1.16% fast
  against the calibration's fit). Attempt 2 (scratch runs h3/expA, h3/expB of the CI decks,
  ff_cold, schematic): the closed deck held open (PFD never enabled) at vc_lock 1.015 V reads
  1000.04 MHz over 5-16 ns and 1011.4 MHz after 45 ns; with the divider held in reset the same
  (1011.35 MHz): neither the loop nor the divider makes the difference, time does. vtune sits
  at its operating point (0.8734 V) at t = 0, dips to 0.826 V in the first ns as the ring
  starts, overshoots to 0.900 V at 7-12 ns and rings back (period about 16 ns) to 0.8735 V by
  about 45 ns. Attempt 3 (scratch runs h3/calA, calB, cal_tt, cal_ss_hot: the calibration deck
  run to 70-80 ns): band 2 at the centre preset reads 990.9 MHz over 5-16 ns (vtune 0.919 V)
  and 1000.5 MHz after 45 ns (vtune 0.891 V = its operating point); at tt band 6 reads +0.33%
  settled against its 5-16 ns window and at ss_hot band 9 -0.45% (the closed decks' offsets
  were +0.34% and -0.39%). A gentler start (.ic 0.1 V apart, calB) halves the swing but not the
  time. Cause: a difference of the benches, not of the circuit: the calibration read the ring
  during the kick that its own start gives the bias's vtune loop (the average gate charge of
  the tuning PMOS differs between a still and a running ring), while the closed runs compared
  edges later. Fix: every ring run reads 55-65 ns and fails if it moved more than 0.25% from
  40-50 ns; the closed runs compare from the first divided edge after 55 ns. Rerun at tt
  (signoff sim): the closed ring at the fitted vc_lock runs 1000.38 MHz (was 1003.25).
  Circuit note: the vtune loop is underdamped at ff_cold (-40 C): the ring's start rings it
  +-28 mV for about 45 ns; at ss_hot it settles without overshoot but slowly (0.09% of ring
  frequency still to go at 50 ns).
- Settling-run cost (scratch runs h3/prof/s0-s8, the ff_cold CI settling deck cut to 1.5 us,
  two at a time): trap, reltol 3e-4, 100 ps ceiling: 110 s (24,488 points, 4.7 Newton
  iterations a point). gear 118 s; trtol 20: 86 s but phase errors 45 ps off; ceiling 1 ns:
  112 s (fewer points, more rejected); bypass=1: 63 s but 71 ps off; KLU: 71.5 s, within 2 ps:
  taken; KLU with 200 / 300 ps ceilings: 81 / 89 s, 14 / 23 ps off; tstep 100 ps: no change.
  About 100 of the 165 points a reference cycle sit at the PFD's and pump's edges (rising and
  falling reference edges), 65 at the 100 ps ceiling.
- The spread-on transistor run's words walked at ff_cold: 9 8 10 9 10 8 10 9 10 9 against the
  modulator's 9.975, a running sum 7.75 VCO periods off (tt 2.3, ss_hot 1.2; a MASH 1-1-1 read
  in order stays under about 4), and vc fell 19 mV over the ten cycles (signoff sim, ff_cold,
  schematic). Tried: the ratio FIFO re-centred before spread on (scratch run on_ff, 167 CPU-s):
  still 6.8. Replays into the modulator alone (scratch folder cos): ideal edges at the run's
  edge times and one threshold give the clean 9 12 8 11 10 10 9 11 ...; the run's own ref and
  DIV waveforms through the deck's bridge (in_low 0.45 vdd, in_high 0.55 vdd) give torn words,
  and with one threshold the clean ones. Cause: between in_low and in_high the bridge gives X,
  and Icarus takes 0-X and X-1 as two rising edges, so the modulator and the FIFO stepped twice
  wherever a time point fell inside the band (more often at the fast corner). Fix: one
  threshold at vdd/2 (commit d94f55f); spread-on reruns (scratch folder on2, schematic): words
  12 8 11 10 10 9 11 10 9 11 at all three corners, walk 2.03, vc +0.33 / +0.24 / +0.56 mV at
  tt / ss_hot / ff_cold. The count row was not touched (each count equals the word at the pins).
- Cost: the loop bench at 17.1-20.2 / 19.7-22.3 / 18.0-21.7 CPU-min (ff_cold / ss_hot / tt, by machine load) against the aim
  of 15: the settling run's length is what the rows need and costs 0.37-0.42 CPU-s a reference
  cycle after KLU; the honest 65 ns ring runs added about 110 s a corner. Open.

## CI: wall time against CPU time

- The whole of CI took 31.1 minutes wall against the 30-minute aim (clean clone of c6efbf5, 176
  CPU-minutes); fault-circuit-1's three model-bench reruns took 8.0 of them after the spec check.
  Tried: the model bench's three first tuning runs and four ISF runs side by side (commit f516fc3;
  signoff sim at tt 2.97 minutes wall, figures identical). The whole of CI then took 29.1 minutes
  but 200 CPU-minutes: every bench's CPU time rose 13-18%, the unchanged ring bench's too, with
  more ngspice processes than cores. Cause: oversubscribed cores cost CPU time, which is CI's
  budget. Fix: none yet; the bench is back to one run after another (pending ci-wall).

## Third review: the bias block's noise, the pump's gain near lock, the gain target

- The random jitter left out the bias block (third review E1): with the block's .noise at the lock
  point and the ring's measured sensitivity to vtune and nbias in the model bench, rj_ps read
  38.7 / 48.2 / 33.9 ps at tt / ss_hot / ff_cold against the row's 12 (80% of it at tt the PTAT
  section: the temperature term I_T = 6.8 I_P - 1.4 Iref carries the PTAT mirror's flicker times
  6.8). Cause: mirrored currents into resistors set the replica's references, and every static
  gate line carried its mirror's noise unfiltered. Fix (32bef9d): the replica's references from a
  divider of one resistor family off vdd; r, the OTA3 tail's gate and the temperature term's
  mirror gate behind 5 M of res_high_po and gate capacitance, shorted by a fast-start latch; the
  tail replica as four long-gate devices in series; OTA2's pair 16/1; the base conductance a
  resistor. rj_ps 6.14 / 9.09 / 5.42 ps (signoff sim, gain target 380), the bias block 5.38 /
  8.71 / 4.15 of it. Tried in the block's own runs: L 20 on the latch's charging PMOS fails the
  ss models' parameter checks (two L 8 in series taken); L 8 on the temperature mirror slowed y
  at power-up (L 4 taken); a 48/2 OTA2 pair at twice the current cut the level shifter's noise
  further but slowed the vc steps of the ring bench's sweep. The block's 5 ps budget at tt is
  missed by 0.38 ps (pending bias-noise-budget).
- The ring bench timed out on the mended bias (signoff sim, all three corners at once beside six
  model runs, 30 minutes). Two causes: the bench's first guesses for the bias's replica nodes
  (sw, r) were the first cut's, and the fast-start latch had none, so each operating point took
  about 2,600 iterations of gmin stepping (44 with new guesses at tt, about 1,100 at ff_cold, where
  dynamic gmin stepping still runs; ring_ends deck, scratch);
  and the machine was loaded past its cores (a power-up run of the same deck takes 121 s on the
  new bias and 124 s on the old one when two run alone, scratch). Fix: the guesses follow the
  new nodes; the benches were rerun three at a time.
- The loop's gain near lock was 1.29-1.34x the pump's DC current (third review E3; pump bench
  near_lock_gain at code 0101). Fix (6e7b984): both flops reset from delayed copies of their
  outputs, every vcp-side window closes at one edge from au, the pump's cascode and switches at
  half width: gain_ratio 1.078 / 1.089 / 1.069 at tt / ss_hot / ff_cold, pfd_pulse 181.6 /
  246.6 / 141.1 ps (signoff sim). The untrimmed charge over the 8 tt mismatch samples now spreads
  -0.170 to +0.330 fC (was -0.188 to +0.163): two samples lie outside the +-16% trim (pending
  pump-mismatch).
- A lock deck of the pump bench started with vcp at 0 V and its .ic ignored: after gmin and
  source stepping failed, ngspice took the end of a transient ramp as the operating point and
  went on without an error (scratch runs on a trial PFD). Fix: the pump bench fails a run whose
  log says source stepping failed.
- The gain target was set for the first cut's gain near lock (297, code 0 everywhere): on the
  new pump the bandwidth spanned 216-275 kHz, below the 231 kHz of the row's window with 10%
  margin at ff_cold (model bench, signoff sim). At 380 ff_cold calibrated at 125 C takes code 3
  and reaches 358 kHz. Fix: 376, inside the 372.7-379.4 over which every corner's codes are the
  same.
- The loop bench's cost rose: loop_cpu_s 3620 / 3705 / 3417 at tt / ss_hot / ff_cold (signoff sim
  on f769a20, the three beside the model bench and the CI run, load 6-10 on 8 cores) against
  1045-1442 before; the settling run 0.92 / 0.91 CPU-s a reference cycle at tt / ff_cold against
  0.37-0.42. A 0.6 us piece of the tt settling deck (scratch, three runs at once): 76.9 s on this
  round's cells, 69.4 s with the first bias, 66.1 s with the first PFD and pump: the cells account
  for about 1.2x of it, the machine's load for the rest. Open: the settling run's cost against
  CI's budget.

## Calibration logic

- After a lost lock the divider restarted on stale ratio words: the logic bench's slip case read
  n = 11 about 2000 cycles after lost, where the logic must give 10. Cause: the sequencer turns
  spread off and holds the divider in reset at once, so the ratio FIFO still held spread words
  and, with no DIV edges, nothing read them out before the band search restarted the divider.
  Fix (44b471e): the divider's reset also resets citrell_mash, whose DIV side then gives 10 until
  DIV edges return. The slip case passes (logic bench, 18 of 18 cases, CI run of 0518235).
- The n_int register cannot move n: citrell_mash holds n = 10 with spread off and clamps N_int to
  7..11 with spread on. Fix (576d11b): n_int, clamped to 9..11, is taken when a calibration
  starts; spread off n = n_int, spread on from n_int with no step (logic bench ratio_9, ratio_11).

## CI on two cores

- .ci/run held to two cores took 221 CPU-minutes and 117.9 minutes wall (clean clone of f86fe6f),
  over the 200 CPU-minutes of CI's budget and near its 120 minutes. The bench costs on an idle
  machine (loop 21.3, model 8.0, ring 10.3 CPU-minutes at tt) rise 12-23% beside a second run.
  Tried: KLU in the ring, model, pump and divider decks (no gain on a loaded machine); in the
  loop's settling run a 600 ps step ceiling (2% fewer CPU-s) and trtol 14 (25% fewer, but 13.5 ps
  off the 30 ps step's trajectory); none taken. Open (pending ci-wall).

## Trim in lock and the reference spur

- The PFD's order flop read "div first" only once div led ref by its setup time: 72 ps at tt
  (pump bench, trim search in lock). Cause: the first cut sampled the DN flop's output with a
  flop clocked by UP's, so the SAR would have left the setup time as the static offset, seven
  times the architecture's 10 ps. Copies of the two flops' outputs into an arbiter still carried
  their mismatch (12 ps in tt sample 2). Fix (1f14670): an arbiter on copies of ref and div (4 / 2 um
  inverters), its decision held in a latch gated while both copies are high. An arbiter on ref and
  div themselves took the pump's gain near lock from 1.08 to 0.995 of the DC current (kickback). Its threshold spreads
  0.65-0.8 ps rms over twelve mismatch draws of the section (scratch); with 1 um arbiter devices
  it spread 1.5 ps. The input copies' delay varied 1.76 ps rms over twenty draws at 1 / 0.5 um
  and then 2 / 1 um inverters (the 1 / 0.5 um copies left a 5 ps threshold in tt sample 2), and
  0.36 ps at 4 / 2 um, the sizes kept. After the trim in lock the lock point was +0.8 / +3.1 /
  +1.7 ps (t_div - t_refi) at tt / ss_hot / ff_cold (pump bench on that cut).
- The +-16% trim did not reach zero charge in tt mismatch samples 2 and 4 (0.122 and 0.030 fC
  short). Fix (f2c408b): -32..+30% in 2% steps, 68 fixed units and legs of 32, 16, 8, 4 and 2,
  trim 0 still 100 units, so every bench at trim 0 is unchanged.
- The lock rows on the trimmed code (second review D14) failed: with the loop bench trimming in
  lock at its calibrated code, vcp held at vc_lock in the pump bench's session (trim -4 at tt,
  ss_hot and ff_cold), the composite settled to a static offset of +19.2 / +30.3 / +15.0 ps and
  lock_phase read 40.6 / 55.8 / 32.2 ps, over the 50 ps row at ss_hot; settle_freq_ok 0 there
  (loop bench, signoff sim on the merge 5aecd03). That entry first gave the session's lock
  point as -1.9 / -4.2 / -1.6 ps: the pump bench printed ref's lag behind div and the loop bench
  div's lag behind ref, so the two had opposite signs; as t_div - t_ref the session's lock
  point was +1.9 / +4.2 / +1.6 ps. Cause (Design review, round 4, F1 and F2): the two PFD
  inputs had different edges. The session drove ref and div through two kit inverters each
  (100 ps 10-90%), the composite's div came from the phase model's stage (70.5 ps; the
  divider's own output stage gives 66.7 ps), and at tt the charge a cycle crosses zero 12 ps
  later with div's faster edge while the order arbiter moves only 6.9 ps. So the trim found on
  equal edges left the loop about 17 ps off, and a trim made on the chip's edges would still
  leave +10 ps. The composite run started in lock added 3.8 ps from its tolerances (reltol
  3e-4, default chgtol). On trim 0 the pump's own -12.5 ps and the edge's +12.1 ps happened to
  cancel. Fix: ref enters the PFD through a copy of the divider's output stage and its load;
  every bench that drives the PFD takes ref and div from one front; offsets are printed as
  t_div - t_ref; the run started in lock at reltol 1e-4 and chgtol 1e-16 (the entry on the
  matched front below gives the runs).
- The arbiter's input copies moved the loop's lock: on trim 0, lock_phase read 24.9 / 33.6 /
  22.3 ps at tt / ss_hot / ff_cold against 6.9 / 9.5 / 7.5 on the first order flop, the static
  offset +3.6 / +7.8 / +3.8 ps against -15.6 at tt, and model_agreement 8.0 / 16.2 / 4.1% against
  6.8 / 9.4 / 4.9 (loop bench, CI run of 78cd34f). The rows are met; the margin at ss_hot shrank.
  Not yet looked into.

## The matched front, busy and the release (fourth review)

The ref input stage works as intended. With ref driven by 50, 100 and 150 ps edges at the
source, the zero-charge point and the order arbiter's flip point both move by 20.6 ps and
stay within 0.84 ps of each other at tt (pump bench, signoff sim of 0da428e's cells). Against
the stage's output (refi) the zero-charge point sits at +0.70 to +0.80 ps and the flip point
at -0.14 to -0.04 ps. What went wrong on the way:

- busy's inverters on the vcp-side windows (wou, wod) raised the pump's gain near lock to
  1.110 of its DC current at ss_hot, over the 1.1 row (1.097 at tt, 1.088 at ff_cold; pump
  bench, signoff sim on 3e7ab98's cells). The bench's short near-lock run read 1.098 at ss_hot
  with the inverters and 1.086 with their gates grounded, so the load on wou and wod was the
  cause (scratch).
  Upsizing the two NOR gates 1.25x brought the ratio back to 1.088, but the larger gates slowed
  the reset edge: the pulse in lock grew to 253.5 ps at ss_hot (row 250) and the front's match
  to 2.16 ps at tt (row 2). Fix (0da428e): busy's NAND reads the dump-side windows (wiu, wid)
  directly, with no inverters. Gain ratio 1.077 / 1.088 / 1.064, pulse 182 / 247 / 141 ps at
  tt / ss_hot / ff_cold, front match 0.84 ps at tt.
- The trim in lock stalled at ss_hot on the final code: the charge a cycle scatters by about
  0.001 fC at the session's 100 ps step, which is 0.2 ps of phase, and the 0.1 ps tolerance
  was scaled by the last secant, which a noisy pair of cycles had halved. Fix (0da428e): the
  tolerance is scaled by the bench's measured slope, and the final lock point is found to
  0.25 ps.
- The pump's start run drove ref and div through the parked PFD for 600 ns and took 177 CPU-s
  at ff_cold against 11 with the inputs grounded. The PFD's outputs do not reach the pump in
  that deck. Fix (0da428e): inputs grounded again.
- Once ref's stage sat inside the IP, the loop bench still read its phase errors at the pins.
  Every error then held the stage's delay: static offset +184.6 ps, lock_phase 210.5 ps and no
  settling at tt, and 238.1 / 218.2 ps at ss_hot (loop bench, signoff sim on 9d481b9). The pump
  bench's lock point at the same code, taken at the pins too, agreed within 0.37 / 0.70 ps, so
  the trim itself was right. Fix (a6e009d): the loop bench reads ref after the IP's stage
  (xpfd.refi), where the flops compare it with div. At ff_cold the composite then settled in
  12.1 us to a static offset of +1.01 ps, 0.20 ps from the pump bench's lock point, with
  lock_phase 13.7 ps and the model within 7.3% on the large step (loop bench, signoff sim on
  a6e009d).
- On the committed bench every lock row holds on the trimmed code from the logic's release:
  lock_phase 29.0 / 29.7 / 12.6 ps, static offset +0.46 / +1.75 / +0.25 ps, trim agreement
  0.36 / 0.79 / 0.33 ps at tt / ss_hot / ff_cold (loop bench, CI run of 47f25e6). The model
  no longer follows the large step at ss_hot: 1116% against 11.0 / 7.2 at tt / ff_cold. There
  the release leaves the ring 7.79 MHz fast at the centre preset, the reference is placed 1 ns
  off on the side the miss pushes, and the composite's divided clock gains two cycles in its
  first 4 us, so it slips twice while the linear model does not. Not mended: the model has no
  PFD range (pending model_agreement).
- The loop bench's cost rose to 65 / 81 / 68 CPU-minutes at tt / ss_hot / ff_cold from 24-25
  (same CI run): the run started in lock at the tight tolerances takes 1240-1377 CPU-s, and the
  settling run 0.73-0.85 CPU-s a reference cycle against about 0.4 before the front and the ref
  stage, 38.5 us long at ss_hot from the release. CI took 362 CPU-minutes (pending ci-wall).

## Mismatch as drawn (fourth review F3)

- The kit scales each device's mismatch by 1/sqrt(w l mult) and mult stayed 1, so a mismatch
  sample drew one unit's mismatch for a whole array. Over 24 seeds with the kit's mismatch on,
  a pfet_01v8 W1/L2 array of m = 100 spreads 8.36% rms in current without mult, 0.90% with mult
  = 100, and 100 separate units 0.76% (tests/test_mismatch.py). Fix (14712c7): mult equal to m
  on every arrayed kit device in the cells; a .op of the whole core at tt with mismatch off is
  identical before and after, and so are the pump bench's 54 nominal figures at tt (against the
  CI run of 47f25e6).
- The pump's tt samples then give UP/DN mismatch at 0.9 V of -3.2 to +3.4% (was -8.9 to +14.9%,
  CI run of 47f25e6), but the trim in lock still ends at codes -11 to +8 (was -16 to +5) with
  lock points -0.5 to +5.2 ps at the PFD's flops (pump bench, signoff sim at 14712c7). The code
  follows the untrimmed charge a cycle at 0.9 V (-0.19 to +0.23 fC) rather than the DC mismatch;
  the switches, cascodes and the PFD are single devices, which mult does not change (pending
  pump-mismatch).

## The large step against a model with the PFD's range

The linear model cannot follow a loop that slips, so the loop bench now compares the large step
with a model that runs the loop edge by edge: the tri-state PFD's two flops, which lose an edge
that meets their flop set, the pump's DC currents up and down with its gain near lock over the
first 10 ps of a window, the fitted filter solved exactly between edges, and the ring on the
fitted f(vc) from the centre preset. The comparison now reads the composite's phase error made
continuous across reference periods; the linear model's figure on the same trajectory is
2275% at ss_hot (1116% against the wrapped error before). Every figure below comes from the
settling records of the CI run of 47f25e6, read offline; the model takes about 1 CPU-s a corner.

- With an ideal PFD the model did not slip at all at ss_hot: 2268%.
- The composite's pump charge a cycle, rebuilt from its vc record through the fitted filter,
  matches the ideal windows up to a divided edge 4.4 ns early, then stays at 4.40 ns of DN
  current however early the edge comes. DN's window closes on the reference flop's precharge,
  which waits for the reference to fall (5.02 ns after its rise at refi) and then about 0.6 ns
  more. With the window gated at the reference's fall and no further delay: 1190% at ss_hot
  (one slip against the composite's two), 1.63% at tt, 7.18% at ff_cold, against 2275 / 11.0 /
  7.21% for the linear model.
- The same rebuilt charge shows the first slip at a divided edge 9.05 ns early: the edge then
  falls about 0.95 ns after the reset by the reference edge before and is lost. With both
  timings read from the composite (0.6 ns, 0.95 ns) the model slips twice, as the composite
  does, and agrees within 53.8% at ss_hot. The blind time 50 ps either way gives 102% and
  9.2%, the delay 100 ps either way 259% and 86.3%, so the figure at ss_hot rests on the PFD's
  timing to tens of picoseconds. Those two figures came from the composite that the model is compared with, so
  they are no part of the bench. Not mended: a measurement of the transistor PFD's precharge
  delay and blind time at the corner (pending model_agreement).

## Fourth review F9: the bias block's noise in band

- History of the bias cell's sizes, moved from its comments: xyx at L 8 slowed y at power-up,
  so it stayed at L 4; a 48/2 OTA2 pair at twice the current cut the level shifter's noise but
  its gate capacitance and Miller cap slowed the vc steps of the ring bench's sweep; ratios of
  one resistor family replaced the first cut's mirrored currents into resistors, whose thermal
  and flicker noise had set most of vtune's; R_0 carries about 40 uA, as 1.75 Iref did.
- The static references were filtered by 5 M res_high_po with 0.3-1.9 pF MOS caps, corners of
  16-64 kHz. The PTAT core's noise, 7.5x in the temperature term, reached x inside the loop's
  bandwidth: 208.0 ps from 10 kHz to 20 MHz at tt, 207.4 of it the bias block, 16.5 the rest;
  phase noise -51.9 / -55.4 / -89.4 dBc/Hz at 10 kHz / 100 kHz / 1 MHz (model bench, signoff
  sim on 7bcf4d4's cells, 396 CPU-s, integrated from its phase noise by source).
- Attempts (scratch .noise of the ring's frequency through vtune and nbias with -475.3 and
  +1558.8 MHz/V at band 7, vc 0.905 V, tt, the bias block's groups through the loop of the same
  run; 3-10 CPU-s each). First, the three filters at 10 M (res_high_po 0.35 x 10000 um) with 16
  MOS caps of 20 x 20 um each (46-47 pF; 32-45 pF for r's PMOS cap): the bias block's in-band
  share from 204 to 36.8 ps. The devices after the filters then set it: OTA2's pair (xo1, xo2),
  the tail replica's stack (xqn1-4), the replica (xrep), xyx, OTA_P's mirror (xp8, xp9). Second,
  OTA2's pair 32/2 and its mirror 16/2, OTA3's pair 16/1, xyd and xyx 16/8, OTA_P's mirror 6/3:
  28.5 ps, but vc to vtune peaked 8.1 dB (3.5 before) and OTA_P's mirror moved the PTAT current,
  so vtune by -21 mV at the operating point. Third, OTA2's mirror back at 8/1, OTA_P's mirror
  unchanged and OTA2's nulling resistor 0.35 x 2 um: 28.4 ps, peaking 4.1 dB, vtune within
  0.6 mV of before; a 48/2 pair there gave 27.2 ps at 4.7-6.4 dB peaking and was not taken.
- The third attempt in the model bench (signoff sim at tt on 0163f46's cells, 538 CPU-s): jitter
  10 kHz-20 MHz 32.0 ps (row 25), the bias block 27.6 ps (level shifter 21.0, tail bias 16.3,
  PTAT 7.1), the rest 16.3 ps; 1-20 MHz 5.42 ps, the bias block 4.56 ps (budget 5); phase noise
  -72.8 / -70.9 / -91.4 dBc/Hz at 10 kHz / 100 kHz / 1 MHz; hold_vc 0.800-0.912 V, bandwidth
  238-278 kHz, peaking 1.35 dB, drift -0.14%. What is left in band: the tail replica's stack
  and the replica's own tuning units (xrep, four units of the ring's, not resized here) pass
  their flicker to nbias and vtune 1:1, as the loops that hold them must; cutting them means a
  larger replica with every ratio scaled.
- That cell failed the ring bench at tt (signoff sim on 0163f46's cells): its power-up runs read
  the ring 300 ns after a 10 ns supply ramp, and at -40 C the ring read 1091 then 1491 MHz there
  (not settled). With 47 pF on each filtered node, the fast start charges them through the
  block's own bias currents, and the filtered nodes reach 1 mV of their final value only after
  3.3-6.9 us (scratch transient from zero supply, below), within the sequencer's 20 us bias wait
  but far beyond the bench's 300 ns. Not mended: 0163f46's cell was taken back; the filters need
  a precharge that settles within the bench's window, or the ring bench's power-up runs need the
  sequencer's wait.
- Settling of 0163f46's cell from zero supply (scratch: supply ramped over 1 us, pd low, the ring
  held off with its gates on vtune and nbias, the pump's diode on ibias, the filter preset from
  20 us; 19-25 CPU-s a run), time to within 1 mV of the operating point, fast falling at 4.4-9.4
  us: yf 5.1 / 4.5 / 5.9 us at tt 27 / -40 / 125 C, 6.9 us at ss_hot 125 C, 4.1 / 5.1 us at
  ff_cold -40 / 125 C, but 2.2 mV off at 100 us at ss -40 C; ndq 3.3-5.6 us everywhere; r 4.4-5.5
  us at 27 and 125 C, and 2.5-3.5 mV off at 100 us at -40 C at every corner (x with it).
- The preset did not settle in that run at any corner: 80 us after preset_en, vc was 2.0 mV
  (ff_cold, -40 C) to 59 mV (ss_hot, 125 C) from the operating point's vpreset, and vpreset
  itself 2.0-56 mV off, so no time constant could be fitted. The preset path (OTA_v, its ladders
  and the filter's gates) is the one in the committed cell. Not mended (pending
  bias-preset-settling).
- Taken instead, with the filters as they were: OTA2's pair 32/2 and nulling resistor 0.35 x 2
  um, OTA3's pair 16/1, xyd and xyx 16/8. Model bench at tt (signoff sim on the committed cell,
  433 CPU-s): jitter 10 kHz-20 MHz 147.3 ps (bias block 146.4, rest 16.3), 1-20 MHz 5.67 ps with
  the bias block's share 4.86 ps (budget 5, met), phase noise -52.3 / -60.1 / -90.8 dBc/Hz at
  10 kHz / 100 kHz / 1 MHz; hold_vc 0.801-0.912 V, bandwidth 242 kHz, peaking 1.34 dB. Ring
  bench at tt (signoff sim, 7.0 CPU-minutes): every row met, drift 0.676%, shifter slope 9.1%,
  Kvco ratio 0.931, swing 0.552 V, q_max 0.623 pC, saturation 78.9 mV, power 14.23 mW, and the
  power-up runs at -40, 27 and 125 C settled. ss_hot and ff_cold not run.
- xyd and xyx at 16/8 did not slow the ring bench's power-up at tt (settled at -40, 27 and
  125 C); ss_hot and ff_cold were not run.
- OTA2's pair at 32/2 (64 um2, a 2 um nulling resistor) cut the bias block's 1-20 MHz share to
  4.86 ps at tt, but the ring bench's shifter slope deviation then read 23.01% at ss_hot and
  21.71% at ff_cold against 20% (15.9 / 16.2% before): the larger pair slows vtune's answer to
  the sweep's vc steps. Taken back to 16/1 with the 0.7 um nulling resistor: 18.06% at ss_hot,
  16.1% at ff_cold, and the bias block's share 5.09 ps at tt against its 5 ps budget (ring and
  model benches, signoff sim; pending bias-noise-budget).
- The CI run of bf141f8 stopped the loop bench at tt and ff_cold after its runs, at the large
  step's comparison: main() held the trim's cycle count in a local named cycles, which hid the
  edge-by-edge model's module of that name once the two branches were merged ('int' object has
  no attribute 'Pump'). Fix: the local is trim_cycles. The comparison then ran offline on that CI
  run's settling records through the bench's own functions: 1.62% at tt and 7.85% at ff_cold, no
  slip in either; every lock row of those two runs was met before the stop.
