# ullshaper

ullshaper is analog IP for a microcontroller's precision ADC on SKY130
(sky130A): a second-order, 5-level discrete-time delta-sigma modulator with
a data-weighted-averaging (DWA) feedback DAC of four rotated unit capacitors.
It is built at transistor level from the kit's devices, in hand-written SPICE,
with its DWA pointer in SystemVerilog co-simulated through ngspice's d_cosim.

Target: 78 dB peak SNDR in a 20 kHz band at OSR 64 from a 2.56 MHz clock,
1.62 to 1.98 V, -40 to 85 C, ±0.9 V differential reference, full scale the
1.8 V differential span.

## Block diagram

```
            +--------------------- feed-forward u (weight 1) ------------------+
            |                                                                   |
 INP/INN ---+--> [int1: ota1, Cs1 = 4 Cu, Ci1 = 8 Cu] --x1--> [int2: ota2] --x2-|--+
            |          ^  b1 = 0.5                  |  b2 = 1                    |  |
            |          |                            +--- (weight 4) ---------+   |  |
            |          |                                                     v   v  v
            |   [DAC: 4 units Cu per side]                    [qsum x4: u + 4 x1 + 2 x2 - th_k]
            |          ^                                                     |
            |   [dacdrv: sel AND phi2dac]                      [ladder] taps th_k = ±0.225, ±0.675 V
            |          ^                                                     v
            |     sel[3:0]  <--- [DWA logic, rtl/dwa.sv, d_cosim] <--- c[3:0] [cmp x4: StrongARM + SR latch]
            |                         |
            |                         +--> DOUT[2:0] (code 0..4)
  CLK -----> [clkgen: p1, p1d, p2, p2d, p2r (phi2dac), lat]     IBIAS ---> [bias] ---> ota1, ota2
```

Loop (CIFF, delaying integrators): x1[n+1] = x1[n] + b1 (u[n] - v[n]),
x2[n+1] = x2[n] + b2 x1[n], y[n] = u[n] + 4 x1[n] + 2 x2[n], v[n] = Q5(y[n]),
so NTF = (1 - z^-1)^2 and STF = 1.

## Blocks

One leaf cell a file in `ip/`, hand-written SPICE on sky130_fd_pr devices,
with junction areas and estimated wire loads; sizes are explained beside the
devices.

| cell | what it is |
|---|---|
| `ota1` | NMOS-input (lvt) folded cascode, fully differential, switched-capacitor CMFB; about 186 µA |
| `int1` | first integrator: `ota1`, Cs1 = 4 Cu, 4 DAC units Cu, Ci1 = 8 Cu per side (Cu = 375 fF cap_mim_m3_1), lvt transmission gates, bottom-plate sampling, reset across Ci1 |
| `ota2`, `int2` | the same OTA at a quarter of the current; Cs2 = Ci2 = 250 fF |
| `qsum` | one comparator's passive summing network, Cq x (1, 4, 2, 1), Cq = 25 fF, reset to VCM on p2r |
| `cmp` | StrongARM comparator and NAND SR latch, preset to code 2 by RST_N |
| `ladder` | res_high_po ladder, 8 equal segments from VREFP to VREFN |
| `bias` | IBIAS (10 µA in) mirrored to the two OTAs' references |
| `clkgen` | non-overlapping two-phase clock with delayed phases p1d, p2d, p2r (phi2dac) and the comparator strobe lat |
| `dacdrv` | DAC gate driver: a_i = sel_i and p2r, b_i = not sel_i and p2r, break-before-make |
| `ullshaper` (top) | wires the blocks; holds the DWA logic (`rtl/dwa.sv`) as d_cosim with its bridges |

The DWA pointer (`rtl/dwa.sv`, synthesisable SystemVerilog) selects the n
units from the pointer on and moves the pointer by n on each rising lclk
(phase 1); reset is asynchronous and released on the second lclk edge, with
sel = 0011 and DOUT = 2 while in reset. `rtl/dwa_cosim.sv` wraps it for
ngspice's d_cosim with Icarus (one input and one output vector).

## Set-up commands

    make sim     # the modulator at typical: +70 % DC and a short sine, codes and swings
    make test    # what CI runs before sign-off: the logic build and the pytest suite

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does
(installs the Python packages, `make test`, then `signoff run` on
`signoff/ullshaper.toml`).

The project needs these tools on the machine: ngspice (45, with XSPICE and
the Icarus shim for d_cosim), Icarus Verilog, GNU make, Python 3 with pytest,
the SKY130 kit under `$PDK_ROOT` (sky130A), and **signoff**, the project's
sign-off command. signoff judges every row of the locked specification; its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.
