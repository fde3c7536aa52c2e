* qsum: one comparator's passive summing network (ullshaper quantizer)
*
* Per side, caps Cq x (1, 4, 2, 1), Cq = 25 fF (cap_mim_m3_1 w=l=3.35 um:
* 2.0 fF/um^2 x 11.2 um^2 + 0.19 fF/um x 13.4 um = 25.0 fF), every weight
* made of repeated unit instances so the ratios are exact by construction:
*   positive side, top plate outp: bottoms on up, x1p, x2p, ta
*   negative side, top plate outn: bottoms on un, x1n, x2n, tb
* Reset (p2r high): every bottom plate, the tap caps' too, and both top
* plates at vcm. Evaluate (p1d high): bottoms on their signals, the top
* plates float on the comparator gates; the signal switches open when p1d
* falls (bottom-plate sampling), so
*   v(outp) - v(outn) = [u + 4 x1 + 2 x2 + (ta - tb)] / 8 x Ctot/(Ctot + Cp)
* with Ctot = 8 Cq = 200 fF and Cp the top-plate load (comparator gate,
* reset switch, wire, about 10 fF): a common gain of about 0.95 that scales
* the thresholds with the signal, so it moves no trip point.
*
* Weight error: the weights share one top plate and one unit, so the
* systematic error is only the wiring to each bottom plate (a bottom-plate
* parasitic is driven by its source and adds no charge to the top plate);
* the random error is the kit's MIM mismatch, 2.8 %/sqrt(11.2) = 0.84 %
* sigma a unit, 0.84 % on the 1-unit weights and 0.42 % on the 4-unit one.
*
* Switches: lvt transmission gates, nfet_01v8_lvt 0.42/0.42 (the shortest
* lvt nfet with a model) + pfet_01v8_lvt 0.84/0.35. Regular 1.8 V devices
* leave a gap around VCM at ss, 1.62 V, -40 C (both Vgs ~0.72 V, under
* threshold): the top-plate reset did not finish there. Narrow, so the
* charge they inject when p1d falls stays a few fC, mostly common mode;
* 25..100 fF settle in a few ns, far inside the 190 ns phases.
* TG junctions: nf=1, ad=as=0.29*w, pd=ps=2*(w+0.29).

.subckt qsum vdd vss up un x1p x1n x2p x2n ta tb vcm p1d p1db p2r p2rb outp outn

* ---- positive side: caps (c0 = top plate, capm; c1 = bottom plate, met3)
XCU1P  outp bup  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA1P  outp bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2P  outp bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA3P  outp bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA4P  outp bx1p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB1P  outp bx2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB2P  outp bx2p sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCT1P  outp btp  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35

* ---- negative side
XCU1N  outn bun  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA1N  outn bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA2N  outn bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA3N  outn bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCA4N  outn bx1n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB1N  outn bx2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCB2N  outn bx2n sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XCT1N  outn btn  sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35

* ---- evaluate switches (p1d): bottom plates to the signals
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

* ---- reset switches (p2r): every bottom plate, the tap caps' too, to vcm
XR1PN vcm p2r  bup  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1PP vcm p2rb bup  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2PN vcm p2r  bx1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2PP vcm p2rb bx1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3PN vcm p2r  bx2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3PP vcm p2rb bx2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR4PN vcm p2r  btp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4PP vcm p2rb btp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1NN vcm p2r  bun  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1NP vcm p2rb bun  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2NN vcm p2r  bx1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2NP vcm p2rb bx1n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3NN vcm p2r  bx2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3NP vcm p2rb bx2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR4NN vcm p2r  btn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4NP vcm p2rb btn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- top-plate reset (p2r): both top plates to vcm, clearing the
* comparator's kickback before the next evaluation
XT1PN vcm p2r  outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1PP vcm p2rb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1NN vcm p2r  outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1NP vcm p2rb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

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
C9 outp vss 3f
C10 outn vss 3f

.ends qsum
