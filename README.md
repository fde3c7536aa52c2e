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

The head does not pass its sign-off: the whole modulator misses rows
`track_tt`, `track`, `swing` and `track_mc`, and `int1_settle` gives no value
at ff_hot, each listed with its figures in `signoff/pending`. Figures below
are from the `.ci/run` of commit 3ef3443 (see Runtime) unless a line
names another run; the commit after it changes only this file and the
reasons in `signoff/pending`.

`signoff/int1.toml` (run build/int1_signoff, with ota1's regular-Vt PMOS):
DRC clean in KLayout and Magic, LVS matched for `int1` and `ota1`, planted
fault 3 caught, and `int1_settle` on the extracted `int1` alone 89.2,
110.0, 112.1 and 86.6 ns at tt, ss_cold, ss_hot and ff_hot (limit 160 ns).

The whole modulator with `int1` extracted, `dc` (120 cycles after 24):

| corner, input | err_pct | swing_v | sampled swing | wrong decisions (worst, mV) | latch_upsets |
|---|---|---|---|---|---|
| tt, -70 % | 0.21 % | 0.309 V | 0.219 V | 0 (4) | 8 |
| tt, 0 | 0.21 % | 0.303 V | 0.216 V | 0 (2) | 5 |
| tt, +70 % | 2.08 % | 0.348 V | 0.221 V | 0 (6) | 5 |
| ss_cold, -70 % | 0.21 % | 0.509 V | 0.509 V | 1 (1158) | 11 |
| ss_cold, 0 | 1.04 % | 0.519 V | 0.326 V | 6 (839) | 14 |
| ss_cold, +70 % | 2.08 % | 0.969 V | 0.954 V | 6 (3088) | 10 |
| ss_hot, -70 % | 0.62 % | 0.332 V | 0.183 V | 0 (9) | 0 |
| ss_hot, 0 | 0.42 % | 0.300 V | 0.213 V | 0 (10) | 0 |
| ss_hot, +70 % | 0.42 % | 0.474 V | 0.413 V | 1 (399) | 0 |
| ff_hot, -70 % | 1.04 % | 0.371 V | 0.201 V | 0 (12) | 0 |
| ff_hot, 0 | 1.04 % | 0.333 V | 0.216 V | 0 (17) | 0 |
| ff_hot, +70 % | 0.62 % | 0.372 V | 0.197 V | 0 (13) | 0 |

Mean code against the ideal one, in codes over the 120 cycles: tt +1, -1,
-10; ss_cold -1, -5, -10; ss_hot -3, -2, -2; ff_hot -5, -5, -3 (at -70 %,
0, +70 %). One code in 120 is 0.21 % of span; the limit is 1 %.

Why the codes run low. Private runs that saved every comparator
(build/pgA, extracted `int1`, and build/pgB, schematic, both tt, +70 %)
show that the DAC applied the comparators' decisions and the loop's charge
balanced on them (decisions averaged 3.383 and 3.408 against the ideal
3.400), but a comparator's SR latch, holding its decision, turned 7 and 10
times in one long time step across the clock's rising edge, before the
logic read it; DOUT and the DWA pointer then took the turned
word. latch_upsets in the table counts the cycles whose DOUT differs from
the count of the decision before it: 5 to 14 at tt and ss_cold, none at
ss_hot and ff_hot. Turns go both ways, so at -70 % and 0 at tt they
largely cancel; at ss_hot (up to 3 codes low) and ff_hot (up to 5) the
error is in the decisions themselves, cause not found. It is a numerical
fault of ngspice's time steps, not cured yet (design failures, entry
"Whole circuit: held latches turned at the clock's edges"). At ss_cold
the decisions themselves are also about 2 % low at +70 % (x1 moves 8.4 mV
a cycle less than b1 (u - v)), cause not found, and 1 to 6 decisions in
120 are wrong with thermometer codes out of order, which takes x2 to 0.97 V
at +70 %; so swing fails there.

