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

Figures from the schematic (transistors with junction areas and estimated wire loads) unless
the row says otherwise; the loop rows are from the CI run (`make test`: `signoff run
signoff/citrell.toml` on a clean clone, verdict SIGNOFF OPEN, every failing row in
signoff/pending); nothing is extracted yet (the ring is not drawn). "tt" is the typical
corner (tt, 1.8 V, 27 C). Each names the bench that made it (`signoff sim signoff/citrell.toml
BENCH --corner tt`, or `make test`'s `signoff run`).

| figure | value | limit | run |
|---|---|---|---|
| lock phase error, last 100 reference cycles, tt (ss_hot, ff_cold) | 10.6 ps (26.5, 10.2) | <= 50 ps | loop bench, settling run of the composite: transistor PFD, pump, filter and bias, the ring and divider as their phase fitted at the corner; schematic |
| lock frequency, last 100 reference cycles, tt (ss_hot, ff_cold) | 999.998 MHz (999.998, 999.999) | 999.9-1000.1 | same run |
| ten reference cycles on transistors, started in lock, tt (ss_hot, ff_cold) | count 10 in every cycle; vc +0.50 mV (+0.45, +0.69) with ref 400 ps ahead (right sign) | 0 wrong counts; > 0.1 mV | loop bench, step 2, whole transistor loop with the co-simulated modulator; schematic |
| power, loop in lock, tt | 8.88 mW | <= 40 mW | loop bench, step 2; schematic |
| ring near 1 GHz, tt | band 15: 987 MHz at vc 0.9 V; vc at lock 1.00 V, Kvco there 130 MHz/V | | loop bench, step 1 (fit); schematic |
| lowest / highest ring frequency, tt | 610 / 1976 MHz | <= 900 / >= 1100 | ring bench; schematic |
| least band overlap, tt | 78.8% | >= 20% | ring bench; schematic |
| ring drift, band near 1 GHz, vc 0.9 V, -40 to 125 C, tt | 18.2% | budget 2% (review R3) | ring bench; schematic; open |
| divider counts, n changing every cycle over 4..15 | 0 errors in 145 cycles, at 1.0 and 1.5 GHz, tt, ss_hot, ff_cold | 0 | mmd bench; schematic |
| pump current error over vcp 0.3-1.5 V, tt | 0.36% | < 2% | pump bench; schematic |
| pump net charge a cycle, aligned inputs, tt | +0.039 fC | | pump bench; schematic |
| modulator mean ratio over 2^16 cycles | within 4.7e-5 | 1e-4 | mash bench (Icarus, RTL) |
| ratio FIFO, every start offset, DIV +-8 ns | 0 failures | 0 | mash bench (Icarus, RTL) |

Not built yet, and listed in signoff/pending with their rows: the calibration logic (sequencer,
band search, Kvco count, trim, lock detection, registers, profile), the phase-domain model
(bandwidth, peaking, spread, hold, jitter, agreement), the ring layout, the logic's flow, the
planted faults and the duty bench. The whole transistor loop settling from 1 ns takes hours a
corner; its recorded runs are in doc/loop-cost.md.

## Tools

The project needs `signoff`, this machine's sign-off command: `signoff run signoff/citrell.toml`
judges every row of the specification at the typical, slow and fast corners. Its last line is
the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing
stands in signoff/pending with its reason. It also needs ngspice 45 (with XSPICE d_cosim and
Icarus's ivlng), Icarus Verilog 13, Yosys, the sky130A kit under $PDK_ROOT, and Python 3 with
NumPy, SciPy, matplotlib and pytest (`.ci/run` installs the Python packages).

## Commands

    make loop     # the main job: the transistor loop at typical; prints the lock figures and
                  # writes doc/plots/lock_transient.png
    make test     # the tests: measurement code, the logic's bench, signoff run on signoff/*.toml

## Layout

cells/ (one hand-written subcircuit a block; cells/citrell.spice joins them; cells/behavioural/
the behavioural stand-ins with the same ports), benches/ (ring, pump, mmd, loop), rtl/ and tb/
(the logic and its bench), model/ (the ngspice runner and the lock measurement), signoff/ (the
configuration, the locked limits copy, the pending list), doc/ (datasheet, failures, review table,
plots), tests/ (cases, fixtures, faults).
