# Overload: full-scale DC for 50 cycles, then 0

Beyond about 0.95 of full scale the loop overloads and x2 grows without bound
in the ideal equations. The architecture's case (section "Overload") holds
the input at full scale for 50 cycles, then steps it to 0, and asks that both
integrators' differential outputs be back inside ±0.6 V within 16 cycles of
the step and stay there. If they are not, the logic is to reset the
integrators after k repeated extreme codes. This note records the case on
transistors at tt. The model's half goes in section "Model".

## Bench

`benches/overload.sp` is `dc` with the input changed: the same port drives,
breakpoints over each decision, KLU, reltol 2e-3 and 40 ns maximum step.

- The input sits at dcin of full scale (dcin = 1.0 is +0.9 V differential)
  from the start, through reset (released at 3 us, in cycle 7) and the
  cycles after it.
- The overload window is cycles 16 to 65. The input steps to 0 with a 1 ns
  edge at the clock's rising edge that starts cycle 66, and the run goes on
  for 24 cycles at 0.
- Cycles after the step are numbered from 0. The first decision on u = 0 is
  in cycle 0, as p1d falls.
- Each cycle runs from one rising clock edge to the next. The deck writes one
  line a cycle to `overload_cycles.txt` in the run folder: u, x1 and x2 as p1d
  falls, the largest |x1| and |x2| in the cycle, y, the comparators' count and
  DOUT (DOUT of a cycle is the count of the decision before it).

| figure | meaning |
|---|---|
| recover_cycles | first cycle after the step from which the largest \|x1\| and \|x2\| of every cycle stay below 0.6 V; 25 (the run length + 1) if the last cycle is outside |
| recover_sampled_cycles | the same on x1 and x2 as p1d falls |
| swing_over_v, x1_over_v, x2_over_v | largest \|x1\|, \|x2\| over the overload window |
| swing_after_v, x1_after_v, x2_after_v | the same over the last 8 cycles (16 to 23 after the step) |
| mean_code_over, mean_code_after | mean DOUT over the overload window and the last 8 cycles |
| extreme_run_over, extreme_run_after | longest run of one extreme decision (0 or 4), counted apart before and after the step |
| latch_upsets | cycles whose DOUT differs from the count of the decision before it, as in `dc` |

The deck prints no figure when the run ends before its last cycle, when no p1d
edge is found, or when a DOUT or comparator sample is unknown.

## Runs

Run on 2026-12-24 from the project's root, cells as in commit 1348b7e with
`int1` extracted, after `make rtl layout`. `build/overload/probe.toml` is
`signoff/ullshaper.toml` with the bench entry below appended.

    signoff sim build/overload/probe.toml overload --corner tt --samples 0 --out build/overload/run_pos -j 1
    signoff sim build/overload/probe.toml overload --corner tt --samples 0 --at dcin=-1.0 --out build/overload/run_neg -j 1

```toml
[[bench]]
name = "overload"
deck = "benches/overload.sp"
minutes = 60
```

The two ran at once, one thread each. Each took 12 min 57 s of wall time
and 12.9 CPU-minutes (user plus sys of `time`, extraction of `int1`
included). A first pair of runs of the deck (build/overload/first), before
the extreme-run count was split at the step, wrote the same per-cycle files.

## Results

| figure | dcin = +1.0 | dcin = -1.0 |
|---|---|---|
| recover_cycles | 7 | 6 |
| recover_sampled_cycles | 4 | 6 |
| swing_over_v | 1.794 V | 1.803 V |
| x1_over_v | 0.435 V | 0.967 V |
| x2_over_v | 1.794 V | 1.803 V |
| swing_after_v | 0.235 V | 0.300 V |
| x1_after_v | 0.235 V | 0.300 V |
| x2_after_v | 0.148 V | 0.166 V |
| mean_code_over | 4 | 0.12 |
| mean_code_after | 2 | 2.125 |
| extreme_run_over | 50 | 50 |
| extreme_run_after | 3 | 4 |
| latch_upsets | 3 | 5 |

Both integrators are back inside ±0.6 V within 16 cycles of the step, 7
cycles at +1.0 and 6 at -1.0, and stay inside through cycle 23. At tt this
case does not call for the reset after k repeated extreme codes, and none is
built.

Decisions and DOUT in cycles 0 to 23 after the step:

| dcin | | codes |
|---|---|---|
| +1.0 | decisions | 4 4 3 0 0 0 4 2 2 1 3 2 1 3 2 1 3 1 3 1 2 3 1 3 |
| +1.0 | DOUT | 4 4 4 3 0 0 0 4 2 2 1 3 2 1 3 2 0 3 2 3 1 3 3 1 |
| -1.0 | decisions | 0 0 0 0 2 4 4 2 1 3 1 3 1 3 1 2 3 1 2 2 2 2 3 1 |
| -1.0 | DOUT | 0 0 0 0 0 2 4 4 2 1 3 1 3 1 3 1 2 3 0 2 2 3 2 3 |

## Reading of the waveforms

