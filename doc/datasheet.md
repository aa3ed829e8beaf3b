# Citrell datasheet (first cut)

1.0 GHz spread-spectrum clock generator for a serial-link PHY's transmit clock, SKY130 (sky130A),
1.8 V +-5%, -40 to 125 C, from a 100 MHz reference. Status: every analog block exists as
transistors (schematic with junction areas and estimated wire loads); the loop locks at the
typical corner; the calibration logic, the model, the layout and the flow are not built yet
(signoff/pending lists what is open). Every figure below names its run and says whether it
comes from the model, the schematic or an extracted layout; nothing here is extracted yet.

## Blocks

| block | cell | what it is |
|---|---|---|
| PFD | citrell_pfd | tristate PFD of two resettable set flops with keepers, NAND reset (>= 150 ps), make-before-break output windows for both pump switch pairs, `order` flop (DN sampled at UP's rise) for the trim |
| charge pump | citrell_cp | current steering with a dump node held at vcp by a complementary-input unity-gain amplifier; cascoded DN mirror; UP a PMOS servoed by a replica to carry DN's current at every vcp; 5-bit signed UP trim (1% steps); 4-bit range Icp = ibias*(10 + icp[2:0])/(30 - 13*icp3), 3.3-10 uA, steps <= x1.10 |
| filter | citrell_lpf | R1 24 k + C1 230 pF, C2 5.75 pF, R3 40 k + C3 3.3 pF; composite poly resistors, MIM capacitors (C1: 128 units of 29.8 um square, ~114,000 um2, single MIM); preset gates on n1, vcp and vc |
| bias | citrell_bias | Iref = VDD/(4 R_u) (an OTA holds a resistor of the load family at vdd/2), start-up and power-down; ring tail bias; 10 uA to the pump; inverting replica level shifter (vc 0.3-1.5 V to vtune 1.30-1.07 V at tt); presets 0.75/0.90/1.05 V |
| ring | citrell_ring | three NMOS pairs (80/0.30 um) with composite-poly loads and tails; band b: load (24 + b) units of 22.6 k and tail (24 + b) x 26.6 uA, so the swing holds at 0.6 V; a triode lvt PMOS (20/0.35 um) across each load from vtune; 141 fF MIM across each stage |
| buffer | citrell_buf | NMOS pair with lvt PMOS mirror load, two inverters; self-biased; on stage 1 (divider), stage 2 (output), stage 3 (dummy) |
| divider | citrell_mmd | three TSPC 2/3 cells with extension, ratio 4..15; ratio word registered on the divided edge (one cycle of latency); output retimed by clk, so its delay does not depend on n |
| ratio word | rtl/citrell_mash.sv | MASH 1-1-1, 20 bits; spread off: n = 10 constant, accumulators cleared; spread on: third accumulator preloaded at half scale (no phase step); eight-entry ratio FIFO to the DIV domain, re-centred after lock |

## What changed in the port of the published ring, and why

The published oscillator is a three-stage differential ring of resistor-loaded pairs with tail
sources, at 1.08 GHz and 11 mW with 601 mV peak-to-peak swing ("Voltage-Controlled Oscillator
(VCO)", lecture slides, EECS 270C, UC Irvine, slide "ISF Example: 3-Stage Ring Oscillator").

- Tuning: the published ring has a fixed frequency. Citrell tunes it in two ways. Six binary band
  bits switch load segments and tail legs together, because a resistor-loaded stage's delay is set
  by its load; switching both keeps the swing. A triode PMOS across each load tunes continuously
  from vc through the bias block's inverting level shifter.
- Loads: composite poly (res_high_po in series with res_xhigh_po, 4.8:1 body resistance), chosen
  so that the kit's temperature coefficients cancel (review R3). See "Known limits" for what the
  simulator does with them.
- Length: pairs and tails at L = 0.30 um, twice the minimum, against this kit's flicker noise
  (review R6); the pairs are 80 um wide.
- Load capacitance: a 141 fF MIM across each stage sets the band plan's speed, with margin for an
  extracted ring at 0.8 of the schematic's speed (review R5).
- Power: 5.6 mW for the ring near 1 GHz at tt (ring bench, schematic), against 11 mW published.

## Figures

All from the schematic. "ring bench", "pump bench", "mmd bench", "loop bench" are the benches
of signoff/citrell.toml; the loop rows come from the CI run `signoff run signoff/citrell.toml` on
a clean clone (verdict SIGNOFF OPEN), the others from `signoff sim ... BENCH --corner C` runs of
the same benches.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| lowest frequency, band 0 at vc 0.3 V (MHz) | 610.2 | 453.7 | 808.4 | ring bench |
| highest frequency, band 63 at vc 1.5 V (MHz) | 1976 | 1509 | 2580 | ring bench |
| least band overlap (% of the wider band) | 78.8 | 79.1 | 78.8 | ring bench |
| band of 1.0 GHz at vc 0.9 V; its frequency (MHz) | 15; 988.1 | 31; 991.2 | 4; 1004.5 | ring bench |
| Kvco near 1 GHz (MHz/V) | 126.7 | 91.8 | 183.1 | ring bench (local slope at vc 0.9 V) |
| ring drift, that band, vc 0.9 V, -40 to 125 C (%) | 18.2 | 20.1 | 17.2 | ring bench |
| ring / bias / three buffers power (mW) | 5.63 / 0.44 / 2.38 | 6.30 / 0.34 / 1.83 | 5.09 / 0.56 / 3.08 | ring bench |
| pump current at code 0101, UP / DN (uA) | 5.50 / 5.50 | | | pump bench |
| pump current error over vcp 0.3-1.5 V (%) | 0.36 | | | pump bench |
| pump charge a cycle, aligned inputs (fC) | +0.039 | | | pump bench (reltol 1e-4) |
| UP / DN pulse in lock (ps) | 473 / 476 | | | pump bench |
| divider count errors, 145 word changes, 1.0 and 1.5 GHz | 0 | 0 | 0 | mmd bench |
| divider delay clk to div (ps); spread over n (ps) | 180; 0.54 | 235; 0.57 | 140; 0.38 | mmd bench |
| divider power at 1 GHz (mW) | 0.24 | 0.22 | 0.25 | mmd bench |
| loop power in lock (mW) | 8.88 | 8.87 | 9.21 | loop bench, step 2 (whole transistor loop) |
| lock phase error, last 100 cycles (ps) | 10.6 | 26.5 | 10.2 | loop bench, settling run of the composite |
| lock frequency, last 100 cycles (MHz) | 999.998 | 999.998 | 999.999 | same run |
| vc at lock (V); Kvco there (MHz/V) | 1.000; 129.8 | 1.004; 94.0 | 0.879; 179.4 | loop bench, step 1 (fit) |


## Known limits of this cut

- Ring drift at a fixed band and vc = 0.9 V from -40 to 125 C: 18.2% at tt, 20.1% at ss_hot,
  17.2% at ff_cold (ring bench, schematic), against a budget of 2% (review R3). The pairs'
  mobility sets most of it; see the failure log. The hold rows that depend on it need the model,
  which is not built yet.
- ngspice runs the res_xhigh_po body as a behavioural resistor (its value is an expression of its
  own voltage) and drops the model's tc1 and tc2, so in simulation the composite load moves
  +7% from -40 to 125 C instead of cancelling (scratch run, tt).
- The pump takes about 1 us to start after cp_en rises (its UP servo slews and rings); the
  loop's first microsecond from a disabled pump carries it (scratch run, tt).
- The pump leaves under 0.1 fC a cycle at aligned inputs at every corner (nominal), but
  -0.28 to +0.55 fC over 8 mismatch samples at tt (pump bench): the trim logic that cancels it
  is not built yet.
