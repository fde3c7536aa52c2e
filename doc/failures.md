# Design failures

Each design failure met while building ullshaper: what failed, its cause, and
the fix. Newest last.

## clkgen: non-overlap too short at first
- Failed: the first cut gave 2.7 ns of p1/p2 non-overlap, with only 0.56 ns
  between p1d falling and p2 rising (bench `clkgen`, tt).
- Cause: the NOR that makes p2 read the p1d pin directly, so p2 rose as soon
  as p1d crossed its threshold.
- Fix: each NOR reads the other phase's delayed pin through two slow
  inverters; gap p1d-to-p2 0.99 ns at tt, 0.78 ns at ff_hot.

## clkgen: lat rose almost with p1d
- Failed: lat rose 0.4 ns after p1d fell, before the bottom-plate switches
  had fully opened.
- Cause: lat was started from p1 itself.
- Fix: lat starts from the same slowed copy of p1d that releases p2 (lat at
  2.96 ns, tt).

## Logic bridge: lclk read as unknown on its edges
- Failed: the pointer went unknown in the first co-simulation, and the
  wrapper printed its unknown-output error.
- Cause: an adc_bridge with in_low below in_high passes the 1 ns lclk edge as
  an unknown level for a moment; the flops kept the X.
- Fix: one threshold, in_low = in_high = VDD/2, on every bridge into the logic.

## Icarus: $isunknown of an inline concatenation
- Failed: the wrapper's unknown watch fired with sel and dout both known.
- Cause: in Icarus 13, `$isunknown({a, b})` on an inline concatenation
  returned 1 for known operands.
- Fix: the watch tests the output wire `dq` itself.

## ngspice control blocks: `>` is a redirect
- Failed: a bench's `if (a > b)` wrote a file instead of comparing.
- Cause: ngspice reads `>` in a control line as an output redirect.
- Fix: benches compare with `gt`, `lt`, `ge`, `le` and join with `or`.

## bias and ota1: a zero-current state
- Failed: at power-up the OTA references could rest with no current (seen
  in the OTA start-up transient).
- Cause: with the PMOS cascode bias vbpc at VDD every cascode was off, so the
  reference branch carried nothing and the bias sink pulled ib low without
  effect on vbpc.
- Fix: the vbpc generator's sink copies an uncascoded mirror of ib
  (MP9 into MN9), so a low ib forces vbpc down and the all-off state cannot
  hold.

## ota1: DC gain 52 dB in the first cut
- Failed: `ota1_ac` gave 52 dB at tt (limit 60 dB).
- Cause: the lvt PMOS top current sources sat only 50 to 70 mV above their
  saturation voltage.
- Fix: wider and longer top sources at 0.33 V source-drain, and L = 1
  cascodes: 69.0 dB at tt, 65.2 dB at ss_hot.

## OTA AC benches: operating point unlike the transient
- Failed: the .op after the settled transient put the outputs at a rail.
- Cause: junction leakage against 1e12 ohm holds, with the common-mode loop
  open at DC, pulled the floating nodes away.
- Fix: each held node follows the node across its capacitor plus the voltage
  that capacitor had at the end of the transient (cap-following holds).

## ota1: flicker noise of the output sinks
- Failed: ota1's input-referred noise was 218 nV/rtHz at 1 kHz, 18.3 uVrms in
  10 Hz to 20 kHz at tt, 98 % from the 9 um^2 output current sinks.
- Cause: small-area NMOS sinks with a large gm, whose 1/f noise reaches the
  output unattenuated.
- Fix: larger sinks (W 18, L 2): 114 nV/rtHz and 9.7 uVrms. A larger sink
  would load the CMFB control node and is left for the noise stretch row.

## cmp: thresholds moved by the latch's state
- Failed: the first comparator's trip points moved by hundreds of mV
  (bench `quant`, tt).
- Cause: the StrongARM outputs drove the NAND SR latch directly, so their load
  depended on the latch's state; with floating inputs on the summing caps,
  that imbalance moved the decision.
- Fix: each StrongARM output goes through two equal inverters before the latch.

## qsum: standard-Vt switches at ss_cold
- Failed: at 1.62 V and -40 C the top-plate reset left 1.6 mV and decisions
  came out wrong (bench `quant`, ss_cold).
- Cause: standard-Vt transmission gates barely conduct near 0.9 V there.
- Fix: lvt switches. Their larger charge injection when p1d opens moves every
  threshold outward: 7.5 to 28.5 mV in y at tt and ss_hot (bench `quant`,
  trip points in the review, R1). Kept: the shifts are shaped with the
  quantization error, and rows track and swing hold at every corner.

## noise bench: no data for .noise after the transient
- Failed: `.noise` stopped with "no data saved for Noise analysis".
- Cause: the save list of the settling transient also applies to `.noise`.
- Fix: `delete all` between the transient and the noise runs.

