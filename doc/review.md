# Design review findings: what was run

Each finding of the design review of the plan (one round, by reading, before
any circuit), the test or run that the project keeps for it, its result, and
the run that made it. "Run" names the command; figures are from the logs of
that run. A finding with nothing run yet says so and why.

| id | finding (short) | test or run kept | result | run |
|---|---|---|---|---|
| R1 | qsum threshold caps left on their taps in reset: every threshold 0 | bench `quant` (ladder + 4 qsum + 4 cmp on the real clkgen): staircase ramp of y, trip point of each comparator; the whole circuit's code histogram in `dc` | trip points -703.5 / -232.5 / 232.5 / 702.5 mV at tt and -702.5 / -235.5 / 236.5 / 702.5 mV at ss_hot (ideal ±675, ±225): every comparator trips at its own threshold, 7.5 to 28.5 mV outward (charge injection of the lvt switches, open); five codes seen in the ramp at every corner. In `dc` at tt: codes 0 and 1 at -70 % (49, 71 of 120), code 2 at 0, codes 3 and 4 at +70 % (71, 49): the thresholds are not collapsed (that fault gives codes 0 and 4 only). Code 2 does not occur at ±70 %, as in the ideal loop equations (`model/loop.py`: 48/72 and 72/48), since a DC input settles into a limit cycle of its two neighbouring codes; the short sine (`sine`, tt) uses all five codes: 19, 73, 71, 75, 18 of 256 | `signoff sim signoff/ullshaper.toml quant --corner tt` and `--corner ss_hot` (run from a scratch header at tt and ss_hot, through signoff at ss_cold and ff_hot); `signoff sim signoff/ullshaper.toml dc --corner tt --at dcin=-0.7,0,0.7` and `... sine --corner tt` (2026-12-23; the dc figures equal those of the sign-off run named in the README); `pytest tests/test_loop.py` |
| R2 | comparator fired while qsum reset on phi2: decisions set by the reset edge | bench `quant` on the real clkgen phases: y at ±1 mV and ±8 mV either side of each measured trip point; decision time, lat and p2r printed | r2_wrong = 0 at tt, ss_hot, ss_cold and ff_hot; decision 1.54 ns at tt, 1.83 ns at ss_hot (budget 2 ns), 2.90 ns at ss_cold; p2r at 14.8 / 19.0 / 24.7 / 10.9 ns, after the decision at every corner. These figures were taken before lat was shortened (see below) | `quant` as above, maximum step 0.2 ns |
| R3 | int1 settling at ss_hot over 160 ns before extraction | bench `settle` (int1 loaded by int2 and four qsum, real clkgen, bias, dacdrv), row int1_settle at every corner | schematic: 71.2 ns at tt, 104.5 ns at ss_hot, 104.2 ns at ss_cold, 61.8 ns at ff_hot (limit 160 ns, design target 140 ns at ss_hot); extracted layout not drawn yet | `signoff sim signoff/ullshaper.toml settle --corner C` for each corner (ss_cold and ff_hot before the Cs1 bottom-plate switch moved to p2r, tt and ss_hot after) |
| R4 | CI runtime unmeasured, 30 to 35 min at best | wall time of one `dc` point at ss_cold, and of `.ci/run` | recorded in the README (section Runtime) | see the README |
| R5 | startup timed from VDD reaching 1.62 V never triggers at 1.62 V corners | bench `startup`: the source behind the VDD pin ramps 0 to vdd in 10 µs; t_us from the ramp's end; common modes sampled once a cycle at the end of phase 1; a run still outside 25 mV at its end prints its length (30 µs) | t_us = 0 at tt and at ss_cold (both common modes inside 25 mV by the ramp's end; 8 mV and 12 mV at the last sample). A run with the CMFB broken (planted fault 2) has not been run yet: the fault comes with the corners | `signoff sim signoff/ullshaper.toml startup --corner tt` and `--corner ss_cold` |
| R6 | AC benches with no defined operating point under SC CMFB | `ota1_ac`, `ota2_ac`: a 12 µs transient with the clocks running, then cap-following holds, then .op and .ac; ERROR (run void) when the output CM is over 25 mV from VCM; vocm_v printed | vocm_v at every corner, ota1 0.9001 to 0.9098 V, ota2 0.8923 to 0.9216 V (ff_hot, 3.4 mV inside the bound) | `signoff sim signoff/ullshaper.toml ota1_ac --corner C` (and ota2_ac), each corner; the sign-off run named in the README |
| R7 | overload: stable input range not stated | not run: the model and the `overload` make target come with the model | open, listed in signoff/pending | — |
| R8 | power-up: latches mid-rail, pointer unknown, startup passes with a dead loop | RST_N presets the comparator latches to code 2 (c = 0011); the logic releases reset on the second lclk; the co-simulation wrapper prints an ERROR line (run void) on any X at sel or dout after reset; the Icarus bench drives unknown comparator inputs during and after reset | bench `rtl`: failures = 0, unknown = 0 over 4260 vectors; `dc` and `startup` ran with no unknown-output line | `signoff sim signoff/ullshaper.toml rtl`; the sign-off run |
| R9 | fault 1 (DAC unit 10 % large) too weak; DAC budget line above the kit | not run: fault 1 comes with the model | open, listed | — |
| R10 | fault 2 (CMFB refresh on the wrong phase) still refreshes | not run: fault 2 (VCM and the bias reference swapped on ota1's refresh caps) comes with the corners | open, listed | — |

## Second review (cases by reading)

| case | finding | what was done | result |
|---|---|---|---|
| 1 | flicker noise of ota1 is in neither the noise budget nor the sndr row; it acts with a gain of about 2 at the input | bench `noise` measures ota1's input-referred 1/f noise from .noise at each corner, integrates it from 10 Hz to 20 kHz (lower band edge 10 Hz) and multiplies it by the charge gain (Cs1 + Cdac + Ctp)/Cs1 | flicker term 16.5 µVrms at tt (gain 2.045), 15.5 ss_cold, 17.9 ss_hot, 17.5 ff_hot; total estimate 28.2 µVrms at tt. Not yet in the model's sndr and sfdr runs: the model is not built; its description in signoff/pending carries the rule |

## The benches at ss_cold and ss_hot

What each row bench printed at the two slow corners, next to typical, in the
`signoff run` of `.ci/run` on a clean clone of commit `83cf79e` (2026-12-23),
leaf cells as schematics. The corners are not closed here: mismatch, the
supply and passive crossings and the planted fault of the CMFB are listed in
`signoff/pending` (key `corners`).

| bench | tt | ss_cold | ss_hot | what is seen |
|---|---|---|---|---|
| `ota1_ac` gain / PM / CM PM | 69.0 dB / 81.8° / 90.3° | 68.0 dB / 82.9° / 90.5° | 65.2 dB / 82.6° / 90.5° | gain falls 3.8 dB at ss_hot (output conductance of the cascodes when hot); 5.2 dB above the limit |
| `ota2_ac` PM / CM PM | 83.2° / 89.6° | 84.3° / 89.8° | 83.7° / 89.9° | no trend worth a note; ff_hot is the least (82.3°) |
| `settle` t_ns | 71.2 | 106.9 | 104.5 | both slow corners about 1.5 times typical; 53 ns inside 160 ns on the schematic, before extraction. At ss_hot the 0.5 V step comes out at 0.461 V (0.494 V elsewhere) |
| `startup` t_us (CM error at the end) | 0 (7.3 mV) | 0 (11.8 mV) | 0 (11.7 mV) | both common modes inside 25 mV by the end of the ramp at every corner; x2's common mode sits 12 mV low at the slow corners |
| `dc` swing at -70 / 0 / +70 % | 0.229 / 0.000 / 0.223 V | 0.268 / 0.001 / 0.267 V | 0.456 / 0.000 / 0.569 V | the swing doubles at ss_hot (x2 0.569 V at +70 %): little margin to 0.6 V, the first thing to look at when the corners are closed |
| `dc` codes at -70 % / +70 % | 0:49 1:71 / 3:71 4:49 | 0:49 1:70 2:1 / 2:1 3:70 4:49 | 0:51 1:67 2:2 / 2:3 3:66 4:51 | mean code within 0.21 % of span of ideal everywhere; at the slow corners code 2 appears 1 to 3 times, so there the ±70 % runs use all five codes |
| `dc` power (reference current) | 0.427 mW (46.8 µA) | 0.375 mW (43.1 µA) | 0.379 mW (41.0 µA) | the power row is judged at tt only; the slow corners draw less |
| `noise` in_uvrms (ota1 flicker term) | 28.2 (16.5) | 22.2 (15.4) | 29.0 (17.8) | the stretch target of 25 µVrms is missed at tt and ss_hot; ff_hot is the worst (32.4) |

Not run at the slow corners in that run: `quant`, `clkgen`, `sine` and
`cosim`, which carry no row (`make review` runs `quant` at tt and ss_hot and
`clkgen` at the four corners; their last figures are in R1 and R2 above, from
before the comparator strobe was shortened).
