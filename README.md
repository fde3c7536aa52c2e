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

The head does not pass its sign-off. In the `.ci/run` of commit `004331c`
on a clean clone (2026-12-23), `signoff/int1.toml` ended **SIGNOFF PASS**:
DRC clean in KLayout and Magic, LVS matched for `int1` and `ota1`, planted
fault 3 caught, and `int1_settle` on the extracted `int1` alone 92.7, 113.3,
114.7 and 89.3 ns at tt, ss_cold, ss_hot and ff_hot (the same figures as
`signoff sim signoff/int1.toml settle --corner tt,ss_cold,ss_hot,ff_hot`).
In the same run the whole modulator, with `int1` extracted, misses rows that
the first landing met. The `dc` points that had finished when this was
written:

| corner, input | err_pct | swing_v | sampled swing | wrong decisions (worst, mV) |
|---|---|---|---|---|
| tt, -70 % | 1.04 % | 0.356 V | 0.184 V | 4 (103) |
| tt, 0 | 0 % | 0.329 V | 0.221 V | 10 (118) |
| tt, +70 % | 0.21 % | 0.433 V | 0.396 V | 3 (624) |
| ss_cold, -70 % | 0.83 % | 1.629 V | 1.604 V | 9 (1635) |
| ss_cold, 0 | 0.42 % | 0.266 V | 0.253 V | 21 (271) |
| ss_cold, +70 % | 0.42 % | 0.979 V | 0.971 V | 11 (1649) |
| ss_hot, -70 % | 0 % | 0.433 V | 0.236 V | 3 (158) |
| ss_hot, 0 | 0.21 % | 0.282 V | 0.207 V | 9 (156) |
| ss_hot, +70 % | 0 % | 0.482 V | 0.474 V | 3 (507) |
| ff_hot, -70 % | 0.42 % | 0.456 V | 0.344 V | 32 (314) |
| ff_hot, 0 | 0.21 % | 0.588 V | 0.357 V | 29 (323) |
| ff_hot, +70 % | 0.21 % | 0.431 V | 0.300 V | 25 (273) |

So track_tt, track and swing fail (limits 1 % of span and 0.6 V). Power at
tt is 0.433 mW. Before the DAC switches and the drawn `int1` came in, the
same deck at tt, +70 % (schematic `int1` of commit c39d8d2, private run
build/lead/dc_tt) gave err_pct 0.21 %, swing_v 0.377 V, sampled swing
0.166 V and no wrong decision. With the schematic `int1` of this head (new DAC
switches, `signoff sim ... dc --corner tt --at dcin=-0.7 --schematic`, run
build/lead/dc_sch) the tt, -70 % point gives err_pct 0 %, swing_v 0.362 V,
sampled swing 0.217 V and one wrong decision (335 mV), against 1.04 % and
four in the extracted run. The cause of the wrong decisions is not found
yet; decisions wrong by more than 1 V point at the
numerical latch flips of `doc/failures.md` as much as at the circuit.

Benches on the schematic `int1` at tt, ss_cold, ss_hot and ff_hot (runs
under build/benches, before the layout keys): ota1 gain 69.0, 68.1, 65.5 and
69.2 dB; worse-phase margins ota1 74.9, 75.9, 79.1 and 71.5 deg (CM 88.3,
94.5, 92.7 and 87.5), ota2 81.8, 86.2, 87.0 and 78.0 deg (CM 91.3, 100.2,
95.6 and 89.5); `settle` 72.2, 99.2, 100.5 and 64.8 ns; `startup` t_us 0 at
every corner; `noise` (stretch) 28.6, 23.3, 29.7 and 32.8 µVrms.

## Runtime (review findings R4 and R16)

CI is budgeted in CPU time (user plus sys of `time bash .ci/run`), since a CI
machine may have 2 cores: at most 150 CPU-minutes on a machine as slow as the
one that took 239 CPU-minutes for commit 83864de.

| run (this machine, 8 cores, 2026-12-23) | wall | CPU (user + sys) |
|---|---|---|
| `.ci/run` of 83864de, clean clone, with other work on the machine; one `dc` run hit its 20-minute time-out | 34 min 37 s | 146.6 min |
| the same, second run, also under load; its four `settle` runs were cut short | 36 min 13 s | 169.0 min |
| `.ci/run` of 004331c: not measured to its end (the session stopped during its `dc` runs) | — | — |

- One `dc` point (tt, +70 %) of the schematic int1 at the deck's earlier
  tolerance: 415 CPU-seconds; at reltol 2e-3 with a 40 ns maximum step
  263 CPU-seconds (private runs under build/lead/tol).
