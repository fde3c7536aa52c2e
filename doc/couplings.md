# Couplings onto the top-plate islands of int1

The top plates of Cs1 and the DAC units on each side (tp on the INP side, tn
on the INN side) float from phase 1 falling until phase 2 falls, and every
charge that a switching line couples onto them in that window ends on Ci1. A
line that couples alike onto tp and tn moves both outputs alike, which the
CMFB removes; a difference between the two moves x1 each cycle.

The table gives each clock and DAC gate line's wiring capacitance onto tp and
tn in Magic's netlist of `int1` (capacitance only), as
`python3 layout/couplings.py build/magic/int1.spice` sums it. Before: the
drawing of commit ff735b5 (maze-routed), extracted with `signoff extract`
on 2026-12-25. After: the drawing as two mirrored halves with explicit routes
(`make extracted` on 2026-12-25, the drawing committed with this table). The
devices' own overlap capacitances are in the transistor models and are not
in these figures; they are alike on the two sides by construction.

| line | before, onto tp (fF) | before, onto tn (fF) | after, onto tp (fF) | after, onto tn (fF) |
|---|---|---|---|---|
| p1 | 0.44 | 3.33 | 0.21 | 0.21 |
| p1b | 5.23 | 0.50 | 0.36 | 0.36 |
| p1d | 0.37 | 0.43 | 0.00 | 0.00 |
| p1db | 0.25 | 0.07 | 0.00 | 0.00 |
| p2 | 0.86 | 0.60 | 0.39 | 0.39 |
| p2b | 1.88 | 1.00 | 0.68 | 0.68 |
| p2c | 2.51 | 0.00 | 0.00 | 0.00 |
| p2cb | 0.39 | 0.31 | 0.00 | 0.00 |
| a0 | 0.12 | 0.02 | 0.00 | 0.00 |
| a0b | 0.21 | 0.00 | 0.00 | 0.00 |
| a1 | 0.09 | 0.01 | 0.00 | 0.00 |
| a1b | 0.21 | 0.01 | 0.00 | 0.00 |
| a2 | 0.09 | 0.02 | 0.00 | 0.00 |
| a2b | 0.22 | 0.69 | 0.00 | 0.00 |
| a3 | 0.09 | 0.03 | 0.00 | 0.00 |
| a3b | 0.45 | 0.41 | 0.00 | 0.00 |
| b0 | 0.16 | 0.00 | 0.00 | 0.00 |
| b0b | 0.35 | 2.12 | 0.00 | 0.00 |
| b1 | 0.19 | 0.10 | 0.00 | 0.00 |
| b1b | 0.32 | 1.14 | 0.00 | 0.00 |
| b2 | 0.16 | 0.00 | 0.00 | 0.00 |
| b2b | 0.09 | 0.21 | 0.00 | 0.00 |
| b3 | 0.50 | 0.37 | 0.00 | 0.00 |
| b3b | 0.09 | 0.12 | 0.00 | 0.00 |
| rst | 0.86 | 0.13 | 0.00 | 0.00 |
| rstn | 0.35 | 0.40 | 0.00 | 0.00 |

In the mirrored drawing each clock runs in one channel on a single track
whose two halves are mirror images, so its coupling onto tp equals that onto
tn to the netlist's last digit. The DAC gate lines run in the bus below the
switch rows and reach only their own gates, and the strap that brings tp
down from the array crosses the channel over a VCM-tied met3 shield: none
of them couples onto an island at all. The total wiring capacitance of each
island fell from 210.4 fF (tp) and 201.3 fF (tn) to 170.8 fF each.

The drift bench (`drift`, extracted `int1` alone) gives the effect on x1
per cycle at zero input:

| corner | before, code 2 (mV) | before, codes 4 and 0 (mV) | after, code 2 (mV) | after, codes 4 and 0 (mV) | after, step at u = v, code 4 (mV) |
|---|---|---|---|---|---|
| tt | -5.647 | -5.962 | -0.061 | 0.054 | -0.372 |
| ss_cold | -4.787 | -4.989 | -0.059 | 0.057 | -0.058 |
| ss_hot | -4.623 | -4.814 | -0.070 | 0.054 | -0.179 |
| ff_hot | -6.291 | -6.706 | -0.071 | 0.059 | -1.228 |

Runs: `signoff sim signoff/int1.toml drift --corner C` on 2026-12-25, after on
`build/merged/int1.spice` of this drawing, before with
`-D int1_netlist=` pointing at the merged netlist of commit ff735b5's drawing
(folders build/exp/d3_C and build/exp/dold_C, not kept). The row
`int1_drift` (at most 0.5 mV a cycle) holds the larger magnitude of the two
"after" drift figures. The last column is the DAC's gain term, not an
offset. The DAC switches turn off as p2 falls: in a run of clkgen driving
dacdrv at the four corners (a private deck, not kept) the DAC lines crossed
mid-supply 0.07 to 0.22 ns after p2, and their complements 0.17 to 0.42 ns
after. The charge the switches leave on the bottom plates grows with the
code. The same bench on the schematic (`--schematic`) gives -0.50 mV at tt
and -1.57 mV at ff_hot for this term, 0.1 to 0.35 % of the 0.45 V step of one
code, a DAC gain error that the loop tolerates.
