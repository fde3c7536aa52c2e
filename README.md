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

## Results

Both configurations pass their sign-off in the `.ci/run` of commit e801e6a
(2026-12-25, see Runtime): `signoff/int1.toml` SIGNOFF PASS, and
`signoff/ullshaper.toml` SIGNOFF PASS with all 22 rows of the
specification met at the four corners and on the mismatch draws and all
three of its planted faults caught. The two stretch rows (84 dB peak SNDR
and 25 µVrms of noise, goals that do not gate) are missed. One item stays
open in `signoff/pending`: the CI cost, 188.6 CPU-minutes against the
budget of 150. Figures below are from that run unless a line names
another. The commits after e801e6a change documents (this file, the
datasheet, the design review and failures, `doc/offsets.md`, the reason
text of `ci_cost`) and, in one commit, the model's code without changing
what it computes (one DAC level table, one injected-noise measurement):
bench `model` at tt, draw 1, and the dc post script at tt, +70 %, rerun
by hand on that CI run's folders, printed the same lines. CI was not run
again after it.

The model's rows, from bench `model` (blocks simulated at each corner and
draw, `int1` as drawn and extracted), worst and best of the 20 draws:

| corner | `sndr` (dB, limit >= 78) | `sfdr` (dBc, limit >= 84) | in-band noise at -3.5 dBFS (µVrms) |
|---|---|---|---|
| tt | 79.10 to 81.58 | 85.83 to 94.62 | 35.5 to 47.2 |
| ss_cold | 79.70 to 82.61 | 86.30 to 94.25 | 31.5 to 44.0 |
| ss_hot | 78.59 to 81.10 | 84.85 to 93.90 | 37.5 to 50.0 |
| ff_hot | 78.81 to 80.75 | 87.01 to 94.26 | 39.0 to 48.8 |

Margins: `sndr` 0.59 dB and `sfdr` 0.85 dBc, both at ss_hot on draw 20,
whose comparators carry 112 mV and 106 mV of offset (referred to y) on the
two lower thresholds; without those offsets the same draw gives 80.9 dB,
and its SFDR is the third harmonic. `agreement` (dc post script, limit
0.5 % of span) reads 0, 0.21 % or 0.42 % at the twelve points, worst
0.42 % at ff_hot, +70 %: a margin of 0.08 %, under one count in 120
(0.21 %). The model's and the transistors' means over 120 cycles each sit
within a count of the ideal code at every corner. Planted fault 1 (DAC
unit 0 drawn 25 % small) takes `sndr` to 71.6 to 74.3 dB on all 80 draws.
The noise terms per corner, the stable input range and the plots are in
the datasheet (`doc/datasheet.md`); the overload case in
`doc/overload.md`.

`signoff/int1.toml`: SIGNOFF PASS. DRC clean in KLayout and Magic, LVS
matched for `int1` and `ota1`, planted fault 3 caught. On the extracted
`int1` alone, `int1_settle` is 88.4, 107.4, 114.8 and 86.0 ns at tt,
ss_cold, ss_hot and ff_hot (limit 160 ns, steps 0.4967 to 0.4990 V), and
the project's row `int1_drift` (x1's drift per cycle at zero input, at most
0.5 mV) reads 0.061, 0.059, 0.070 and 0.071 mV. The drawing before this
head drifted by 4.6 to 6.3 mV a cycle (`doc/couplings.md`).

The whole modulator with `int1` extracted (fingers merged), `dc` over 120
cycles from 16.5 cycles after reset. "Overlap" is the worst overlap between
the y values that one comparator decided low and those it decided high, a
check of the decisions that its own offset does not enter. "Run time" is
the wall time of the run, one ngspice thread among eight runs on eight
cores, which is about its CPU time.

