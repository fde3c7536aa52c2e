Design review of ullshaper
==========================

Each finding of the design reviews, with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. R1 to R10
come from the review of the plan (by reading, before any circuit), the
flicker case from the second review, R11 to R16 from the review of the
first whole circuit, R17 to R22 from the review of the corners, mismatch
and drawn ``int1``. Severity: high (a binding row fails or reads falsely),
medium (a row is at risk at some corner or the check is weaker than it
reads), low (cost or reporting). Figures name the run that made them; "the
sign-off run" is the ``signoff run`` of ``.ci/run`` named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R1
     - ``qsum`` reset only the comparator node and left the threshold caps
       on their taps, so every threshold became 0 plus offset; the ideal
       loop then used codes 0 and 4 only and x2 reached 0.77 V at ±70 %.
     - high
     - Every top plate is reset to VCM on p1 while the bottom plates, the
       threshold caps' too, track u, x1, x2 and the crossed taps; from p1d
       they go to VCM, which moves the top plates by the weighted sum.
     - Bench ``quant``: trip point of each comparator referred to y at every
       corner; ``dc`` code histogram (codes at ±70 % are the two neighbours
       of the input, as in ``model/loop.py``).
   * - R2
     - The comparator fired while ``qsum`` was reset on phase 2, so
       decisions near a threshold were set by the reset edge.
     - high
     - The top plates float from p1 falling to p1 rising, so no reset edge
       falls near the decision; lat rises about 2 ns after p1d, once the
       bottom plates sit on VCM.
     - Bench ``quant`` on the real ``clkgen`` phases: decision time, lat and
       p2r edges printed at every corner.
   * - R3
     - ``int1`` settling at ss_hot about 167 ns against 160 ns before
       extraction.
     - high
     - ``ota1`` up to 350 µA budget, loaded GBW >= 19 MHz at ss_hot, phase-2
       switches Ron C <= 2 ns.
     - Row ``int1_settle`` at every corner in both configurations (bench
       ``settle`` with the IP's blocks around the extracted ``int1``; bench
       ``settle_int1``, ``int1`` alone, in ``signoff/int1.toml``).
   * - R4
     - CI runtime unmeasured, 30 to 35 min at best.
     - low
     - Faults on cheap rows, one transistor run serves track, swing, power
       and agreement.
     - ``time bash .ci/run``, recorded in the README.
   * - R5
     - ``startup`` timed from VDD reaching 1.62 V never triggers at the
       1.62 V corners.
     - medium
     - Time from the end of a 10 µs ramp of the source behind the pin; a run
       that never settles prints its length.
     - Bench ``startup`` at every corner; planted fault 2 fails it on t_us.
   * - R6
     - The AC benches had no defined operating point under SC CMFB.
     - high
     - Operating point from a transient settled at the same corner; ERROR
       (void run) when an output common mode is over 25 mV from VCM.
     - ``ota1_ac``, ``ota2_ac`` print each phase's output common mode at
       every corner.
   * - R7
     - Overload: in the ideal loop x2 grows without bound beyond about 0.97
       of full scale; no stable input range stated.
     - medium
     - The model finds the stable range with each draw's comparator offsets
       (at least 86.5 % of full scale for DC and -1.25 dBFS for a sine on
       80 draws), and the datasheet states it. Recovery from 50 cycles of
       full-scale DC takes 4 cycles (model, every corner and draw) and 7
       and 6 cycles (transistors, tt), so no reset after repeated extreme
       codes is built.
     - ``make overload`` (bench ``overload_model`` at every corner on 20
       draws, bench ``overload`` on transistors at tt); document
       "Overload" (``doc/overload.md``).
   * - R8
     - At power-up the SR latches start mid-rail and the pointer stays
       unknown while common-mode checks pass.
     - high
     - RST_N presets the latches to code 2, the logic releases reset on
       lclk, whole-circuit benches fail on X at sel or dout.
     - Bench ``rtl`` (reset test in Icarus); ``startup`` fails on any DOUT or
       sel sample between 10 % and 90 % of VDD after reset.
   * - R9
     - Planted fault 1 as first written (one DAC unit 10 % large) moves SNDR
       only to 75 to 79 dB and may go uncaught.
     - medium
     - Fault 1 is DAC unit 0 of ``int1`` drawn 25 % small (and typed so in
       the schematic, so LVS still matches), naming row sndr; the model
       reads the unit from the extraction. The DAC term is printed per draw
       (``dac_uvrms``).
     - ``[[fault]] dac_unit_small`` in the sign-off run of e801e6a: caught
       by row sndr, 71.6 to 74.3 dB on all 80 draws (78.6 to 82.6 dB
       without the fault).
   * - R10
     - Planted fault 2 as first written (CMFB refresh on the wrong phase)
       still refreshes, so no row moves.
     - medium
     - Fault 2 swaps VCM and vbref on ``ota1``'s refresh capacitors, in the
       schematic and in the layout script alike.
     - ``[[fault]] cmfb_refs_swapped`` (row startup) in the sign-off run.
   * - flicker
     - ``ota1``'s flicker noise, about 16.5 µVrms at the input with its charge
       gain of about 2, is in neither the noise budget nor the sndr row.
     - medium
     - Bench ``noise`` integrates it from 10 Hz at each corner; the model
       takes it from .noise of ``ota1`` in its network at each corner and
       draw, referred to the input by (Cs1 + DAC + island)/Cs1, as a seeded
       1/f sequence from 10 Hz.
     - Bench ``noise`` (stretch row) at every corner; bench ``model`` prints
       flicker_uvrms (rows sndr, sfdr).
   * - R11
     - ``settle`` timed the second step (0.5 to 1.0 V): RST_N rose 10 ns
       before p2r of cycle 2; step_v 0.461 V at ss_hot.
     - high
     - RST_N released in phase 1 of cycle 3; the run fails unless x1 starts
       within 5 mV of 0 and steps by 0.49 to 0.51 V; the top's x1 wire loads
       added; the hold cut from 2 µs to 500 ns (x1 within 0.2 µV of its 2 µs
       value from 250 ns on, at tt, ss_hot and ff_hot).
     - ``settle`` prints x1start_mv and step_v at every corner.
   * - R12
     - ``ota1_ac`` and ``ota2_ac`` loaded the outputs with the phase-1
       sampling caps in the phase-2 network, so the margin belonged to
       neither phase.
     - medium
     - One network per phase, each with its feedback factor and load, built
       from ``int1``'s and ``int2``'s own switches and capacitors and four
       real summing networks; pm_deg and cm_pm_deg are the worse phase.
     - ``ota1_ac``, ``ota2_ac`` print pm1, pm2, cm_pm1, cm_pm2 at every
       corner.
   * - R13
     - ``startup`` passed with a dead loop: input 0, DOUT and sel unchecked;
       t_us read one period early.
     - high
     - Input +0.5 of full scale; a sample is bad on a common mode over
       25 mV or a DOUT or sel line between 10 % and 90 % of VDD after reset;
       a mean code more than 2 % of span off its ideal prints the run length;
       t_us from the last bad sample plus one period.
     - ``startup`` at every corner; planted fault 2.
   * - R14
     - The quantizer decided against y = u + 4 x1 + 2 x2 by up to 81 mV at
       tt, and at ss_hot flipped to "below" at y = 0.645 V as lat fell; x2
       then reached 0.569 V. x1 also peaked 0.07 to 0.15 V beyond its sampled
       value at p2r.
     - high
     - Two causes, found by simulation. (1) Every ``qsum`` bottom plate is
       cut on p1d before lat rises, so the top plates float with a few fF
       to ground and take the switches' level-dependent charge and the
       kickback (comparator 2 at 31.46 µs, ss_hot: input difference from
       -12.4 to +3.1 mV as p1d fell, "above" 101 mV below the threshold).
       A fix that kept the u, x1 and tap caps driven until p2r gave no wrong
       decision at ±50 mV in ``quant`` but 18 to 31 wrong decisions in 120
       cycles in ``dc`` at ss_hot and ff_hot (commit 874f9b7), so it was
       taken back. ``qsum`` now samples on its top plates as p1 falls and
       drives every bottom plate to VCM from p1d, and lat waits about 2 ns
       after p1d. (2) Latches flip or decide in long ngspice steps with no
       cause in the circuit (all four at once in one 0.7 ns step in
       ``quant``; the 38.88 µs case in ``dc`` at ss_hot; the StrongARM's
       whole regeneration in one 0.1 to 0.3 ns step in ``dc``, deciding
       against 28 to 140 mV at its input); ``quant`` puts breakpoints every
       0.2 ns around each decision, ``dc``, ``startup`` and ``sine`` every
       0.1 ns from 2.8 to 9.8 ns after each falling clock edge. The spike
       (runs of the earlier ``qsum``, not repeated since): the Cs1 and DAC switches now have one time
       constant (one device a reference, PMOS-led Cs1 switch); what is left
       is the net charge fed through Ci1 onto the lightly loaded output,
       about half of x1's step, the wrong way (``spike``: 0.089, 0.061,
       0.113, 0.088 V at tt, ss_cold, ss_hot, ff_hot). (3) Found later:
       comparator latches that held their decision turn in one long step
       across the clock's rising edge, with nothing in the cell moving, so
       the logic counts another word than the DAC applied (DOUT 10 codes low
       in 120 at tt, +70 %, with the loop's charge balanced on the DAC's
       count); at ss_cold also over lat's fall. Damped trapezoidal
       integration (xmu 0.2) and time points over lat's fall and the
       clock's rise cure ``startup`` (no time reversal at ss_hot) but not
       ``dc`` (5 turns in 120 at tt, twice the CPU time), so ``dc`` keeps
       its settings and counts the turns. Open, listed (``quantizer``,
       rows track_tt, track, track_mc).
     - ``quant`` steps y alternately above and below each threshold, both
       orders, at ±10 and ±50 mV, at every corner; ``dc`` prints
       wrong_decisions, decision_error_mv and the sampled swings beside
       swing_v and latch_upsets; bench ``spike`` prints the excursion at
       phi2dac.
   * - R15
     - ``noise`` took the switch kT/C from .noise of lvt switches, 8 % (tt)
       to 17 % (ss_cold) under the equipartition value.
     - low
     - The larger of the two is used (switch term 13.0 µV at tt, 10.8 at
       ss_cold, 13.4 at ss_hot, 15.2 at ff_hot).
     - ``noise`` at every corner (stretch row).
   * - R16
     - CI cost 239 CPU-minutes on the reviewer's machine: two hours on two
       cores before the mismatch rows, the faults, the model and the drawn
       ``int1``.
     - high
     - ``dc`` and ``startup`` at reltol 2e-3 with a 40 ns maximum step (0.63
       and about 0.4 of the CPU time), ``settle`` held 500 ns instead of
       2 µs, faults on ``startup`` and ``lvs``. Not enough: with the
       extracted int1 a ``dc`` point cost over 9 CPU-minutes here, and with
       the breakpoints over each decision, which the decisions need, over
       17, and ``startup`` with its time points over lat's fall and the
       clock's rise about 28; open, listed (key ``ci_cost``).
     - ``time bash .ci/run``, user plus sys, for the head and for 83864de on
       the same machine, in the README.
   * - R17
     - The drawn ``int1`` couples its switch clocks and DAC gate lines
       unequally onto the two top-plate islands (p1b 5.23 fF onto tp against
       0.50 fF onto tn): x1 drifts -5.6 mV a cycle at tt with u = 0 and code
       2, an input offset of 0.6 to 0.8 % of span, codes low at ss_hot and
       ff_hot and the 0.488 V ``settle`` step.
     - high
     - Fixed: ``int1`` is drawn as one half and its mirror about the
       array's axis with explicit routes (no router); each clock runs on one
       track whose halves mirror, the DAC lines stay in the bus below the
       switches, and a VCM-tied met3 shield lies under the tp strap where it
       crosses the channel. Every line couples alike onto tp and tn
       (``doc/couplings.md``); x1 drifts 0.06 to 0.07 mV a cycle.
     - ``drift`` on the extracted ``int1`` at every corner, row
       ``int1_drift`` (at most 0.5 mV a cycle) in ``signoff/int1.toml`` and
       in ``make crossings``; ``settle_int1`` and the whole-circuit
       ``settle`` (step 0.49 to 0.51 V); ``dc`` (track) at every corner.
   * - R18
     - At ss_cold lat falls 13 to 14 ns after the clock, past the time points
       of ``dc``; ngspice crossed it in one 1.2 to 3.3 ns step and turned SR
       latches: 6 wrong decisions in 120, x2 at 0.969 V.
     - high
     - ``benches/decisions.inc`` puts a point every 0.5 ns from 2 ns after
       lat rises until 2 ns after lat falls, timed by lat itself at every
       corner and draw.
     - ``dc`` at ss_cold and ss_hot: wrong_decisions and
       decision_overlap_mv; the longest step across lat's fall read from the
       waveforms of sim runs build/exp/k_ss_cold and k_ff_hot (0.22 and
       0.12 ns over 139 cycles).
   * - R19
     - Held latches turned at the clock's rise: about one rise in ten,
       ``PULSE`` lost its end-of-rise breakpoint and ngspice took one 4 ns
       step across it; DOUT and the pointer took a word the DAC never
       applied (10 codes low in 120 at tt, +70 %).
     - high
     - Every bench that clocks the whole circuit (``dc``, ``sine``,
       ``startup``, ``overload``, ``spike``) drives CLK from a PWL that
       repeats from 100 ns after the clock falls. ``startup`` keeps points
       at the clock's rise, for the co-simulation during the supply ramp
       (design failures, entry on ``startup``).
     - ``dc`` prints latch_upsets at every corner and on both draws;
       rows track_tt, track and track_mc.
   * - R20
     - ``ota1``'s gain falls inside the allowed swing: 68.0 dB at rest,
       56.5 dB at 0.6 V differential output at ss_cold (PMOS cascode out of
       saturation at outp = 1.2 V); the row saw only the value at rest.
     - high
     - See the entry on ``ota1``'s gain at swing in the design failures.
     - ``ota1_ac`` prints the gain at rest and at ±0.3 and ±0.6 V
       differential output; gain_db is the worst of them (row ota1_gain).
       The model takes ota1's gain at the same points, falling with |x1|
       (bench ``model``).
   * - R21
     - The model's spectrum loses most of the flicker noise below the DC
       lobe's edge and scatters 0.69 dB over seeds with no mismatch, so the
       worst of 20 draws picks the worst record.
     - high
     - A record of 2^18 samples; the 1/f noise below the DC lobe's edge
       added from its known density, and left out of the lobe's fill. Seed
       scatter 0.14 dB (tt parameters, 20 seeds).
     - pytest (``tests/cases/noise_cases.json``): 16.5 µVrms of flicker
       from 10 Hz read within 5 % at 2^16 and 2^18 samples; SNDR sd over
       20 seeds without mismatch at most 0.2 dB; rows sndr and sfdr.
   * - R22
     - CI cost 334.8 CPU-minutes for 4ac2deb: past CI's 120 minutes on a
       2-core machine. 351 of the 424 points of a ``dc`` cycle sat in a
       7 ns ladder of 0.1 ns breakpoints; the extracted ``int1`` had 239
       transistors; the CMFB fault reran ``startup`` at four corners.
     - high
     - Time points timed by the circuit (fine points only over lat's rise
       and 2 ns of regeneration), Magic's netlist with each device's
       fingers merged (101 transistors), the CMFB fault aimed at
       ``ota1_ac``, ``startup`` 20.5 µs after the ramp, ``dc`` from 16.5
       cycles after a 1 µs reset. A ``dc`` run at
       tt went from about 1,000 to about 400 CPU-seconds. ``bypass=1``
       measured and not taken (it moved the codes).
     - ``time bash .ci/run``, user plus sys, on a clean clone, with the CPU
       time of each bench, in the README; key ``ci_cost`` while over 150
       CPU-minutes.