## noise bench: closed-loop referral read the OTA noise high
- Failed: ota1's input noise read 114 nV/rtHz at 1 kHz with a series source
  inside the closed integrator, 19 % above the open-loop figure.
- Cause: a series voltage source does not charge the input pair's gate
  capacitance (about 1.1 pF) as the device's own noise does.
- Fix: the bench measures ota1's input noise open loop (96 nV/rtHz at 1 kHz,
  tt); the noise estimate itself refers charge on the sampling island.

## Whole circuit: comparators flipped after a correct decision
- Failed: in the first whole-circuit runs (`dc`, tt, +70 %) a few cycles in
  sixty took code 0 or 1 where y called for 4; x2 then grew to 1.46 V and the
  swing row failed (err_pct still 0.21 %).
- Cause: with lat high for 20 ns after the decision, the latched StrongARMs
  sat in quiet stretches where ngspice took 1 to 2 ns steps, and its Newton
  solution landed the latches in their other state (all four at once, in one
  step). With a 0.25 ns maximum step the same cycles held (scratch runs at
  tt); limiting the step to 1 ns, trtol 1, or chgtol 1e-16 did not cure it.
- Fix: a short evaluate window. lat now falls about 4 ns after it rises
  (clkgen tap q), before the summing networks' reset at p2r; the StrongARM is
  precharged for the rest of the cycle and the static SR latch holds the
  decision. The precharge kickback lands on the floating summing caps and is
  cleared by the p2r reset, as the reset's own kickback is.

## d_cosim: time reversal in the Icarus shim
- Failed: a whole-circuit run printed "Error: time reversal ... in Icarus
  Shim VPI", which voids the run.
- Cause: ngspice rejected an analog step after the logic had moved on; the
  Icarus shim reports any step back of more than one tick, and the logic ran
  at 1 ps precision.
- Fix: the logic runs at 1 ns precision (its budget with the bridges is 4 ns),
  so steps back within a nanosecond are within one tick.

## int1: swing over the limit at -70 %
- Failed: `dc` at tt gave swing_v 0.662 V at -70 % (limit 0.6 V), while the
  code tracked within 0.21 % of span.
- Cause: the input charge (Cs1 bottom plates to VCM on p2d) reached the
  summing node at phase 2's start, 11 ns before the DAC charge (p2r), so x1
  first swung by b1 u (0.32 V at 70 % of full scale) on top of its sampled
  value before the DAC pulled it back.
- Fix: the Cs1 bottom plates go to VCM on p2r, with the DAC units; both
  charges arrive together and x1 moves by the net b1 (u - v) only.

## DWA co-simulation: a select bit stuck for 23 cycles
- Failed: `dc` at tt, +70 %: from cycle 128 the DAC applied three units while
  DOUT read code 4; x1 and x2 ran to the rails (swing 1.86 V, err 2.9 %).
- Cause: ngspice evaluates d_cosim at trial time points; when an analog step
  was rejected after sel[3] had risen in Icarus, the event was lost on the
  ngspice side, and Icarus, which cannot go back, never sent it again.
- Fix: the co-simulation wrapper sends each new output value once more: sel
  shows its complement for 1 ns from 1 ns after any input change, DOUT from
  1 ns after each rising lclk, then the true value again; the re-sent event
  comes before phi2dac, which uses sel. The RTL itself is unchanged.