| corner, input | err_pct | swing_v | sampled swing | wrong decisions (worst, mV) | overlap (mV) | latch_upsets | run time (s) |
|---|---|---|---|---|---|---|---|
| tt, -70 % | 0.00 % | 0.356 V | 0.218 V | 0 (0) | 0.0 | 0 | 488 |
| tt, 0 | 0.00 % | 0.081 V | 0.081 V | 0 (0) | 0.0 | 0 | 463 |
| tt, +70 % | 0.21 % | 0.393 V | 0.207 V | 0 (0) | 0.0 | 0 | 441 |
| tt, -70 %, draw 1 | 0.21 % | 0.354 V | 0.164 V | 0 (50) | 0.0 | 0 | 380 |
| tt, -70 %, draw 2 | 0.21 % | 0.390 V | 0.215 V | 3 (79) | 0.0 | 0 | 355 |
| tt, +70 %, draw 1 | 0.42 % | 0.386 V | 0.210 V | 0 (24) | 0.0 | 0 | 357 |
| tt, +70 %, draw 2 | 0.42 % | 0.329 V | 0.173 V | 0 (33) | 9.0 | 0 | 348 |
| ss_cold, -70 % | 0.21 % | 0.293 V | 0.213 V | 0 (0) | 0.0 | 0 | 484 |
| ss_cold, 0 | 0.00 % | 0.054 V | 0.054 V | 0 (0) | 0.0 | 0 | 418 |
| ss_cold, +70 % | 0.00 % | 0.288 V | 0.192 V | 0 (1) | 0.0 | 0 | 561 |
| ss_hot, -70 % | 0.00 % | 0.336 V | 0.186 V | 0 (4) | 0.0 | 0 | 424 |
| ss_hot, 0 | 0.00 % | 0.022 V | 0.022 V | 0 (0) | 0.0 | 0 | 420 |
| ss_hot, +70 % | 0.00 % | 0.319 V | 0.199 V | 0 (7) | 0.0 | 0 | 419 |
| ff_hot, -70 % | 0.00 % | 0.396 V | 0.209 V | 0 (0) | 0.0 | 0 | 370 |
| ff_hot, 0 | 0.00 % | 0.036 V | 0.035 V | 0 (0) | 0.0 | 0 | 372 |
| ff_hot, +70 % | 0.21 % | 0.371 V | 0.190 V | 0 (0) | 0.0 | 0 | 361 |

At the four corners every averaged code is within one code in 120 of the
ideal (0.21 % of span at most; `track_tt` and `track`, limit 1 %, met), and
every decision agrees with y within 7 mV of the ideal threshold, with no
overlap and no latch turned between decision and logic. Before the
mirrored `int1` the codes ran 2 to 6 low in 120 (up to 1.25 % at ff_hot,
-70 %). On the two mismatch draws (rows `track_mc` and `swing_mc`, met) the
comparators carry their untrimmed random offsets (a sigma of 32 to 41 mV
referred to y): draw 2 at -70 % decided three times up to 79 mV against the
ideal threshold with no overlap, and draw 2 at +70 % shows an overlap of
9 mV; those are the comparators' offsets, and the codes stay within half a
code of ideal (0.42 %).

Other rows at tt, ss_cold, ss_hot and ff_hot:

| row | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| ota1 gain, worst of rest, ±0.3 and ±0.6 V output (dB) | 72.9 | 70.8 | 67.1 | 72.9 | >= 60 |
| ota1 gain at rest (dB) | 74.1 | 72.6 | 72.2 | 74.3 | |
| ota1 phase margin, worse phase (deg) | 77.1 | 73.4 | 82.0 | 74.5 | >= 60 |
| ota1 CMFB phase margin (deg) | 91.3 | 97.5 | 93.6 | 90.0 | >= 45 |
| ota2 gain, worst over the swing (dB) | 66.4 | 66.0 | 64.3 | 65.5 | |
| ota2 phase margin (deg) | 83.1 | 80.0 | 89.5 | 81.2 | >= 60 |
| ota2 CMFB phase margin (deg) | 91.2 | 103.3 | 98.6 | 89.3 | >= 45 |
| `settle`, extracted `int1` with the top's wire loads (ns) | 77.2 | 104.2 | 105.9 | 71.4 | <= 160 |
| `settle` step (V, bench demands 0.49 to 0.51) | 0.4966 | 0.4970 | 0.4969 | 0.4961 | |
| `startup` t_us | 0 | 0 | 0 | 0 | <= 20 |
| x1 common mode off VCM at the end of `startup` (mV) | 8.7 | 12.6 | 12.5 | 7.6 | 25 |
| `noise`, stretch row (µVrms, estimate from .noise) | 28.6 | 23.5 | 29.7 | 32.6 | <= 25 |