Rows `track_mc` and `swing_mc` (`dc` at -70 % and +70 % on 2 fixed-seed
mismatch draws at tt): err_pct 5.00 and 2.92 % at -70 %, 5.42
and 2.08 % at +70 %, the codes pulled toward mid-scale (as latch turns at
the clock's edge would pull them: a held 1 turns to 0, a held 0 to 1);
latch_upsets 18 and 17 at -70 %, 20 and 8 at +70 %; swing 0.222, 0.367, 0.348 and 0.337 V; 3, 2, 6 and 0
wrong decisions (54 to 90 mV). So swing_mc holds and track_mc fails.

Other rows at tt, ss_cold, ss_hot and ff_hot: ota1 gain, the worst of rest
and ±0.3 and ±0.6 V differential output, 72.9, 70.8, 67.0 and 72.9 dB,
worse phase margin 77.0, 73.5, 82.0 and 74.5 deg (extracted ota1, `signoff
sim` runs build/ota1_ac_ext_*); ota2 gain 66.4, 66.0, 64.3 and 65.5 dB,
margin 83.1, 80.0, 89.5 and 81.2 deg (runs build/ota2_ac_*);
`settle` (extracted `int1`, with the top's wire loads on x1 and x2) 77.9,
107.1, 104.7 and 70.6 ns, but at ff_hot the step is 0.488 V, outside the
0.49 to 0.51 V the bench demands, so that run counts as no value (the
schematic `int1` steps by 0.497 V at tt; design failures, entry "settle:
step of the extracted int1 short by 2 %"); `startup` t_us 0 at every corner, x1's
common mode 17.0, 15.4, 16.6 and 18.7 mV off VCM at the end (limit 25 mV),
mean code within 0.53 % of span of its ideal, no time reversal; power at tt
0.434 mW; `noise` (stretch row, limit 25 µVrms) 28.4, 23.6, 29.9 and 32.3
µVrms. Faults: the DWA pointer fault fails `logic_bench`. With VCM and the
bias reference swapped on ota1's CMFB refresh caps, the output common mode in
`ota1_ac` sits 0.27 to 0.46 V below VCM, the bench prints no figure, and
`ota1_gain` fails at every corner (faulted half of run build/faults_run).

Outside CI (`make mismatch`, `make crossings`, 2026-12-24): each
comparator's untrimmed offset referred to y has a sigma of 32.1 to 40.6 mV
over 20 draws (document "Comparator offsets over mismatch"), and every block
bench held its rows at the seven extra corners except `settle`, whose step
of the extracted `int1` is 0.4879 to 0.4890 V where capacitors are low
(document "Crossings: corners outside the sign-off").

## Runtime (review findings R4 and R16)

CI is budgeted in CPU time (user plus sys of `time bash .ci/run`), since a CI
machine may have 2 cores: at most 150 CPU-minutes on a machine as slow as the
one that took 239 CPU-minutes for commit 83864de.

| run (this machine, 8 cores, 2026-12-23) | wall | CPU (user + sys) |
|---|---|---|
| `.ci/run` of 83864de, clean clone, with other work on the machine; one `dc` run hit its 20-minute time-out | 34 min 37 s | 146.6 min |
| the same, second run, also under load; its four `settle` runs were cut short | 36 min 13 s | 169.0 min |
| `.ci/run` of 004331c: not measured to its end (the session stopped during its `dc` runs) | — | — |
| `signoff run signoff/ullshaper.toml` of this head before its commit, machine otherwise idle (spec 78 min, faults 11 min) | 89 min 12 s | 540.5 min |
| `.ci/run` of commit 21f98c7, clean clone, empty HOME, machine otherwise idle: int1 SIGNOFF PASS, ullshaper SIGNOFF OPEN, exit 0 | 82 min 26 s | 537.4 min |
| `.ci/run` of commit 3ef3443, clean clone, empty HOME, machine otherwise idle (2026-12-24): make test 16 passed, int1 SIGNOFF PASS, ullshaper SIGNOFF OPEN (spec 4258 s, faults 965 s), exit 0 | 87 min 57 s | 567.9 min |

- One `dc` point (tt, +70 %) of the schematic int1 at the deck's earlier
  tolerance: 415 CPU-seconds; at reltol 2e-3 with a 40 ns maximum step
  263 CPU-seconds (private runs under build/lead/tol).
- With the extracted int1 every `dc` point costs about twice that (over
  9 CPU-minutes in the CI run of 004331c), and the breakpoints every 0.1 ns
  over each decision add about 80 % (7.3 against 4.1 minutes for 64 cycles
  at ss_hot, private runs build/priv11 and priv9): with 8 runs at once
  each `dc` point took about 30 minutes of wall time and over 17 CPU-minutes
  in the run above. The 150 CPU-minute budget is not met (see
  `signoff/pending`, key `ci_cost`); the `dc` and `startup` time-outs are
  60 minutes each. `startup` with its time points over lat's fall and the
  clock's rise took about 28 CPU-minutes a run in `signoff sim` runs with
  nine runs on the machine; in the CI run of 3ef3443 the faults (4 such
  runs with planted fault 2) took 965 s of wall time.
- `startup` 141 to 152 CPU-seconds a run, `settle` 45 to 49, the AC benches
  40 to 67, `noise` 19 to 25 (schematic int1, runs under build/benches).

## Blocks

One leaf cell a file in `ip/`, hand-written SPICE on sky130_fd_pr devices,
with junction areas; sizes are explained beside the devices. `int1`, with
`ota1` inside, is drawn by `layout/int1.py` and simulated extracted
(capacitance) in every bench; the other cells carry estimated wire loads.
The benches simulate Magic's netlist of `int1` with the fingers of each
device folded back into one device of the summed width and nf, as the
schematic writes it, and every parasitic capacitor kept (`make extracted`
runs `layout/merge_fingers.py`). It has 101 transistors in place of 239 and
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

The layout of `int1` (159 x 159 µm): `ota1` along the bottom, its input
pair (32 fingers a side) and output sinks in ABBA order between dummies;
the switches in one row above it; the 32 units of Cs1, DAC and Ci1 in a
10 x 6 array with a ring of dummy units at the top, both sides from one
pattern. A maze router on met3 and met4 joins them; it keeps the DAC lines
and the switch clocks off `ota1` and never runs them beside or over the
integrator's inputs, top plates, bias or references. The picture
`doc/int1_layout.png` is written by `layout/int1.py` (`$PYTHON_EXE
layout/int1.py build/layout/int1.gds doc/int1_layout.png`).

![int1 layout](doc/int1_layout.png)

## Set-up commands

    make sim     # the modulator at typical: +70 % DC and a short sine, codes and swings
    make test    # what CI runs before sign-off: the logic build and the pytest suite

`make layout` draws `int1` (GDS into `build/layout/`), `make signoff` runs
the whole sign-off of `signoff/ullshaper.toml`, and `.ci/run` does what CI
does (installs the Python packages, `make test`, `make extracted`, then
`signoff run` on each configuration in `signoff/`: `ullshaper.toml`, kind
models, and `int1.toml`, kind analog, with DRC, LVS and the extracted
settling row). Outside CI, `make mismatch` runs `quant` on 20 fixed-seed
mismatch draws at tt and prints each comparator's untrimmed offset, and
`make crossings` runs each block's shortest bench at the corners outside CI
(`benches/crossings.toml`).

The project needs these tools on the machine: ngspice (45, with XSPICE and
the Icarus shim for d_cosim), Icarus Verilog, GNU make, Python 3 with pytest,
Magic, netgen and KLayout with its Python module (`$PYTHON_EXE`), the SKY130
kit under `$PDK_ROOT` (sky130A), and **signoff**, the project's sign-off
command. signoff judges every row of the locked specification; its last line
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
| `benches/` | plain ngspice decks: `dc`, `ota1_ac`, `ota2_ac`, `settle`, `settle_int1`, `startup`, `noise` (rows); `quant`, `clkgen`, `cosim`, `spike`, `sine` (design and review benches); `decisions.inc` (time points over each decision); `crossings.toml` and `offsets.py` |
| `layout/` | `int1.py`, the klayout.db script that draws `int1` |
| `rtl/` | the DWA logic and its co-simulation wrapper |
| `model/` | the ideal loop of the architecture (`loop.py`) and the DWA pointer (`dwa.py`); the model of errors and noise is not built yet |
| `signoff/` | `ullshaper.toml` (kind models), `int1.toml` (kind analog), the locked limits copies, `pending` |
| `tests/` | pytest, the Icarus bench of the logic (`tests/rtl/`), `faults/*.patch` |
| `doc/` | `design_review.rst`, `failures.md`, `offsets.md` (comparator offsets over 20 draws), `crossings.md` (the corners outside CI), `int1_layout.png` |
