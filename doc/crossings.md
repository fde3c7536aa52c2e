# Crossings: corners outside the sign-off

Run: `make crossings` on 2026-12-24 (cells as in commit 7d3b02c; `int1`
drawn by layout/int1.py and extracted, capacitance only), output folder
build/crossings. The configuration `benches/crossings.toml` runs each block's
shortest bench once at seven corners that the supply and temperature ranges
allow beside the four sign-off corners: fast transistors hot at the low
supply and cold at the high supply, slow cold at the high supply, and
passives against transistors (typical with high, then low, resistors and
capacitors; slow with low; fast with high). Its rows hold the specification's
limits for these benches and three design rows (quantizer decisions, clock
non-overlap, DWA co-simulation).

| corner | ota1 gain (dB) | ota1 pm / cm pm (deg) | ota2 gain (dB) | ota2 pm / cm pm (deg) | settle t_ns | settle step (V) | quant worst threshold error (mV) | quant wrong at 50 mV | clock non-overlap 1-2 / 2-1 (ns) | DWA errors |
|---|---|---|---|---|---|---|---|---|---|---|
| ff 1.62 V 85 C, R/C low | 64.1 | 75.3 / 90.5 | 60.0 | 82.9 / 92.2 | 73.6 | 0.4891 | 4.1 | 0 | 2.88 / 2.80 | 0 |
| ff 1.98 V -40 C, R/C low | 69.8 | 73.4 / 89.5 | 65.2 | 81.6 / 89.0 | 61.0 | 0.4879 | 2.9 | 0 | 2.12 / 2.11 | 0 |
| ss 1.98 V -40 C, R/C high | 70.2 | 79.0 / 92.2 | 67.9 | 85.8 / 90.8 | 84.1 | 0.4904 | 3.0 | 0 | 3.42 / 3.36 | 0 |
| tt, R/C high | 69.0 | 78.4 / 91.5 | 65.6 | 86.7 / 91.9 | 88.4 | 0.4911 | 3.0 | 0 | 3.63 / 3.60 | 0 |
| tt, R/C low | 69.0 | 75.1 / 90.6 | 65.6 | 83.4 / 90.8 | 68.3 | 0.4887 | 3.9 | 0 | 2.68 / 2.61 | 0 |
| ss 1.62 V 85 C, R/C low | 65.4 | 78.1 / 92.8 | 62.3 | 86.4 / 96.3 | 81.6 | 0.4890 | 3.8 | 0 | 3.47 / 3.37 | 0 |
| ff 1.98 V 85 C, R/C high | 69.3 | 75.7 / 90.9 | 65.1 | 82.8 / 90.1 | 91.2 | 0.4905 | 2.7 | 0 | 3.41 / 3.37 | 0 |

What held: ota1's gain (60 dB limit, lowest 64.1 dB fast and hot at
1.62 V), both OTAs' phase margins (lowest 73.4 and 81.6 deg against 60) and
common-mode margins (lowest 89.0 deg against 45), the quantizer (no decision
against y stepped 50 mV past a threshold, thresholds within 4.1 mV of ideal,
no memory step kept), the clock phases' non-overlap (at least 2.11 ns) and the
DWA co-simulation (no selection against the model's pointer). ota2's gain,
which has no row (budget 50 dB), is lowest at 60.0 dB.

What missed: `settle` gives no `int1_settle` value at four of the seven
corners, because the bench requires its output step to be 0.49 to 0.51 V and
the extracted `int1` steps by 0.4879 to 0.4890 V where the capacitors are low
(0.4904 to 0.4911 V where they are high). The settling times themselves are
61 to 91 ns against the 160 ns limit. The same short step is listed for the
sign-off corner ff_hot (key `ullshaper:spec:int1_settle` in the pending list);
its cause is not found (see the design failures, entry "settle: step of the
extracted int1 short by 2 %").

Not run here: the whole-circuit benches (`dc`, `startup`), the model and the
noise bench; the crossings hold the block benches only.
