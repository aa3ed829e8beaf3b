# Citrell

Citrell is a 1.0 GHz spread-spectrum clock generator IP for the transmit clock of a serial-link
PHY, on SKY130 (sky130A) at transistor level. It is a charge-pump PLL from the PHY's 100 MHz
reference around a banded three-stage CML ring oscillator, fractional-N through a MASH 1-1-1
modulator, with 0.5% down-spread at 31.5 kHz and SystemVerilog logic that calibrates it. It runs
at 1.8 V +-5% from -40 to 125 C.

```
 ref 100M ─► PFD ─up/dn─► CP ─vcp─► LPF ─vc─► bias (Iref = k*VDD/Rb, inverting replica
   (own stage)▲                                    level shifter) ─vtune, nbias─► ring (3 CML
              │                                                                   stages, 6-bit bands)
              │ div                                                     o1 ─► buf ─┐   o2 ─► buf ─► clk_out
              └──────────── MMD (2/3 x3, TSPC, 4..15) ◄── clk ◄─────────────────────┘   o3 ─► dummy buf
                                ▲ n[3:0] (kit buffers)
                  citrell_mash (MASH 1-1-1, ratio FIFO read on div's edge; rtl/)
```

## Results

Figures from the schematic (transistors with junction areas and estimated wire loads) or from
the model built from blocks simulated at the corner, as each row says; nothing is extracted yet
(the ring is not drawn). tt is tt, 1.8 V, 27 C; ss_hot ss, 1.71 V, 125 C, res and cap high;
ff_cold ff, 1.89 V, -40 C, res and cap low. The datasheet (doc/datasheet.md) holds every row at
every corner from the CI run, written by doc/make_tables.py, and the block figures by run.

| figure | tt (ss_hot, ff_cold) | limit | run |
|---|---|---|---|
| lock phase error at the PFD's flops (div against ref after the IP's input stage), last 100 reference cycles | 29.0 ps (29.7, 12.6) | <= 50 ps | loop bench, CI run of 47f25e6 at each corner, composite settling run on the trimmed code from the logic's release (filter at the centre preset, pfd_en 320 ns after cp_en); schematic |
| lock frequency | 1000.01 MHz (999.99, 999.99) | 999.9-1000.1 | same run |
| calibrated band, pump code, trim | 7, 1, -3 (11, 1, -3; 3, 3, -2) | | loop bench, model/calibration.py and the pump bench's trim in lock on the transistor IP |
| ten transistor cycles spread off and ten spread on: count errors; vc change with ref 400 ps ahead | 0 (0, 0); +0.28 mV (+0.14, +0.70) | 0; >= 0.1 mV | loop bench, whole transistor loop with the co-simulated modulator |
| model against transistors, the worse of the 1 ns and 30 ps steps | 1.62% (1240: misses at ss_hot, where the composite slips a cycle from the release and the edge-by-edge model does not; 7.85) | <= 20% | the loop bench's comparison run offline on the settling records of the CI run of bf141f8 (edge-by-edge model, model/cycles.py); the 30 ps step from the CI run of 47f25e6 |
| static offset on the trimmed code; against the pump bench's lock point | +0.46 ps (+1.75, +0.25); 0.36 ps (0.79, 0.33) | <= 10 ps; <= 3 ps | loop bench, composite started in lock at reltol 1e-4, chgtol 1e-16 |
| power, loop in lock | 18.2 mW | <= 40 mW | loop bench, tt |
| ring range, band 0 at 0.3 V / band 63 at 1.5 V | 700 / 2741 MHz (628 / 2453, 821 / 3191) | <= 900 / >= 1100 | ring bench, CI run of bf141f8 at each corner |
| ring drift, band of 1 GHz, vc 0.9 V, over -40, 27 and 125 C | 0.66% (0.98, 0.58) | <= 2% | ring bench |
| ring swing, single-ended; q_max | 0.552 V, 0.62 pC (0.555, 0.72; 0.543, 0.52) | >= 0.5 V, >= 0.5 pC | ring bench |
| Kvco at -40 over Kvco at 125 C | 0.931 (1.010, 0.839: misses at ff_cold) | 0.9-1.1 | ring bench |
| hold: vc needed for 995-1000 MHz, -40 to 125 C | 0.800-0.911 V (0.777-0.935, 0.841-0.944) | 0.3-1.5 V | model bench, CI run of bf141f8 at each corner (model, on the trimmed pump codes) |
| peak spread | 0.515% (0.514, 0.515) | 0.45-0.55% | same |
| bandwidth, lowest and highest case over calibration and run temperatures, with settled presets; worst peaking | 242-278 kHz, 1.34 dB (230-272, 1.22; 231-314, 1.59) | 210-390 kHz, <= 2 dB | same (model); a calibration at 1.71 V and -40 C picks a higher pump code and a higher bandwidth (datasheet, Calibration and control logic) |
| random jitter 1-20 MHz, spread on | 5.87 ps (an estimate from ISF and .noise, every source that moves the ring) | <= 12 ps | same, tt (model); 8.88 / 5.20 ps at ss_hot / ff_cold |
| jitter 10 kHz-20 MHz, spread on; the bias block's share | 148.3 ps; 147.4 ps (172.7, 172.2; 124.7, 122.6): misses | <= 25 ps at tt | same (model); 208.0 ps before this round's bias cell |
| UP/DN pulse in lock; gain near lock over the DC current | 182 ps (247, 141); 1.074 (1.087, 1.063) | <= 250 ps; 0.9-1.1 | pump bench, CI run of bf141f8 |
| PFD inputs: zero-charge point against the order's flip point, ref edges of 50, 100 and 150 ps | 0.84 ps | <= 2 ps | pump bench, CI run of 47f25e6, tt |
| busy in lock; with div 3 ns late and early | 0; 1 and 1 at every corner | 0; 1 | pump bench, CI run of 47f25e6 |
| reference spur after the trim in lock, spread off; over 8 tt samples (mult as drawn: trims -11 to +8) | -162.7 dBc (-163.9, -162.9); -163.8 to -161.8 dBc | <= -35 dBc | pump bench, CI run of bf141f8: vc ripple at 100 MHz with the ring's Kvco from vc, the vc path only |
| divider counts, n changing every cycle over 4..15 | 0 errors at 1.0 and 1.5 GHz, every corner and four crossings | 0 | mmd bench |
| modulator mean ratio over 2^16 cycles | within 2.0e-5 | 1e-4 | mash bench (Icarus, RTL) |
| ratio FIFO, every start offset, DIV +-8 ns | 0 failures | 0 | mash bench (Icarus, RTL) |
| calibration logic around the model: failed checks over 24 cases (n_int 9, 10 and 11); outputs unknown after reset | 0; 0 | 0; 0 | logic bench, CI run of bf141f8: the RTL in Icarus (cocotb) around a cycle-level plant on the ring bench's tt table, against model/calibration.py cycle by cycle |
| calibration time, reset to spread on | 34,028 reference cycles (340 us) | | logic bench, signoff sim on 4a560c3, case cold_start_1p00 (RTL around the plant) |

