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

RESULTS_TABLE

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