## int1: matched switch widths, unmatched time constants
- Failed: with the Cs1 bottom-plate switch four DAC switches wide (W 12/12
  transmission gate, driven by a dacdrv leg like the DAC's), x1 still peaked
  0.075 V beyond its sampled value in most cycles and 0.21 V in a code-2 cycle
  (`dc`, tt, +70 %, 0.377 V continuous against 0.166 V sampled).
- Cause: a switch's resistance depends on the level it passes. At tt a W 3
  transmission gate conducts 348 ohm at VREFN, 942 ohm at VCM and 2.07 kohm
  at VREFP, so the Cs1 and VREFN charges led the VREFP charge by about 1 ns
  and the summing node saw the input charge first (80 mV). The ratios move
  over the corners (at ss_hot 610, 3955 and 2522 ohm).
- Fix: one device a reference in each DAC unit (PMOS W 3 to VREFP, NMOS
  W 0.6 to VREFN) and a PMOS-led Cs1 switch (PMOS W 30, NMOS W 0.42), sized
  from the kit's conductance per um at 0.45, 0.9 and 1.35 V at tt, ss_hot,
  ss_cold and ff_hot; Cs1 and the DAC units now reach 90 % together (bench
  `spike`, tt). What remains is the feedthrough of the net charge through
  Ci1 onto the lightly loaded output (see the review table, R14).

## settle: the timed step was the second one
- Failed: the bench released RST_N 10 ns before p2r of cycle 2, so int1
  integrated 0.5 V in cycle 2 and the timed step ran from 0.5 to 1.0 V
  (x1start 0.497 V; step 0.461 V at ss_hot).
- Cause: the reset edge fell in phase 2 of the cycle before the timed one.
- Fix: RST_N is released in phase 1 of cycle 3; the bench now fails unless x1
  starts within 5 mV of 0 and steps by 0.49 to 0.51 V (x1start 0.00002 mV).

## ota1_ac: no crossover in the hold-phase network
- Failed: `meas gbw` found nothing in the phase-1 network at ss_cold, which
  voided the run.
- Cause: with Ci1 across the OTA the open-loop gain of that network never
  falls through 0 dB in the sweep.
- Fix: gain and gbw are taken in the integration-phase network only; each
  phase gives its own loop margins.

## noise: a device probe lost with the drawn int1
- Failed: the probe `@c.xi.xcsp0.c1` had no match once int1 was extracted,
  and a bench capacitor on a floating node made the operating point singular
  (charge gain read 1.03).
- Cause: extraction renames devices; a lone capacitor node has no DC path.
- Fix: Cs1 is read from a kit unit capacitor from VCM to ground beside the
  circuit.

## startup: the common mode drifted at the sign-off tolerance
- Failed: at reltol 1e-3 with 10 ns steps x2's common mode drifted 4 mV from
  a reltol 3e-4 run (tt).
- Cause: the default maximum step of 10 ns and the truncation error control
  let charge creep on the floating summing nodes.
- Fix: reltol 2e-3 with a 40 ns maximum step, which lands within 0.3 mV of the
  reference and takes a third of its CPU time.

## int1 layout: N-tap too far from the PMOS
- Failed: Magic rule LU.3 in 53 places.
- Cause: the 20 um-tall PMOS diffusion lay more than 15 um from the only
  N-tap row.
- Fix: a second N-tap row at the bottom of the well.

## int1 layout: p1 shorted to ctlc in ota1
- Failed: LVS of ota1 merged p1 and ctlc.
- Cause: the met2 stub from a CMFB cap's bottom plate ran down onto the p1
  gate bar of the CMFB switches.
- Fix: the stubs stop above the NMOS row and the cap keep-out is split (1.4 um
  from capm, 0.4 um from the met3 plate).

## int1 layout: met2 and met4 spacing
- Failed: m2.2 (19 in KLayout, 106 in Magic) and met4 spacing to wide metal
  (m4.5ab, met4.5a/b, met4.2).
- Cause: single-gate met2 bars were stretched to reach router grid points,
  and router wires came 0.3 um from the top-plate straps, which are over 3 um
  wide and need 0.4 um.
- Fix: gate groups after a diffusion break are aligned to the router grid;
  0.5 um keep-out around the straps, unit plates and CMFB caps.

## int1 layout: top-level met4 across ota1's CMFB caps
- Failed: LVS of int1 found vss shorted to inn and outp, outn to p1 and p2.
- Cause: the top-level router did not inherit ota1's met4 keep-outs over its
  CMFB caps.
- Fix: the top level takes ota1's whole occupancy map; nets that fail to
  route are routed first on the next try (up to six).

## int1 layout: DAC lines and clocks over ota1
- Failed: `startup` at tt on the extracted `int1` of commit 51631f1: x1's
  common mode 18 to 27 mV off VCM (limit 25 mV), t_us 20.39 against 20;
  the schematic `int1` stays within 10 mV. The run also printed the Icarus
  shim's time reversal once.
- Cause: the maze router took DAC lines and switch clocks across ota1 and
  beside the integrator's quiet nets. Couplings in the extracted netlist
  (`signoff extract`): b3 to ib 9.3 fF, b2 to ib 7.9 fF, a1b to the CMFB
  reference vbref 2.4 fF, b0 to inn 8.9 fF, p1d to vrefn 10.1 fF; each DAC
  edge kicked ota1's bias and CMFB reference.
- Fix: the DAC lines and p1d, p1db, p2c, p2cb may not enter ota1's area, and
  no DAC line or clock may take a grid node beside or over sp, sn, tp, tn,
  ib, vcm, vrefp or vrefn (those nets are routed first). A first try
  without the second rule put p1d beside sp (17 fF); a via3 next to an
  array strap then left a met4 notch (DRC), so no via3 and no wire of any
  net sits in the ring beside a strap. After: b3 to ib, a1b to vbref and
  p1d to vrefn under 0.1 fF; the largest clock or DAC coupling to a quiet
  net is rstn to bp, 6.3 fF. `startup` at tt (run build/st_tt of this
  layout): x1's common mode 15.5 to 19.0 mV off, t_us 0, no time reversal.
  `signoff run signoff/int1.toml`: DRC and LVS clean, fault 3 caught,
  `int1_settle` 89.7, 110.7, 112.2 and 86.0 ns at tt, ss_cold, ss_hot and
  ff_hot.

## qsum: summing caps floating while the comparator decided
- Failed: `quant` in the loop's ±70 % arrangement at tt put the trip points
  of comparators 1 and 2 92 mV off, with 6 wrong decisions at ±50 mV at every
  corner; `dc` at ss_hot, +70 %, said "above" at y = 0.124 V (101 mV wrong).
- Cause: every bottom-plate switch opened on p1d, before lat rose, so the top
  plates were left with a few fF to ground; the opening switches' charge,
  which differs between 0.585 V and 1.215 V, and the comparator's kickback
  (300 mV) landed on them.
- Tried: the u, x1 and tap caps driven until p2r, through a local
  break-before-make pair, with only the x2 caps sampled on p1d. In `quant`
  the trip points came within 2.3 to 33 mV of ideal in y with no wrong
  decision at ±50 mV. In the whole circuit (`dc` in the sign-off run of
  commit 874f9b7) it decided wrongly 18 to 31 times in 120 cycles at ss_hot
  and ff_hot, with swing_v 0.61 to 1.51 V.
- Status: reverted to the cell sampled on p1d (commit 004331c).
- Tried next (the cell now): top-plate sampling. The top plates are reset
  to VCM on p1 and float from its fall; the bottom plates track u, x1, x2
  and the taps until p1d falls and then go to VCM through wide switches, so
  the comparator decides on 200 fF of driven capacitance. With lat where it
  was, `quant` at ss_cold put thresholds 1 and 2 130 mV off: the bottom
  plates were still settling on VCM (0.4 ns, 40 mV at the start) when lat
  rose, so lat now rises about 2 ns after p1d (clkgen). `quant`
  (schematic, run build/q2, at tt, ss_cold, ss_hot, ff_hot): worst threshold error 3.2,
  3.3, 2.8 and 6.5 mV in y, no wrong decision at ±10 and ±50 mV; at ff_hot
  8 of the memory steps at ±4 mV kept the last decision. In the whole
  circuit the first `dc` runs decided wrongly in 21 to 33 cycles in 120 at
  tt, ss_cold and ss_hot and in 5 at ff_hot; that was the time step, not
  the cell (entry "Whole-circuit benches: decisions settled by the time
  step").
- Status: with the breakpoints of the next entry, no decision is wrong by
  more than 50 mV at tt and ff_hot, one at ss_hot (+70 %), and 1 to 6 at
  ss_cold (thermometer codes out of order, up to 3.1 V against y), in the
  sign-off run recorded in the README; ss_cold is open, listed with rows
  `track` and `swing`.

## Benches: held latches flipped by long time steps
- Failed: `quant` with free time steps at tt: all four latches changed state
  in one 0.7 ns step with no input change; in `dc` at ss_hot a correct
  decision flipped at 38.88 us while lat fell (144 mV against y).
- Cause: ngspice's Newton solution jumping to the latch's other stable state
  within a long step, with trapezoidal and Gear integration alike.
- Fix: `quant` puts breakpoints every 0.2 ns around each decision. `dc` kept
  its 40 ns maximum step for CPU time at first; a flip there showed as a
  wrong decision and was listed with its cause.

## Whole-circuit benches: decisions settled by the time step
- Failed: `dc` at tt, -70 %, with the top-plate summing network below: 31
  wrong decisions in 120 cycles, y down to -4 V. At ff_hot the same 40
  cycles gave 0, 7 or 0 wrong decisions with no breakpoints, with
  breakpoints every 0.5 ns from 1 to 15 ns after the clock fell, and with
  them from 3 to 8.5 ns only; at ss_hot 16, 16 and 6 (private runs
  build/priv4 to priv9, 64 cycles each).
- Cause: numerical. ngspice took lat's edge and the StrongARM's whole
  regeneration in one step of 0.1 to 0.3 ns (tt: 1.58 to 1.83 ns after p1d
  fell, with 140 mV at the comparator's input; ss_hot: 2.95 to 3.07 ns with
  28 mV), and the latch settled on the side the step's error chose: at tt
  each comparator decided the opposite of its last decision, whatever the
  input.
- Fix: `dc`, `startup` and `sine` put a breakpoint every 0.1 ns from 2.8 to
  9.8 ns after each falling clock edge (lat rises 3.3 ns after it at ff_hot,
  4.9 ns at tt, 7.0 ns at ss_hot). The same 40 cycles then decide as their
  inputs: no wrong decision at ss_hot (worst 17 mV against y) and at tt
  (15 mV), runs build/priv11 and priv12. Cost: about 80 % more CPU time a
  run (7.3 against 4.1 minutes for 64 cycles at ss_hot, runs build/priv11
  and priv9).

## quant: 36 times slower with KLU
- Failed: the rewritten `quant` needed 30 Newton iterations a time point.
- Cause: KLU on this small deck.
- Fix: the bench runs with the default solver.

## Whole circuit: codes low by up to 10 in 120 cycles
- Failed: in the sign-off run recorded in the README (top-plate summing
  network, breakpoints over each decision, extracted `int1` with the routing
  rules above), `dc` at tt, +70 %, averaged code 3.317 against 3.400 (10
  codes low in 120, err_pct 2.08 %) with no decision wrong by more than
  6 mV; at ff_hot 5 codes low at -70 % and at 0. On 2 mismatch draws at tt
  the codes pull toward mid-scale by 10 to 26 codes (err_pct up to 5.4 %).
- Cause, found later (entry "Whole circuit: held latches turned at the
  clock's edges"): the codes that DOUT reported were not the decisions that
  the DAC had used. The charge the loop integrated was right at tt: per
  cycle, x1 moved by b1 (u - v) within 2.2 mV with v taken from the
  comparators' decisions (private run of the schematic `int1`, build/pgB),
  and those decisions averaged 3.408 over the window where DOUT gave 3.333.
  The guess of the first note (couplings onto sn) was wrong: a coupling
  that returns to its level each cycle puts no net charge on a virtual
  ground.
- Status: see that entry.

## Whole circuit: held latches turned at the clock's edges
- Failed: `dc` at tt, +70 %: DOUT averaged 3.317 against 3.400 (err_pct
  2.08 %) with no wrong decision; on the 2 mismatch draws at tt the codes
  were pulled toward mid-scale (err_pct up to 5.4 %); at ss_cold decisions
  were wrong by up to 3.1 V in y, with thermometer codes out of order.
- Cause: numerical. In private runs of `dc` that saved every comparator's
  latch (build/pgA, pgB, pgC, pgD, pC_*), SR latches that had held their
  decision for 190 ns turned to the other state, with their set and reset
  inputs idle, in one step of 0.3 to 1.2 ns taken across the clock's rising
  edge (p2 falling, p1 rising, the logic's lclk): 7 times in 119 cycles on
  the extracted `int1` at tt, +70 %, and 10 in 133 on the schematic one. The
  logic then counted the turned word, so DOUT and the DWA pointer left the
  count that the DAC had applied; the loop stayed balanced on the DAC's
  count. A latch that holds 1 turns to 0 and one that holds 0 turns to 1,
  so the codes were pulled toward mid-scale. At ss_cold a second case: lat
  falls 13.3 to 13.7 ns after the clock, past the breakpoints, and ngspice
  took the fall in one 1.4 ns step; the precharge released both latch
  inputs inside that step, and the latch came out in the other state.
  Plain trapezoidal integration rang from point to point over phase 2's
  long steps (lat ±20 mV, a latch node down to 1.41 V) and made the turns
  likelier.
- Tried: at tt (schematic `int1`, 53 cycles) plain trapezoidal 3 turns,
  xmu 0.4 one, xmu 0.2 none, Gear none at 37 % more CPU time; at ss_cold
  (53 cycles) Gear alone 24 turns, Gear with time points over lat's fall 2,
  xmu 0.2 alone 21, xmu 0.2 with those time points 3 (all at the clock's
  rising edge).
- Tried next, on `dc` itself (sim runs build/n_*, extracted `int1`): xmu
  0.2 with time points every 0.2 ns over lat's fall to 16.2 ns after the
  clock falls and every 0.1 ns for 4 ns after it rises. latch_upsets (the
  new count below) was 5 at tt, +70 % (err_pct 1.88 %), 6 at ss_cold, +70 %
  (2.08 %), 0 at ss_hot, +70 % (0.21 %) and 1 at ff_hot, 0 (1.25 %), at
  about twice the CPU time of a run (some 40 CPU-minutes). So the turns at
  the clock's rising edge are not understood: in the runs that saved the
  latch (build/pC_dbg) nothing in the cell moved before it turned.
- Cause, found later in an instrumented build of the same ngspice: about
  one clock rise in ten, the `PULSE` source lost its end-of-rise
  breakpoint. The accepted point at the rise lay one ULP below the period
  boundary, the source's period arithmetic placed it at the end of the
  previous period, and the breakpoint it then asked for (now + 1 ULP) was
  discarded. ngspice tried one 4 ns backward-Euler step across the clock's
  rise, p2's fall and p1's rise; Newton's iterates swung to ±8 V and ended
  with a latch turned; the step was rejected, but the shorter retry started
  from the rejected solution (this build has the predictor enabled) and was
  accepted with the latch still turned. The forced points at the clock's
  rise shared the clock's period and were lost on the same rises.
- Fix: every bench that clocks the whole circuit (`dc`, `sine`, `startup`,
  `overload`, `spike`) drives CLK from a PWL of the same waveform that
  repeats from 100 ns after the clock falls, in the quiet part of phase 2.
  Every rise then starts with a short step. latch_upsets is 0 in the
  runs of the entry "Decision points: a fixed ladder, then one started too
  late". `startup` keeps points at the clock's rise for another reason
  (entry "startup: the co-simulation fell behind during the supply ramp").

## int1 layout: clock couplings onto one top plate
- Found (read from the extracted netlist of `signoff extract`, 2026-12-24;
  not simulated apart): p1b couples 5.2 fF onto tp and 0.5 fF onto tn, p1
  0.4 fF onto tp and 3.3 fF onto tn, p2c 2.5 fF onto tp and nothing onto tn.
  Every unit of Cs1, the DAC and Ci1 carries the same 16.7 to 18.9 fF of
  wiring between its plates, so the ratios hold; these clock couplings do
  not. Between the end of phase 1 and the end of phase 2 the top plates
  take about 14 fC more on the positive side from p1 and p1b, about 4 mV of
  x1 a cycle: an input-referred offset near 9 mV, some 0.5 % of span.
- Cause: the maze router drew each net on its own, so the two sides'
  switch wiring was not mirrored. Simulated on the extracted `int1` alone
  (`drift`, u = 0, code 2): x1 drifted -5.6 mV a cycle at tt, -4.6 to -6.3
  mV over the corners, an input offset of 0.6 to 0.8 % of span.
- Fix: `int1` drawn as one half and its mirror about the array's axis, with
  explicit routes in channels that the mirror makes symmetric, and a
  VCM-tied shield under the top-plate strap where it crosses the channel.
  Every line now couples alike onto tp and tn (doc/couplings.md), and the
  drift is 0.06 to 0.07 mV a cycle at the four corners (row `int1_drift`).

## settle: step of the extracted int1 short by 2 %
- Failed: `settle` in the whole-circuit configuration at ff_hot stepped by
  0.488 V, outside the bench's 0.49 to 0.51 V, so the run gives no value;
  in `make crossings` 0.4879 to 0.4890 V where capacitors are low and
  0.4904 to 0.4911 V where they are high ("Crossings: corners outside the
  sign-off").
- Cause: the unequal clock couplings of the entry above. The drift they
  make (-5.6 mV a cycle at tt, -6.3 at ff_hot) is charge that each
  integration adds to the timed step; with those couplings moved to ground
  in a copy of the netlist the step was 0.4973 V, the schematic's (design
  review R17).
- Fix: the mirrored drawing. `settle_int1` now steps by 0.4967 to 0.4990 V
  at the four corners and the whole-circuit `settle` by 0.4961 V at ff_hot
  (runs of 2026-12-25); `make crossings` gives a value at all seven extra
  corners ("Crossings: corners outside the sign-off").

## Decision points: a fixed ladder, then one started too late
- Failed: the breakpoints every 0.1 ns from 2.8 to 9.8 ns after each
  falling clock edge (entry "Whole-circuit benches: decisions settled by
  the time step") took 351 of the 424 accepted points of a `dc` cycle,
  since each breakpoint makes the first step after it a tenth of the gap.
  The ladder had to span 7 ns to cover lat's rise at every corner (3.3 ns
  after the clock at ff_hot, 7.0 ns at ss_hot) while a decision needs about
  2 ns of it. It did not reach lat's fall at ss_cold (13.3 to 13.7 ns),
  which ngspice crossed in one 1.2 to 3.3 ns step that turned SR latches.
- First try: points timed by lat itself (a bridge on lat, a gated ring
  oscillator in the bench, a breakpoint at each toggle). At ss_cold, +70 %,
  40 cycles: 4 wrong decisions, up to 365 mV against y (sim run
  build/exp/d_ssc). ngspice crossed lat's rise in one 0.57 ns step before
  the bridge saw it, and the regeneration began inside that step. At
  ff_hot the window opened late for a second reason: the bench's flip-flop
  took XSPICE's default output delay of 1 ns.
- Second try: fine points from 0.5 ns after p1d falls. At ff_hot, +70 %,
  over the whole window, one decision was wrong by 297 mV (sim run
  build/exp/g_ff_hot). ngspice had crossed p1d's fall in one 0.71 ns step, so
  the bridge saw it late, and then lat's rise in one 0.60 ns step (run
  build/exp/h_ff, every time step read from its waveforms): 1 of 139 rises.
- Fix: `benches/decisions.inc`. Points every 0.2 ns from p1d's fall (as the
  bridge sees it) until lat rises (seen at a quarter of VDD), every 0.1 ns
  for 2 ns from then, and every 0.5 ns until 2 ns after lat falls. Every
  delay of the bench's gates is set. Over the whole `dc` window at +70 %
  (sim runs build/exp/k_ff_hot and k_ss_cold, every step read from the
  waveforms): the longest step across lat's rise is 0.093 and 0.086 ns in
  all 139 cycles, across lat's fall 0.12 and 0.22 ns; 0 wrong decisions, 0
  latch_upsets, decision_overlap_mv 1.9 and 0. A cycle costs 273 accepted
  points at ff_hot and 353 at ss_cold, and a `dc` run at tt about
  400 CPU-seconds with the merged extracted `int1` (build/exp/k_tt), where
  the second try took 700 (build/exp/j_tt).
- Measured and not taken: `.option bypass=1` cut a `dc` run by about 22 %,
  but at +70 % the averaged code came out one code in 120 lower than
  without it at each of tt, ss_cold, ss_hot and ff_hot (sim runs
  build/exp/fullb_tt, gb_* against full_tt, g_*); the figures are not the
  same, so `dc` runs without it.

## ota1: gain lost at 0.6 V differential output
- Failed: ota1's open-loop gain at ss_cold was 68.0 dB at rest but 57.3 dB
  at ±0.6 V differential output, and 44 dB at ss_hot (`ota1_ac` with the
  output held off rest, schematic). ota2 fell the same way, to 43.5 dB at
  ss_hot. The gain row had read the value at rest only.
- Cause: at outp = 1.2 V and a 1.62 V supply the PMOS top and its cascode
  share 0.42 V. The lvt PMOS keep their output resistance only with about
  0.3 V across them (a top at 60 uA has 34 uS at 0.2 V and 11 uS at 0.3 V
  at ss, -40 C), and MP2 was left with 0.15 V against a Vdsat of 0.11 V.
  Moving headroom from the tops to the cascodes with the vbpc diode alone
  gave at most 59 dB at ss_cold, because the tops then lost theirs.
- Fix: the PMOS sources and cascodes of both OTAs are regular Vt, which
  keep about three times the output resistance of the lvt devices at 0.2 V
  across. The cascodes are L = 0.5 for a lower Vdsat and half the gate
  capacitance on the folding nodes, and the vbpc diode is W/L = 3, which
  puts 0.17 to 0.25 V across the tops. The worst gain over ±0.6 V is now
  67.2 dB for ota1 (schematic) and 64.3 dB for ota2 (ss_hot), from `signoff
  sim` runs made while the change was designed (not kept); the `.ci/run` of
  ff735b5 read 67.05 dB for the extracted ota1 and 64.29 dB for ota2. At
  L = 1 the regular cascodes had cut ota1's phase margin at ss_cold from 77
  to 66 degrees; at L = 0.5 the same run read 73.5 degrees.
- The reference node ib now sits at 0.38 to 0.95 V instead of 0.83 to
  1.56 V over the corners, and ota1 draws about 2 % less, from the bias
  block's copy at the lower drain voltage.

## startup: the co-simulation fell behind during the supply ramp
- Failed: `startup` at tt, in the sign-off run of this head before its
  commit (time points timed by p1d and lat, no points at the clock's rise):
  ngspice aborted at 13.1 us with "Timestep too small" on a DWA output
  bridge, and the run gave no value. The run printed "XSPICE time is behind
  vtime" at 5.12 us, when the supply passed 0.92 V.
- Cause: at that moment p1 (lclk) and the two latches that RST_N presets
  high follow the supply across the input bridge's fixed threshold (half
  the final VDD) in a long step. d_cosim then accepted an analog time behind
  the time that Icarus had reached, and the logic's outputs were scheduled
  out of step with the analog side; a later output bridge ramp collapsed the
  time step. The same message stands in three of four earlier `startup` runs
  that settled normally, so whether it ends in an abort depends on the
  steps that follow. Runs at tt of three variants (sim runs
  build/exp/x_su1 to x_su3): as committed, aborted; with time points every
  0.1 ns for 4 ns after each clock rise, where the logic takes lclk and
  answers, t_us 0; with the earlier fixed ladder after the clock's fall,
  t_us 0.
- Fix: `startup` keeps the points over lat and adds the points at the
  clock's rise (a PWL that wraps in phase 2, as the clock does), as it had
  before the clock became a PWL. `dc` needs none: its logic leaves reset
  with the supply already up.

## drift: a braced parameter in a B-source expression
- Failed: the first `drift` run at tt gave -126 mV a cycle at code 2, with
  every b line of the DAC gates at 1 V while p2c was low.
- Cause: in the B-source `v = {1-sel} * v(p2cs)` the braced expression
  entered the formula without parentheses, so it read as
  1 - sel v(p2cs).
- Fix: the formula is written `(1 - {sel}) * v(p2cs)`; the gate lines now
  idle at 0 V and VDD (-5.65 mV a cycle at tt on the extracted int1).
## ota1 layout: input pair too far from a substrate tap
- Failed: Magic's LU.2 (N diffusion within 15 um of a P tap) on the upper
  half of the input pair and on the CMFB switches, in the first symmetric
  drawing of ota1.
- Cause: the only substrate tap was the vss row at the bottom edge, 19 um
  below the top of the pair.
- Fix: a second tap row between the pair and the n-well. It has no met2, so
  that nothing runs beside the inp gate bar; it meets vss under the vss drop.

## ota1 layout: nsdm gaps between the N-row strips
- Failed: KLayout's nsdm.1 (0.38 um) between the sinks, the cascodes, the
  tail and the bias devices, drawn 0.6 um apart.
- Cause: each strip draws its own nsdm 0.125 um beyond its diffusion, which
  leaves 0.35 um gaps.
- Fix: one nsdm over the whole N row.

## int1 layout: over the area budget, then met3 too near the array
- Failed: the first mirrored drawing was 158 x 182 um against the budget
  of 160 x 160 um. Compacted (dummy rows above and below the array cut to
  4.6 um, bus and channel tracks 0.6 um apart), it failed Magic's capm.11
  (MiM cap to unrelated met3 under 1.34 um) where the channel's risers met
  the bottom row, and met3.2 in the 0.05 um notches between via pads 0.6 um
  apart on one riser.
- Cause: the channel's top was moved to 1.2 um below the bottom row's
  capm, and the risers were drawn 0.4 um wide between 0.5 um pads.
- Fix: the array starts 2 um above the channel's top, and a riser is as
  wide as its pads (0.5 um); columns stay 0.8 um apart. The cell is
  158 x 153.5 um.

## drift: alterparam does not reach a B-source's braces
- Failed: in the first run with the alternating case, x1 ramped by
  -0.45 V a cycle into the rail: every unit stayed selected.
- Cause: the deck switches its case with `alterparam` and `reset`; the
  braced expressions inside the B-sources that select the units kept the
  value first read, while those of plain sources followed.
- Fix: the case enters through three DC sources (m40, s01, s23) that the
  B-sources read as node voltages.

## startup: KLU crawled after the supply ramp at tt
- Failed: in the first `.ci/run` with the mirrored `int1`, `startup` at tt
  ran past 40 minutes (the other corners took 7 to 10) and CI was stopped.
  From the end of the ramp on, ngspice advanced some 6 ns a second: its
  steps grew 0.13, 0.26, 0.52 ns and were then cut eightfold, every 0.9 ns,
  with every saved node at rest.
- Cause: the KLU solver that `startup` selected. On the same deck to 12 us,
  with KLU the run stood at 10.6 us after 200 s, and with the default sparse
  solver it was at 12 us, as fast as the earlier `int1` with KLU (private
  runs, not kept). A change of the input bridges, tried first, did not help.
- Fix: `startup` uses the default solver.

## Model: the spectrum lost the flicker noise under the DC lobe
- Failed: `spectrum.measure` filled the DC lobe (bins 1 to 6) with the mean
  of bins 7 to 13, so 16.5 µVrms of 1/f noise from 10 Hz read 9.9 µV in a
  2^14 record and 13.0 µV in 2^16, and the SNDR of one record scattered
  0.69 dB over noise seeds (review finding R21).
- Cause: 1/f noise has as much power in each decade, and most of the
  10 Hz to 20 kHz band's decades lie below the lobe's edge (234 Hz at 2^16).
  The scatter came mostly from the shaped quantization noise, which sits in
  the top few bins of the band.
- Fix: the caller passes the flicker's known in-band power; `measure` adds
  its part below the lobe's edge from the 1/f density, and the lobe's fill
  leaves out the neighbours' 1/f share. The SNDR record is 2^18 samples:
  0.14 dB of seed scatter at tt (20 seeds), against 0.34 dB at 2^16.

## Model: the OTA decks fell back to gmin stepping at every operating point
- Failed: the model's `ota1` deck took 3.4 CPU-seconds at tt once it held
  the output at four swing points, and 20 s as a DC sweep of the hold
  source; the sweep's summing-node voltages also scattered by tens of µV
  with the tolerances that let it run at all.
- Cause: each .op (and each sweep point) failed its first Newton run and
  went through ngspice's dynamic gmin stepping.
- Fix: an .op and a one-point .ac at each swing point, with
  `.option gminsteps=1`: the same operating points and gains (ocm_v and
  every swing gain equal in the printed digits) in 2.6 s at ss_hot.

## Agreement: the dc run's netlist has no ota1 of its own
- Failed: the first post script on `dc` (ss_hot, +70 %) stopped with "no
  subcircuit ota1", and with it every row of that run went unmeasured.
- Cause: the dc deck instantiates `int1`, whose extracted netlist holds
  `ota1` flattened (its nets named xota_*); sign-off writes no separate
  `ota1` for a bench that does not instantiate it. The post script's
  SIGNOFF_HEADER also names a file that is not written in a deck's run
  folder.
- Fix: the model carves `ota1` out of the extracted `int1` (the devices on
  its xota_* nets, wiring to int1's other nets taken to ground; at tt its
  gain reads 73.2 dB against 73.7 dB for sign-off's own extraction of the
  cell), and the post script takes the header from the run's deck, above
  its cells.
