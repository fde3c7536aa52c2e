* qsum: one comparator's passive summing network (ullshaper quantizer)
*
* Per side, caps Cq x (1, 4, 2, 1), Cq = 25 fF (cap_mim_m3_1 w=l=3.35 um:
* 2.0 fF/um^2 x 11.2 um^2 + 0.19 fF/um x 13.4 um = 25.0 fF), every weight
* made of repeated unit instances so the ratios are exact by construction:
*   side A, top plate outn: bottoms on up, x1p, x2p, ta
*   side B, top plate outp: bottoms on un, x1n, x2n, tb
* Top-plate sampling with driven bottom plates:
*   p1 high      both top plates at vcm, bottoms on their signals (track)
*   p1 falls     top plates float: the sample of u, x1, x2 (both integrators
*                hold in phase 1, so it is the y[n] of the loop equations)
*   p1d falls    (2 ns later) bottoms leave the signals for vcm; the charge
*                moves the top plates by the weighted sum, with a minus:
*   v(outp) - v(outn) = [u + 4 x1 + 2 x2 + (ta - tb)] / 8 x Ctot/(Ctot + Cp)
* with Ctot = 8 Cq = 200 fF and Cp the top-plate load (comparator gate,
* reset switch, wire, about 10 fF): a common gain of about 0.95 that scales
* the thresholds with the signal, so it moves no trip point. The comparator
* decides (lat, about 2 ns after p1d) while every bottom plate is held at
* vcm, so the top plates sit on 200 fF of driven capacitance: the charge
* of the signal switches as they open goes into vcm, and the comparator's
* kickback moves its inputs a tenth of what it would on a floating network.
* (Bottom-plate sampling, with the bottoms floating from p1d to the
* decision, made a 30 fF island whose switch charge moved decisions by up
* to 0.12 V in y; see doc/failures.md.) The top-plate switches open at one
* voltage, vcm, on both sides, so their charge is common mode and the same
* at every signal.
*
* Weight error: the weights share one top plate and one unit, so the
* systematic error is only the wiring to each bottom plate (a bottom-plate
* parasitic is driven by its source and adds no charge to the top plate);
* the random error is the kit's MIM mismatch, 2.8 %/sqrt(11.2) = 0.84 %
* sigma a unit, 0.84 % on the 1-unit weights and 0.42 % on the 4-unit one.
*
* Switches: lvt transmission gates. Signal and top-plate switches
* nfet_01v8_lvt 0.42/0.42 + pfet_01v8_lvt 0.84/0.35: narrow, for a few fC of
* charge, and 25..100 fF settle in a few ns, far inside the 190 ns phase.
* Regular 1.8 V devices leave a gap around VCM at ss, 1.62 V, -40 C (both
* Vgs ~0.72 V, under threshold). The vcm switches of the bottom plates
* (on while p1d is low) are wider, nfet 2/0.15 + pfet 4/0.35, about
* 0.9 kohm at ss_cold, where the top plates still settle with about 0.4 ns
* (40 mV differential at the start with a 0.63 V input; 7 mV left 1 ns after
* p1d in quant), so lat rises about 2 ns after p1d (clkgen); their charge
* goes into vcm or onto a tracked bottom plate, never into the sample.
* TG junctions: nf=1, ad=as=0.29*w, pd=ps=2*(w+0.29).

.subckt qsum vdd vss up un x1p x1n x2p x2n ta tb vcm p1d p1db p1 p1b outp outn

* ---- side A (u, x1, x2 positive; tap ta): top plate outn (c0 = top plate, capm; c1 = bottom plate, met3)
XCU1P  outn bup  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA1P  outn bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2P  outn bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA3P  outn bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA4P  outn bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB1P  outn bx2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB2P  outn bx2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCT1P  outn btp  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35

* ---- side B (negative signals; tap tb): top plate outp
XCU1N  outp bun  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA1N  outp bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2N  outp bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA3N  outp bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA4N  outp bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB1N  outp bx2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB2N  outp bx2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCT1N  outp btn  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35

* ---- signal switches (p1d): bottom plates track the signals
XS1PN up  p1d  bup  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1PP up  p1db bup  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2PN x1p p1d  bx1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2PP x1p p1db bx1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3PN x2p p1d  bx2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3PP x2p p1db bx2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4PN ta  p1d  btp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4PP ta  p1db btp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1NN un  p1d  bun  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1NP un  p1db bun  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2NN x1n p1d  bx1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2NP x1n p1db bx1n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3NN x2n p1d  bx2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3NP x2n p1db bx2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4NN tb  p1d  btn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4NP tb  p1db btn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- vcm switches (p1d low): every bottom plate, the tap caps' too, to vcm
* from p1d falling to the next p1d rising
XR1PN vcm p1db bup vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1PP vcm p1d  bup vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2PN vcm p1db bx1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2PP vcm p1d  bx1p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3PN vcm p1db bx2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3PP vcm p1d  bx2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4PN vcm p1db btp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4PP vcm p1d  btp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1NN vcm p1db bun vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1NP vcm p1d  bun vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2NN vcm p1db bx1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2NP vcm p1d  bx1n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3NN vcm p1db bx2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3NP vcm p1d  bx2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4NN vcm p1db btn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4NP vcm p1d  btn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- top-plate switches (p1): both top plates at vcm while the bottoms
* track; this also clears the comparator's kickback of the last decision
XT1PN vcm p1   outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1PP vcm p1b  outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1NN vcm p1   outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1NP vcm p1b  outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- estimated wire loads: bottom plates (met3 plate to substrate and
* the strap to the switches), top plates (capm/met4 strap to the comparator)
C1 bup  vss 1f
C2 bx1p vss 2f
C3 bx2p vss 1.5f
C4 btp  vss 1f
C5 bun  vss 1f
C6 bx1n vss 2f
C7 bx2n vss 1.5f
C8 btn  vss 1f
C9 outn vss 3f
C10 outp vss 3f

.ends qsum
