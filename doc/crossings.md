# Crossings: corners outside the sign-off

Runs of `make crossings` (configuration `benches/crossings.toml`, output
folders not kept): the block benches on 2026-12-24 (cells as in commit
7d3b02c), and `ota1_ac`, `settle` and `drift` again on 2026-12-25 on `int1`
drawn as two mirrored halves and extracted by Magic (capacitance only), with
`ota1` as redrawn for it (the `ota1`, `settle` and drift columns). The
configuration runs each block's shortest bench once at seven corners that
the supply and temperature ranges allow beside the four sign-off corners:
fast transistors hot at the low supply and cold at the high supply, slow
cold at the high supply, and passives against transistors (typical with
high, then low, resistors and capacitors; slow with low; fast with high).
Its rows hold the specification's limits for these benches and four design
rows (quantizer decisions, clock non-overlap, DWA co-simulation and the
drift of the drawn `int1`, at most 0.5 mV a cycle).

| corner | ota1 gain (dB) | ota1 pm / cm pm (deg) | ota2 gain (dB) | ota2 pm / cm pm (deg) | settle t_ns | settle step (V) | int1 drift (mV a cycle) | quant worst threshold error (mV) | quant wrong at 50 mV | clock non-overlap 1-2 / 2-1 (ns) | DWA errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff 1.62 V 85 C, R/C low | 67.0 | 77.0 / 90.6 | 60.0 | 82.9 / 92.2 | 75.0 | 0.4962 | 0.087 | 4.1 | 0 | 2.88 / 2.80 | 0 |
| ff 1.98 V -40 C, R/C low | 74.1 | 72.5 / 89.7 | 65.2 | 81.6 / 89.0 | 59.8 | 0.4959 | 0.068 | 2.9 | 0 | 2.12 / 2.11 | 0 |
| ss 1.98 V -40 C, R/C high | 72.2 | 77.1 / 92.2 | 67.9 | 85.8 / 90.8 | 82.6 | 0.4967 | 0.061 | 3.0 | 0 | 3.42 / 3.36 | 0 |
| tt, R/C high | 72.9 | 78.8 / 91.5 | 65.6 | 86.7 / 91.9 | 87.7 | 0.4969 | 0.055 | 3.0 | 0 | 3.63 / 3.60 | 0 |
| tt, R/C low | 72.9 | 75.4 / 90.7 | 65.6 | 83.4 / 90.8 | 67.6 | 0.4960 | 0.070 | 3.9 | 0 | 2.68 / 2.61 | 0 |
| ss 1.62 V 85 C, R/C low | 67.1 | 78.9 / 92.8 | 62.3 | 86.4 / 96.3 | 83.3 | 0.4961 | 0.088 | 3.8 | 0 | 3.47 / 3.37 | 0 |
| ff 1.98 V 85 C, R/C high | 72.9 | 77.4 / 90.9 | 65.1 | 82.8 / 90.1 | 91.2 | 0.4970 | 0.056 | 2.7 | 0 | 3.41 / 3.37 | 0 |

What held: ota1's gain (60 dB limit, lowest 67.0 dB fast and hot at
1.62 V), both OTAs' phase margins (lowest 72.5 and 81.6 deg against 60) and
common-mode margins (lowest 89.0 deg against 45), `settle` (59.8 to 91.2 ns
against 160 ns, with steps of 0.4959 to 0.4970 V inside the bench's 0.49 to
0.51 V), the drift of the drawn `int1` (0.055 to 0.088 mV a cycle against
0.5), the quantizer (no decision against y stepped 50 mV past a threshold,
thresholds within 4.1 mV of ideal, no memory step kept), the clock phases'
non-overlap (at least 2.11 ns) and the DWA co-simulation (no selection
against the model's pointer). ota2's gain, which has no row (budget 50 dB),
is lowest at 60.0 dB.

Nothing missed. Before the mirrored drawing `settle` gave no value at four
of these corners: the extracted `int1` stepped by 0.4879 to 0.4890 V where
capacitors are low, from its unequal clock couplings onto the top plates
(design failures, "settle: step of the extracted int1 short by 2 %").

Not run here: the whole-circuit benches (`dc`, `startup`), the model and the
noise bench; the crossings hold the block benches only.
