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
