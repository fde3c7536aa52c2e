# ullshaper: second-order 5-level delta-sigma modulator, SKY130

ullshaper is the analog front end of a microcontroller's precision ADC: a
second-order, 5-level discrete-time delta-sigma modulator in a
low-distortion feed-forward loop, with a feedback DAC of four unit
capacitors rotated by data-weighted averaging (DWA). It runs from a
2.56 MHz clock at OSR 64 for a 20 kHz band and puts out one 5-level code a
clock (0 to 4). A decimation filter is not part of this IP. It is built on
sky130A from the kit's devices; the first integrator `int1` (with `ota1`)
is drawn, and every figure below of the whole circuit uses its extracted
netlist.

Each figure names its source: **model** (the model of errors and noise,
with block parameters simulated at the corner and draw), **schematic**,
**extracted** (the drawn `int1`), or **transistors** (the whole modulator
at transistor level with `int1` extracted and the DWA logic co-simulated).
Unless a line says otherwise, figures come from the `.ci/run` of commit
e801e6a (2026-12-25) on a clean clone (README, section "Runtime").

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | 2.56 MHz, 0/VDD, 50 % duty; phase 1 while high |
| RST_N | in | active low: shorts both integrating capacitors, presets the comparator latches to code 2 and resets the DWA logic, which leaves reset on the second rising CLK edge after RST_N rises |
| INP, INN | in | differential input around VCM; full scale ±0.9 V differential |
| VREFP, VREFN | in | reference, 1.35 V and 0.45 V (±0.9 V differential); feeds the DAC and the threshold ladder |
| VCM | in | 0.9 V, common mode of the input and of both integrators |
| IBIAS | in | 10 µA into the IP |
| DOUT[2:0] | out | code 0 to 4 (code 2 is 0 V), the decision of the cycle before, changing on the logic's clock (phase 1 rising) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | °C |
| CLK | | 2.56 | | MHz |
| VREFP - VREFN | | 0.9 | | V |
| VCM | | 0.9 | | V |
| IBIAS | | 10 | | µA |
| DC input, stable (model, worst of 80 draws) | -86.5 | | +86.5 | % of full scale |
| sine input, stable (model, worst of 80 draws) | | | -1.25 | dBFS |

The sign-off corners are tt (1.8 V, 27 °C), ss at 1.62 V and -40 °C,
ss at 1.62 V and 85 °C (resistors and capacitors high), and ff at 1.98 V
and 85 °C (low). The bench drives every pin through a source impedance:
inputs 100 Ω a side, references and VCM 50 Ω with 100 pF at the pin, CLK
with 1 ns edges through 50 Ω, IBIAS with 10 MΩ in parallel; DOUT is loaded
with 20 fF.

## Performance

Worst figure over the four corners unless said; "draws" are the
fixed-seed mismatch draws.