Power at tt is 0.425 mW (limit 1.1 mW). The routed DWA logic (bench
`flow`) has 1.36 ns of setup slack and 0.136 ns of hold slack at the slow
and fast corners with a 5 % derate, and no routing violation. Faults: the
DWA pointer fault fails `logic_bench` (2704 mismatches); with VCM and the bias reference swapped on ota1's CMFB
refresh caps, the output common mode in `ota1_ac` leaves VCM, the bench
prints no gain, and `ota1_gain` fails at every corner, which signoff counts
as caught.

Outside CI (`make crossings`, 2026-12-25, on this drawing; `make mismatch`,
2026-12-24): `settle`, `drift` and `ota1_ac` hold their rows at the seven
extra corners (settling 59.8 to 91.2 ns, steps 0.4959 to 0.4970 V, drift
0.055 to 0.088 mV a cycle, ota1 gain 67.0 to 74.1 dB; document "Crossings:
corners outside the sign-off"), and each comparator's untrimmed offset
referred to y has a sigma of 32.1 to 40.6 mV over 20 draws (document
"Comparator offsets over mismatch").

## Runtime (review findings R4, R16 and R22)

CI is budgeted in CPU time (user plus sys of `time bash .ci/run`), since a CI
machine may have 2 cores: at most 150 CPU-minutes.

| run (this machine, 8 cores) | wall | CPU (user + sys) |
|---|---|---|
| `.ci/run` of commit 3ef3443, clean clone, empty HOME, machine otherwise idle (2026-12-24): int1 SIGNOFF PASS, ullshaper SIGNOFF OPEN, exit 0 | 87 min 57 s | 567.9 min |
| `signoff run signoff/ullshaper.toml` of this head's work tree before its last bench change, three other `startup` runs beside it (its own `startup` at tt aborted, see design failures) | 25 min 19 s | 168.4 min |
| `.ci/run` of commit ff735b5, clean clone, empty HOME, machine otherwise idle (2026-12-24): make test 88 passed, int1 SIGNOFF PASS, ullshaper SIGNOFF OPEN (spec 1214 s, faults 102 s), exit 0 | 22 min 38 s | 156.0 min |
| `.ci/run` of commit d55fe53, clean clone, empty HOME (2026-12-25): as below, but planted fault 2's patch no longer applied to the redrawn `ota1` (faults ERROR, exit 1) | 21 min 18 s | 153.3 min |
| `.ci/run` of commit 8756c0e, clean clone, empty HOME, machine otherwise idle (2026-12-25): make test 88 passed, int1 SIGNOFF PASS, ullshaper SIGNOFF OPEN (spec 1452 s, faults 130 s), exit 0; the same figures as the run of d55fe53 (values.csv identical), each simulation 10 to 25 % slower | 27 min 0 s | 189.3 min |
| `.ci/run` of commit e801e6a, clean clone, empty HOME, machine otherwise idle (2026-12-25): make test 115 passed, int1 SIGNOFF PASS, ullshaper SIGNOFF PASS (spec 1333 s, faults 287 s), exit 0; the model, its post script on `dc`, planted fault 1 and the flow added | 27 min 55 s | 188.6 min |

Run time of each simulation in the `.ci/run` of e801e6a (wall time of one
thread among eight runs on eight cores, about its CPU time):

| bench | runs | each (s) | total (CPU-min) |
|---|---|---|---|
| `dc`, 4 corners x 3 inputs | 12 | 361 to 561 | 87.0 |
| `dc`, 2 draws x 2 inputs at tt | 4 | 348 to 380 | 24.0 |
| `dc` post script (model, agreement) | 16 | 7 to 10 | 2.3 |
| `startup` | 4 | 451 to 578 | 33.6 |
| `model`, 4 corners x 20 draws | 80 | 6 to 10 | 9.9 |
| planted fault 1 (`model` again, 80 runs, after `make extracted`) | 80 | 6 to 9 | 9.2 |
| `ota1_ac` (extracted ota1) | 4 | 73 to 93 | 5.8 |
| `ota2_ac`, `settle`, `noise` | 12 | 34 to 55 | 8.5 |
| planted fault 2 (`ota1_ac` at 4 corners) | 4 | 69 to 79 | 4.9 |
| `flow` (ORFS on 2 threads, then OpenSTA) | 1 | 71 | about 1.6 |
| `int1.toml` (DRC, LVS, PEX, `settle` and `drift` at 4 corners, fault 3) | | | under 2 (wall) |

The 150 CPU-minute budget is not met (key `ci_cost` in `signoff/pending`).
The 16 `dc` runs are most of it; the model's rows and planted fault 1 add
about 19 CPU-minutes, within the architecture's estimate of 28, and the
flow and the post script 4 more. The machine's speed moves the total by
about a fifth between runs: the run of 8756c0e took 189.3 CPU-minutes
without the model, and that of d55fe53, half an hour before it, 153.3 for
nearly the same work. `startup` runs on the default sparse solver, since
KLU crawled after the supply ramp at tt (design failures, "startup: KLU
crawled after the supply ramp at tt"). `.option bypass=1` would save about
a fifth of `dc` but moved the averaged code at +70 % by one in 120 at each
corner, so it is not taken. On a 2-core machine the whole run takes about
half its CPU time in wall time (about 95 minutes for this run), inside
CI's 120 minutes.

## Blocks

One leaf cell a file in `ip/`, hand-written SPICE on sky130_fd_pr devices,
with junction areas; sizes are explained beside the devices. `int1`, with
`ota1` inside, is drawn by `layout/int1.py` and simulated extracted
(capacitance) in every bench; the other cells carry estimated wire loads.
The benches simulate Magic's netlist of `int1` with the fingers of each
device folded back into one device of the summed width and nf, as the
schematic writes it, and every parasitic capacitor kept (`make extracted`
runs `layout/merge_fingers.py`). It has 102 transistors in place of 240 and
takes about a fifth less CPU time in a whole-circuit run.

| cell | what it is |
|---|---|
| `ota1` | NMOS-input (lvt) folded cascode with regular-Vt PMOS sources and cascodes, fully differential, switched-capacitor CMFB; about 181 µA |
| `int1` | first integrator: `ota1`, Cs1 = 4 Cu, 4 DAC units Cu, Ci1 = 8 Cu per side (Cu = 375 fF cap_mim_m3_1), bottom-plate sampling, reset across Ci1; each DAC unit reaches VREFP through a PMOS and VREFN through an NMOS, sized with the PMOS-led Cs1 switch for one time constant |
| `ota2`, `int2` | the same OTA at a quarter of the current; Cs2 = Ci2 = 250 fF |
| `qsum` | one comparator's passive summing network, Cq x (1, 4, 2, 1), Cq = 25 fF; top plates reset to VCM on p1 and sampled as it falls, bottom plates on u, x1, x2 and the taps until p1d falls and on VCM after, so the comparator decides on driven caps |
| `cmp` | StrongARM comparator and NAND SR latch, preset to code 2 by RST_N |
| `ladder` | res_high_po ladder, 8 equal segments from VREFP to VREFN |
| `bias` | IBIAS (10 µA in) mirrored to the two OTAs' references |
| `clkgen` | non-overlapping two-phase clock with delayed phases p1d, p2d, p2r (phi2dac) and the comparator strobe lat |
| `dacdrv` | DAC gate driver: a_i = sel_i and p2r, b_i = not sel_i and p2r, break-before-make; a fifth leg gives p2c for int1's Cs1 switches with the same delay |
| `ullshaper` (top) | wires the blocks; holds the DWA logic (`rtl/dwa.sv`) as d_cosim with its bridges |

The DWA pointer (`rtl/dwa.sv`, synthesisable SystemVerilog) selects the n
units from the pointer on and moves the pointer by n on each rising lclk
(phase 1); reset is asynchronous and released on the second lclk edge, with
sel = 0011 and DOUT = 2 while in reset. `rtl/dwa_cosim.sv` wraps it for
ngspice's d_cosim with Icarus (one input and one output vector).

The layout of `int1` (158 x 153.5 µm) is one half and its mirror about the
array's vertical axis, drawn by `layout/int1.py` with every route written
out (no router). From the top: the 5 x 6 units of each half (Cs1, the four
DAC units and Ci1 of one side inside a ring of shorted dummies, the rows
above and below cut to 4.6 µm); a channel of met2 tracks where the
bottom-plate lines meet the switches; the switch row (NMOS outside, PMOS in
one well across the axis); a bus of met2 tracks for the clocks, the DAC
gate lines and the references; and `ota1` along the bottom, centred on the
same axis, its input pair (32 fingers a side) and output sinks in ABBA order
between dummies, its two branches mirrored. Each net leaves its strip of
devices in its own met3 column, up to the channel or down to the bus. Every
clock runs on one track whose two halves mirror, so it couples alike onto
the two top-plate islands; the strap that brings the top plates down
crosses the channel over a VCM-tied met3 shield (couplings in
`doc/couplings.md`). The script checks that no two nets' routes meet before
it writes the GDS. The picture `doc/int1_layout.png` is written by
`layout/int1.py` (`$PYTHON_EXE layout/int1.py build/layout/int1.gds
doc/int1_layout.png`).

![int1 layout](doc/int1_layout.png)

## Model of errors and noise

`model/modulator.py` clocks the architecture's loop once a sample, in
volts, with every error term of the circuit; `model/params.py` simulates the
blocks that size those terms, at the corner and mismatch draw that sign-off
hands over; `model/spectrum.py` measures SNDR and SFDR. The command bench
`model` (`model/bench.py`) joins them, once for each corner and draw.

| term | how the model takes it | from |
|---|---|---|
| finite gain | charge balance at each summing node, with Cs, the DAC units and the node's parasitic; ota1's incremental gain falls with its output (its summing node sits at the integral of 1/A over the output) | `ota1` held at 0, ±0.3 and ±0.6 V differential output (the swing points of `ota1_ac`), `ota2` at rest, both in their integration-phase networks |
| settling | a fraction exp(-t/tau) of each step left at the phase's end: integration from the OTA's closed-loop crossover, sampling from the switches' Ron x Cs | the same OTA decks; the input gates and top-plate switches copied from `int1` and `int2` |
| coefficients and DAC units | Cs1, Ci1, the four DAC units (each side), Cs2, Ci2 and the summing weights as ngspice evaluates each cap_mim_m3_1 at the draw, plus the extracted wiring between plates | `int1` as drawn, `int2`, four `qsum` |
| DAC mismatch with DWA | each unit's capacitance, rotated by the pointer of `model/dwa.py` (the logic's) | as above |
| comparator offsets | each comparator's trip point (untrimmed), referred to y through its own summing network, with its threshold weight | the four comparators by successive approximation |
| input offset | x1's drift a cycle over b1 (for agreement) | the drift bench on the drawn `int1`, four cycles |
| 8kT/Cs | white, at each integrator's input, at the corner's temperature | Cs1, Cs2 above |
| ota1 thermal and flicker | seeded sequences sized from .noise of the summing node, referred to the input by (Cs1 + DAC + island)/Cs1 (about 2); flicker 1/f from 10 Hz | .noise of `ota1` in its network: estimates from .noise, since ngspice has no periodic noise analysis |
| swing limits | both states clipped at the OTAs' output limits (overload) | each OTA's output held beyond reach |

The SNDR record is 2^18 samples of a 6.5 kHz sine at -3.5 dBFS (k prime
cycles, 7-term Blackman-Harris window); the 1/f noise that the window's DC
lobe hides (below 63 Hz) is added from its known density. Over 20 noise
seeds with the mismatch held, the SNDR of one record scatters by 0.14 dB
(tt parameters, pytest case `noise_cases.json`). SFDR is read on 2^16
samples at -6 dBFS. The noise seed of a run is its mismatch seed. A run
took 6.0 to 9.6 s on one thread, ngspice included, in the `.ci/run` of
e801e6a (7.6 to 8.9 CPU-seconds measured with `time` at ss_hot).

`model/agree.py`, the post script of `dc`, simulates the blocks again in
the run's own folder at the same corner (with `ota1` carved from the
extracted `int1`, which is how that run's netlist holds it), runs the model
over the same cycles 19 to 138 after a reset released after cycle 2, and
prints `diff_pct`. Planted fault 1 (`tests/faults/dac_unit_small.patch`)
draws DAC unit 0 of `int1` 25 % small, and types it so in the schematic so
that LVS still matches; the model reads the small unit from the
extraction. `make overload` runs the overload case on the model at every
corner and draw and on transistors at tt (`doc/overload.md`). `make
datasheet` writes the datasheet's plots (`doc/plots.py`).

## Set-up commands

    make sim     # the modulator at typical: +70 % DC and a short sine, codes and swings
    make test    # what CI runs before sign-off: the logic build and the pytest suite

`make layout` draws `int1` (GDS into `build/layout/`), `make signoff` runs
the whole sign-off of `signoff/ullshaper.toml`, and `.ci/run` does what CI
does (installs the Python packages, `make test`, `make extracted`, then
`signoff run` on each configuration in `signoff/`: `ullshaper.toml`, kind
models, and `int1.toml`, kind analog, with DRC, LVS, the extracted
settling row and the drift row `int1_drift`). Outside CI, `make mismatch` runs `quant` on 20 fixed-seed
mismatch draws at tt and prints each comparator's untrimmed offset, and
`make crossings` runs each block's shortest bench at the corners outside CI
(`benches/crossings.toml`), `make overload` runs the overload case on the
model at every corner and draw and on transistors at tt, and `make
datasheet` writes the datasheet's plots (it needs matplotlib).

The project needs these tools on the machine: ngspice (45, with XSPICE and
the Icarus shim for d_cosim), Icarus Verilog, GNU make, Python 3 with pytest
and numpy (matplotlib for the plots), Magic, netgen and KLayout with its
Python module (`$PYTHON_EXE`), the stock OpenROAD flow (`$FLOW_HOME`, for
the DWA logic's flow), the SKY130 kit under `$PDK_ROOT` (sky130A), and
**signoff**, the project's sign-off command. signoff judges every row of the locked specification; its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

## Design notes: where the build departs from the plan, and why

- **Comparator strobe.** lat is high from about 4 ns to about 8 ns after
  phase 1 falls (tt), not to 25 ns: a latched StrongARM left high through the
  quiet part of phase 2 flipped in ngspice's large time steps. The decision is
  held by the static SR latch. lat rises about 2 ns after p1d, so that the
  summing networks' bottom plates have settled on VCM.
- **Quantizer: top-plate sampling.** The plan samples y on the summing
  caps' bottom plates on p1d; that left the top plates floating with a few
  fF from p1d to the decision, and the switches' level-dependent charge and
  the kickback moved decisions by up to about 100 mV in y. `qsum` now
  samples on its top plates as p1 falls and drives every bottom plate to
  VCM from p1d, so the comparator decides on 200 fF of driven capacitance
  and the switch charge at the sampling instant is common mode; see
  `doc/failures.md`.
- **Input and DAC charge together.** int1's Cs1 bottom plates go to VCM on
  p2c, a dacdrv leg with the DAC legs' delay, and each DAC unit has one
  device a reference, so the charges arrive with one time constant. The net
  charge b1 (u - v) still reaches the summing node faster than the OTA can
  follow and is fed through Ci1 onto the lightly loaded output: x1 moves
  first by about half of its step, the wrong way (bench `spike`).
- **Co-simulation re-drive.** `rtl/dwa_cosim.sv` sends each new output value
  once more, 1 ns after the event (sel after any input change, DOUT after
  lclk), because ngspice's d_cosim can lose an output event when it rejects
  an analog step after Icarus has moved on. DOUT is valid from 2 ns after
  lclk in co-simulation. The RTL (`rtl/dwa.sv`) is not affected.
- **Clock source and time steps.** The benches that clock the whole
  circuit drive CLK from a PWL that repeats from the quiet part of phase 2.
  ngspice-45's `PULSE` lost its end-of-rise breakpoint about one rise in
  ten, and the one long step that followed turned held SR latches
  (simulator hazard; design failures, entry "Whole circuit: held latches
  turned at the clock's edges"). `benches/decisions.inc` adds time points
  over each decision, timed by the circuit's own p1d and lat through
  bench-only XSPICE gates: every 0.2 ns from p1d's fall until lat rises,
  every 0.1 ns for 2 ns of regeneration, every 0.5 ns until 2 ns after lat
  falls. Without them ngspice took lat's edges or the StrongARM's
  regeneration in one step whose error chose or turned the decision. `dc`
  runs at reltol 2e-3 with a 40 ns maximum step; `.option bypass=1` was
  measured (22 % less CPU time) and not taken, since it moved the averaged
  codes. `startup` keeps damped trapezoidal integration (xmu 0.2) and adds
  points for 4 ns after each clock rise, where the logic answers lclk: without
  them d_cosim fell behind during the supply ramp and the run at tt aborted.
- Every failure met, with its cause and fix: `doc/failures.md`. Each
  design-review finding, its severity, fix and the test or run that covers
  it: `doc/design_review.rst`.

## Layout of the project

| folder | what |
|---|---|
| `ip/` | one leaf cell a file, and the top `ullshaper.spice` |
| `benches/` | plain ngspice decks: `dc`, `ota1_ac`, `ota2_ac`, `settle`, `settle_int1`, `drift`, `startup`, `noise` (rows); `quant`, `clkgen`, `cosim`, `spike`, `sine`, `overload` (design and review benches); `decisions.inc` (time points over each decision); `crossings.toml` and `offsets.py` |
| `layout/` | `int1.py`, the klayout.db script that draws `int1`; `merge_fingers.py`, which folds the fingers of Magic's netlist of `int1` back into devices; `couplings.py`, which reads each clock and DAC line's coupling onto the top plates from Magic's netlist |
| `rtl/` | the DWA logic and its co-simulation wrapper |
| `flow/` | the DWA logic through the stock OpenROAD flow and OpenSTA at the slow and fast corners (`run.sh`, the command bench `flow`) |
| `model/` | the ideal loop (`loop.py`), the DWA pointer (`dwa.py`), the model of errors and noise (`modulator.py`), its block simulations (`params.py`), SNDR and SFDR (`spectrum.py`), the sign-off bench `model` (`bench.py`), the dc post script (`agree.py`) and the overload case (`overload.py`) |
| `signoff/` | `ullshaper.toml` (kind models), `int1.toml` (kind analog), the locked limits copies, `pending` |
| `tests/` | pytest, its inputs (`cases/`), the Icarus bench of the logic (`tests/rtl/`), the planted faults (`faults/*.patch`) |
| `doc/` | `datasheet.md`; `design_review.rst`, `failures.md`, `offsets.md` (comparator offsets over 20 draws), `crossings.md` (the corners outside CI), `couplings.md` (lines onto the top-plate islands), `overload.md`; the plots written by `plots.py` (`make datasheet`) and `int1_layout.png` |
