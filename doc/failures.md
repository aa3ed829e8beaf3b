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