Plots (doc/plots/, at tt): ring_tuning.png (ring bench, schematic) and model_tuning.png (tuning
near 1 GHz at -40, 27 and 125 C, model bench) from the CI run of c6efbf5; model_noise.png (phase
noise by source, model from schematic blocks, model bench in the CI run of bf141f8);
lock_transient.png (loop bench, schematic, CI run of c6efbf5). The blocks at four corner crossings are in doc/crossings.md.

Open (signoff/pending): the jitter from 10 kHz to 20 MHz (148 ps at tt against 25: the bias block's references are filtered at 16-64 kHz), the model against the transistors at ss_hot, the ring layout, the
logic's flow, two of the four planted faults, the duty bench, CI's CPU time (362 core-minutes
against 200, 85 minutes wall on eight cores); Kvco over temperature at ff_cold (three attempts
recorded in doc/failures.md); what the crossings found. The whole transistor loop settling from 1 ns takes hours a corner; its recorded
runs are in doc/loop-cost.md.

## Tools

The project needs `signoff`, this machine's sign-off command: `signoff run signoff/citrell.toml`
judges every row of the specification at the typical, slow and fast corners. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing
stands in signoff/pending with its reason. It also needs ngspice 45 (with XSPICE d_cosim and
Icarus's ivlng), Icarus Verilog 13, Yosys with read_slang, Verilator 5, the sky130A kit under
$PDK_ROOT, and Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (`make deps`, which
every make target runs first, installs the Python packages).

## Commands

    make loop     # the main job: the transistor loop at typical; prints the lock figures and
                  # writes doc/plots/lock_transient.png
    make test     # the tests: measurement code, the logic's bench, signoff run on signoff/*.toml
    make crossings  # ring, pump and divider benches at four corner crossings, outside CI
                    # (doc/crossings.md)

## Layout

cells/ (one hand-written subcircuit a block; cells/citrell.spice joins them; cells/behavioural/
the behavioural stand-ins with the same ports), benches/ (ring, pump, mmd, model, loop; the
corner crossings), rtl/ and tb/ (the logic and its bench), model/ (the ngspice runner, block
measurements, the loop, step, spread, hold, noise and calibration models), signoff/ (the
configuration, the locked limits copy, the pending list), doc/ (datasheet, failures, review table,
plots), tests/ (cases, fixtures, faults).
