# Citrell

Citrell is a 1.0 GHz spread-spectrum clock generator IP for the transmit clock of a serial-link
PHY, on SKY130 (sky130A) at transistor level. It is a charge-pump PLL from the PHY's 100 MHz
reference around a banded three-stage CML ring oscillator, fractional-N through a MASH 1-1-1
modulator, with 0.5% down-spread at 31.5 kHz and SystemVerilog logic that calibrates it. It runs
at 1.8 V +-5% from -40 to 125 C.

```
 ref 100M ─► PFD ─up/dn─► CP ─vcp─► LPF ─vc─► bias (Iref = k*VDD/Rb, inverting replica
   (kit inv)  ▲                                    level shifter) ─vtune, nbias─► ring (3 CML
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
| lock phase error, last 100 reference cycles | 24.9 ps (33.6, 22.3) | <= 50 ps | loop bench, CI run of 646bd9d at each corner, composite settling run on the calibrated codes, started 1 ns and 1 MHz off; schematic |
| lock frequency | 1000.00 MHz at each | 999.9-1000.1 | same run |
| calibrated band, pump code | 7, 1 (11, 1; 3, 3) | | loop bench, model/calibration.py on the transistor IP |
| ten transistor cycles spread off and ten spread on: count errors; vc change with ref 400 ps ahead | 0 (0, 0); +0.47 mV (+0.31, +0.91) | 0; >= 0.1 mV | loop bench, whole transistor loop with the co-simulated modulator |
| model against transistors, the worse of the 1 ns and 30 ps steps | 8.0% (16.2, 4.1) | <= 20% | loop bench (model Icp the pump's gain near lock) |
| power, loop in lock | 18.0 mW | <= 40 mW | loop bench, tt |
| ring range, band 0 at 0.3 V / band 63 at 1.5 V | 700 / 2742 MHz (629 / 2454, 822 / 3189) | <= 900 / >= 1100 | ring bench, signoff sim on 32bef9d at each corner |
| ring drift, band of 1 GHz, vc 0.9 V, over -40, 27 and 125 C | 0.71% (1.09, 0.55) | <= 2% | ring bench |
| ring swing, single-ended; q_max | 0.553 V, 0.62 pC (0.556, 0.73; 0.544, 0.52) | >= 0.5 V, >= 0.5 pC | ring bench |
| Kvco at -40 over Kvco at 125 C | 0.930 (1.011, 0.838: misses at ff_cold) | 0.9-1.1 | ring bench |
| hold: vc needed for 995-1000 MHz, -40 to 125 C | 0.792-0.905 V (0.771-0.935, 0.836-0.938) | 0.3-1.5 V | model bench, signoff sim on f769a20 at each corner (model) |
| peak spread | 0.514% (0.514, 0.515) | 0.45-0.55% | same (model) |
| bandwidth, lowest and highest case over calibration and run temperatures; worst peaking | 259-294 kHz, 1.29 dB (250-287, 1.17; 237-331, 1.57) | 210-390 kHz, <= 2 dB | same (model) |
| random jitter 1-20 MHz, spread on | 6.14 ps (an estimate from ISF and .noise, every source that moves the ring: bias block 5.38 ps, of it the level shifter 4.38; ring tail 2.00, pair 1.82, load 1.14; pump 0.04) | <= 12 ps | same, tt (model); 9.09 / 5.42 ps at ss_hot / ff_cold |
| UP/DN pulse in lock; gain near lock over the DC current | 182 ps (247, 141); 1.082 (1.094, 1.067) | <= 250 ps; 0.9-1.1 | pump bench, CI run of 646bd9d |
| reference spur after the trim in lock, spread off; over 8 tt samples | -163.0 dBc (-164.4, -163.9); -163.8 to -161.4 dBc | <= -35 dBc | pump bench, CI run of 646bd9d: vc ripple at 100 MHz (10-14 nV) with the ring's Kvco from vc, the vc path only |
| divider counts, n changing every cycle over 4..15 | 0 errors at 1.0 and 1.5 GHz, every corner and four crossings | 0 | mmd bench |
| modulator mean ratio over 2^16 cycles | within 2.0e-5 | 1e-4 | mash bench (Icarus, RTL) |
| ratio FIFO, every start offset, DIV +-8 ns | 0 failures | 0 | mash bench (Icarus, RTL) |
| calibration logic around the model: failed checks over 19 cases; outputs unknown after reset | 0; 0 | 0; 0 | logic bench, CI run of 646bd9d: the RTL in Icarus (cocotb) around a cycle-level plant on the ring bench's tt table, against model/calibration.py cycle by cycle |
| calibration time, reset to spread on | 35,585 reference cycles (356 us) | | same run, case cold_start_1p00 (RTL around the plant) |

Plots (doc/plots/, at tt): ring_tuning.png (ring bench, schematic) and model_tuning.png (tuning
near 1 GHz at -40, 27 and 125 C, model bench) from the CI run of c6efbf5; model_noise.png (phase
noise by source, model from schematic blocks, signoff sim of the model bench on f769a20);
lock_transient.png (loop bench, schematic, CI run of c6efbf5). The blocks at four corner crossings are in doc/crossings.md.

Open (signoff/pending): the lock rows on the trimmed pump code (trim-in-loop), the ring
layout, the logic's flow, two of the four planted faults, the duty bench, CI's CPU time (226
core-minutes on two cores against 200); Kvco over temperature at ff_cold (three attempts recorded in doc/failures.md); what the
crossings found. The whole transistor loop settling from 1 ns takes hours a corner; its recorded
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