- During the overload every decision is 4 (at +1.0) or 0 (at -1.0) and x2
  sits at the OTA's output limit: 1.772 to 1.778 V and -1.772 to -1.784 V as
  p1d falls. y is 5.4 to 6.1 V and -6.5 to -8.2 V.
- x1 does not hold still under a constant code. It moved 3.9 mV a cycle
  down at +1.0 (0.424 to 0.233 V) and 8.6 mV a cycle down at -1.0 (-0.517 to
  -0.938 V), where b1 (u - v) gives about +1.2 and -1.2 mV with the sampled u
  of 0.902 V. At -1.0 x1 as sampled is outside 0.6 V from cycle -40 on, so a
  longer overload at negative full scale would take x1 further toward its
  limit before the step.
- After the step, y still holds the integrators' charge, so the loop keeps
  the extreme code for 2 cycles at +1.0 and 4 at -1.0. It then overshoots to
  the other extreme (three 0s at +1.0, where x1 reaches -0.911 V as sampled
  and 1.088 V at its peak in the cycle, and two 4s at -1.0). x2 as sampled
  falls below 0.6 V in cycle 4 at +1.0 and in cycle 6 at -1.0.
- The last excursions past 0.6 V are x1 in cycle 6 at +1.0 (0.643 V at its
  peak, 0.416 V as sampled), and x1 and x2 in cycle 5 at -1.0
  (1.032 V at the peak, 0.815 V and -1.031 V as sampled). From cycle 7 the
  codes move between 1 and 3 around 2, with swings like those of `dc` at 0
  (0.303 V at tt in the README).
- The peak of x1 in cycle 6 at +1.0 lies 0.227 V above its sampled value,
  half of that cycle's step b1 (u - v) = -0.45 V taken the wrong way. This
  fits the feedthrough of the net charge through Ci1 that bench `spike`
  shows, which we did not check apart in this run.
- latch_upsets are the known turns of held latches at the clock's rising
  edge (design failures, entry "Whole circuit: held latches turned at the
  clock's edges"). At -1.0 three of the five fall in the overload (cycles
  -45, -40 and -27 read DOUT 2 after decisions of 0), which makes
  mean_code_over 0.12. The others fall after the step, at cycles 16, 18 and
  21 at +1.0 and at cycles 18 and 21 at -1.0. This deck does not show which
  count the DAC applied in those cycles. In the private runs recorded for
  `dc` it applied the comparators' count.

Not run on transistors: the other corners, mismatch draws, and overloads
longer than 50 cycles. The figures above come only from the two runs named
here.

## Model

`model/overload.py` (bench `overload_model`, the first step of `make
overload`) runs the same case on the model at each corner and mismatch
draw, with every block parameter simulated there (`model/params.py`) and
both OTAs' output limits (their outputs held beyond reach). Reset is
released after 3 cycles as in `dc`; the input sits at ±0.9 V for 50 cycles
more and then at 0 for 24. The model's states are those that each
decision is formed from, so its recovery compares with
recover_sampled_cycles above, not with the peaks within a cycle.

The stable input range is the largest DC input (steps of 0.5 % of full
scale from 80 %) up to which both integrators stay within ±0.6 V over 4,000
cycles after 200, each sign apart, and the largest 6.5 kHz sine (steps of
0.25 dB from -6 dBFS) that does the same. The comparators' untrimmed
offsets of each draw are in (`cmp_offset_mv` is the largest, referred to y).

Run on 2026-12-25 with the model of commit 7a844ef (the same code as the
head for this case): the four corners, 20 draws each.

| corner | recover_pos_cycles | recover_neg_cycles | stable DC, + (% of FS) | stable DC, - (% of FS) | stable sine (dBFS) | ota1 limit (V) | largest offset (mV at y) |
|---|---|---|---|---|---|---|---|
| tt | 4 | 4 | 87.5 to 94.5 | 87.0 to 95.0 | -1.0 to -0.5 | 1.720 to 1.730 | 13 to 102 |
| ss_cold | 4 | 4 | 88.5 to 94.5 | 87.0 to 94.5 | -1.25 to -0.5 | 1.442 to 1.449 | 11 to 99 |
| ss_hot | 4 | 4 | 88.5 to 94.5 | 86.5 to 95.0 | -1.25 to -0.5 | 1.445 to 1.456 | 7 to 112 |
| ff_hot | 4 | 4 | 88.5 to 95.0 | 87.0 to 94.5 | -0.5 | 1.731 to 1.739 | 16 to 100 |

- On every draw at every corner both integrators are back inside ±0.6 V
  in 4 cycles after the step, as sampled, and stay inside; the transistor
  run at tt gave 4 and 6 cycles as sampled (7 and 6 at the peaks). No reset
  after repeated extreme codes is needed.
- The stable range is at least 86.5 % of full scale for DC and -1.25 dBFS
  for the sine on all 80 draws. The ideal loop holds to 95.5 % (and -0.5 dBFS); the
  comparators' offsets (up to 112 mV referred to y, untrimmed) take up to
  9 % of it. The datasheet states 86.5 %.