- With the extracted int1 every `dc` point costs about twice that (over
  9 CPU-minutes in the CI run of this head), which the budget does not
  absorb: the 150 CPU-minute budget is not met (see `signoff/pending`, key
  `ci_cost`).
- `startup` 141 to 152 CPU-seconds a run, `settle` 45 to 49, the AC benches
  40 to 67, `noise` 19 to 25 (schematic int1, runs under build/benches).

## Blocks

One leaf cell a file in `ip/`, hand-written SPICE on sky130_fd_pr devices,
with junction areas; sizes are explained beside the devices. `int1`, with
`ota1` inside, is drawn by `layout/int1.py` and simulated extracted
(capacitance) in every bench; the other cells carry estimated wire loads.

| cell | what it is |
|---|---|
| `ota1` | NMOS-input (lvt) folded cascode, fully differential, switched-capacitor CMFB; about 186 µA |
| `int1` | first integrator: `ota1`, Cs1 = 4 Cu, 4 DAC units Cu, Ci1 = 8 Cu per side (Cu = 375 fF cap_mim_m3_1), bottom-plate sampling, reset across Ci1; each DAC unit reaches VREFP through a PMOS and VREFN through an NMOS, sized with the PMOS-led Cs1 switch for one time constant |
| `ota2`, `int2` | the same OTA at a quarter of the current; Cs2 = Ci2 = 250 fF |
| `qsum` | one comparator's passive summing network, Cq x (1, 4, 2, 1), Cq = 25 fF, bottom plates sampled on p1d, reset to VCM on p2r |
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

The layout of `int1` (159 x 159 µm): `ota1` along the top, its input pair
(32 fingers a side) and output sinks in ABBA order between dummies; the
switches in one row below it; the 32 units of Cs1, DAC and Ci1 in a 10 x 6
array with a ring of dummy units, both sides from one pattern. The picture
`doc/int1_layout.png` is written by `layout/int1.py` (`$PYTHON_EXE
layout/int1.py build/layout/int1.gds doc/int1_layout.png`).

![int1 layout](doc/int1_layout.png)

## Set-up commands

    make sim     # the modulator at typical: +70 % DC and a short sine, codes and swings
    make test    # what CI runs before sign-off: the logic build and the pytest suite

`make layout` draws `int1` (GDS into `build/layout/`), `make signoff` runs
the whole sign-off of `signoff/ullshaper.toml`, and `.ci/run` does what CI
does (installs the Python packages, `make test`, `make layout`, then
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

- **Comparator strobe.** lat is high from about 3 ns to about 8 ns after
  phase 1 falls (tt), not to 25 ns: a latched StrongARM left high through the
  quiet part of phase 2 flipped in ngspice's large time steps. The decision is
  held by the static SR latch.
- **Quantizer decisions (open).** The summing caps float on the comparator
  inputs from p1d falling until the decision, and the opening switches'
  level-dependent charge and the kickback move decisions by up to about
  100 mV in y (bench `quant`). Keeping the u, x1 and tap caps driven until
  p2r cured it in `quant` but made the whole circuit decide wrongly at
  ss_hot and ff_hot, so the cell is as before; see `doc/failures.md`.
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
- **Time steps.** `dc` and `startup` run at reltol 2e-3 with a 40 ns maximum
  step (a third to a half less CPU time at the same figures); looser
  settings let held latches flip numerically. `quant` puts breakpoints every
  0.2 ns around each decision for the same reason.
- Every failure met, with its cause and fix: `doc/failures.md`. Each
  design-review finding, its severity, fix and the test or run that covers
  it: `doc/design_review.rst`.

## Layout of the project

| folder | what |
|---|---|
| `ip/` | one leaf cell a file, and the top `ullshaper.spice` |
| `benches/` | plain ngspice decks: `dc`, `ota1_ac`, `ota2_ac`, `settle`, `settle_int1`, `startup`, `noise` (rows); `quant`, `clkgen`, `cosim`, `spike`, `sine` (design and review benches); `crossings.toml` and `offsets.py` |
| `layout/` | `int1.py`, the klayout.db script that draws `int1` |
| `rtl/` | the DWA logic and its co-simulation wrapper |
| `model/` | the ideal loop of the architecture (`loop.py`) and the DWA pointer (`dwa.py`); the model of errors and noise is not built yet |
| `signoff/` | `ullshaper.toml` (kind models), `int1.toml` (kind analog), the locked limits copies, `pending` |
| `tests/` | pytest, the Icarus bench of the logic (`tests/rtl/`), `faults/*.patch` |
| `doc/` | `design_review.rst`, `failures.md`, `crossings.md`, `int1_layout.png` |