| parameter | conditions | limit | result | source |
|---|---|---|---|---|
| peak SNDR | -3.5 dBFS, 6.5 kHz, 20 kHz band, worst of 20 draws | >= 78 dB | 78.59 dB (ss_hot, draw 20) | model |
| SFDR | -6 dBFS, DWA on, worst of 20 draws | >= 84 dBc | 84.85 dBc (ss_hot, draw 20) | model |
| averaged code error | 120 cycles at -70 %, 0, +70 % of full scale | <= 1 % of span | 0.21 % (corners), 0.42 % (2 draws at tt) | transistors |
| integrator swing | same runs, either integrator | <= 0.6 V | 0.396 V | transistors |
| agreement | model against transistors, same runs | <= 0.5 % of span | 0.42 % (ff_hot, +70 %) | model, transistors |
| supply power | tt, VDD only | <= 1.1 mW | 0.425 mW | transistors |
| start-up | end of a 10 µs supply ramp to both integrators' common mode within 25 mV of VCM | <= 20 µs | 0 µs | transistors |
| ota1 DC gain | worst of rest, ±0.3 and ±0.6 V output | >= 60 dB | 67.1 dB (ss_hot) | extracted |
| ota1 phase margin | worse of the two phases | >= 60° | 73.4° (ss_cold) | extracted |
| ota1 CMFB phase margin | | >= 45° | 90.0° (ff_hot) | extracted |
| ota2 phase margin | | >= 60° | 80.0° (ss_cold) | schematic |
| ota2 CMFB phase margin | | >= 45° | 89.3° (ff_hot) | schematic |
| int1 settling | 0.5 V step to 0.5 mV, loaded by the next stage | <= 160 ns | 114.8 ns (ss_hot, `int1` alone), 105.9 ns (ss_hot, in the top's bench) | extracted |
| int1 drift | a cycle at zero input (the project's own row) | <= 0.5 mV | 0.071 mV (ff_hot) | extracted |
| DWA logic | self-checking bench, reset test | 0 failures, 0 unknown | 0, 0 | Icarus |
| DWA logic, routed | setup and hold slack at slow and fast corners, 5 % derate; routing violations | >= 0 ns; 0 | 1.36 ns, 0.136 ns; 0 | OpenROAD, OpenSTA |
| peak SNDR, stretch | as peak SNDR | >= 84 dB | 78.59 dB (missed) | model |
| input-referred noise, stretch | all sources of `int1`, 20 kHz band, estimate from .noise | <= 25 µVrms | 23.5 to 32.6 µVrms (missed at 3 corners) | extracted |

Peak SNDR and SFDR at each corner, worst and best of the 20 draws (model):

| corner | SNDR (dB) | SFDR (dBc) |
|---|---|---|
| tt | 79.10 to 81.58 | 85.83 to 94.62 |
| ss_cold | 79.70 to 82.61 | 86.30 to 94.25 |
| ss_hot | 78.59 to 81.10 | 84.85 to 93.90 |
| ff_hot | 78.81 to 80.75 | 87.01 to 94.26 |

The averaged codes of model and transistors are counts in 120 cycles, so
they move in steps of 0.21 % of span; the worst agreement is two counts
(the transistors one count above the ideal code, the model one below).

The peak SNDR over amplitude lies near -2 dBFS (about 82 dB at tt); the
specification reads it at -3.5 dBFS.

## Noise

Noise figures are estimates from .noise. ngspice has no periodic noise
analysis and its devices make no noise in transient, so the model injects
seeded sequences sized from small-signal .noise runs of `ota1` in its
integration-phase network, and the switch noise as 8kT/Cs of each
integrator. In-band terms referred to the input (bench `model`; the plot
`noise_breakdown.png` shows the nominal draw at tt):

| term (µVrms) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| switches, 8kT/Cs | 17.6 to 18.8 | 14.7 to 15.6 | 18.2 to 19.4 | 20.5 to 21.9 |
| ota1 thermal (estimate from .noise) | 18.7 to 20.3 | 15.3 to 16.7 | 20.0 to 21.8 | 21.8 to 23.7 |
| ota1 flicker, 10 Hz to 20 kHz (estimate from .noise) | 15.5 to 20.0 | 14.7 to 19.2 | 17.0 to 21.8 | 16.2 to 20.8 |
| DAC mismatch after DWA | 0.08 to 0.39 | 0.07 to 0.37 | 0.07 to 0.37 | 0.08 to 0.40 |
| all, with quantization and distortion, -3.5 dBFS | 35.5 to 47.2 | 31.5 to 44.0 | 37.5 to 50.0 | 39.0 to 48.8 |

Ranges are over the 20 draws at each corner; each noise term is its own
seeded sequence measured alone beside the same sine. The ideal loop's
quantization noise is 18.5 µVrms in the same record (`make datasheet`,
nominal draw at tt).
The architecture budgets 32.7 µVrms in all; the OTA's thermal and flicker
noise exceed their share, which is why the stretch rows are missed.

DAC mismatch after DWA is under 0.5 µVrms on every draw. With the kit's
random mismatch of the 375 fF units and the drawn array's wiring, the
largest and smallest of the four units differ by 0.02 to 0.14 % of their
mean (model, all draws).

## Comparator offsets

The comparator offsets are untrimmed. Referred to the quantizer's input
(y = u + 4 x1 + 2 x2), each comparator's offset has a sigma of 32 to 41 mV
over 20 draws at tt (`make mismatch`, document "Comparator offsets over
mismatch"); the largest on one draw reaches 112 mV (model, ss_hot). On the
worst draw (ss_hot, draw 20: 112 mV and 106 mV on the two lower
comparators) they cost 2.3 dB of SNDR and set the SFDR with the third
harmonic, and over all draws they narrow the stable DC input range from
95.5 % of full scale (no offsets) to 86.5 %.

## Overload

With full-scale DC for 50 cycles and then 0, both integrators are back
inside ±0.6 V within 4 cycles as sampled on every draw at every corner
(model), and within 7 (+1.0) and 6 (-1.0) cycles at their peaks on
transistors at tt. No integrator reset after repeated extreme codes is
built. Details: document "Overload" (`doc/overload.md`).

## Plots

The plots are written by `doc/plots.py` (`make datasheet`, at tt, the
nominal draw; run on 2026-12-25 at commit f7effe3, whose model and benches
are those of e801e6a); the layout picture by `layout/int1.py`.

Output spectrum at -3.5 dBFS (model, 2^18 samples):

![spectrum](spectrum.png)

SNDR against input amplitude, with the stable range (model):

![SNDR against amplitude](sndr_amplitude.png)

`ota1` open loop in `int1`'s integration-phase network (extracted). The
phase shown is that of A = -vo/vs, which holds the feedforward through Ci1;
the phase margin of the row is measured by double injection in `ota1_ac`.

![ota1 gain and phase](ota1_gain_phase.png)

`int1` settling after a 0.5 V step, loaded by the second stage (extracted):

![int1 settling](int1_settling.png)

Noise terms (model; the OTA terms are estimates from .noise):

![noise breakdown](noise_breakdown.png)

Layout of `int1`, 158 x 153.5 µm:

![int1 layout](int1_layout.png)
