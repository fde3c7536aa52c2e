* qsum: one comparator's passive summing network (ullshaper quantizer)
*
* Per side, caps Cq x (1, 4, 2, 1), Cq = 25 fF (cap_mim_m3_1 w=l=3.35 um:
* 2.0 fF/um^2 x 11.2 um^2 + 0.19 fF/um x 13.4 um = 25.0 fF), every weight
* made of repeated unit instances so the ratios are exact by construction:
*   positive side, top plate outp: bottoms on up, x1p, x2p, ta
*   negative side, top plate outn: bottoms on un, x1n, x2n, tb
* Reset (p2r high): every bottom plate, the tap caps' too, and both top
* plates at vcm. Evaluate: bottoms on their signals, the top plates float on
* the comparator gates, so at the decision
*   v(outp) - v(outn) = [u + 4 x1 + 2 x2 + (ta - tb)] / 8 x Ctot/(Ctot + Cp)
* with Ctot = 8 Cq = 200 fF and Cp the top-plate load (comparator gate,
* reset switch, wire, about 10 fF): a common gain of about 0.95 that scales
* the thresholds with the signal, so it moves no trip point.
*
* Only the x2 caps are sampled on their bottom plates (switches open on p1d
* falling), because int2 starts to integrate on p2, 1 ns later. The u, x1
* and tap caps stay on their sources until p2r rises, after the decision is
* latched: x1 holds until the DAC charge at p2r, and u moves by microvolts
* in the decision's few ns. This holds the top plates through 150 fF to
* driven nodes while the comparator decides. With every bottom plate floating
* (the first cut) the top plates had a few fF to ground, and the charge of
* the opening switches, which differs between 0.585 V and 1.215 V, moved the
* comparator input by up to 15 mV (130 mV in y) and its kickback by 300 mV.
* A local break-before-make pair (ev, rs) from p2r, p2rb drives these
* switches and their resets: ev falls before rs rises, and rs falls before
* ev rises.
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
* threshold): the top-plate reset did not finish there. 25..100 fF settle in
* a few ns, far inside the 190 ns phases.
* TG junctions: nf=1, ad=as=0.29*w, pd=ps=2*(w+0.29).

* ---------------------------------------------------------------- leaf gates
* Every MOS: nf=1, ad = as = 0.29*w, pd = ps = 2*(w+0.29).
.subckt qsum_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends qsum_inv

* y = not (a or b)
.subckt qsum_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends qsum_nor2

* always-on transmission gate: one inverter's delay without the inversion
.subckt qsum_tg a y vdd vss
XMN a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP a vss y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends qsum_tg

* ---------------------------------------------------------------- the cell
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

* ---- evaluate switches: u, x1 and taps on ev, x2 on p1d
XS1PN up  ev   bup  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1PP up  evb  bup  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2PN x1p ev   bx1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2PP x1p evb  bx1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3PN x2p p1d  bx2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3PP x2p p1db bx2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4PN ta  ev   btp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4PP ta  evb  btp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1NN un  ev   bun  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1NP un  evb  bun  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2NN x1n ev   bx1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2NP x1n evb  bx1n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS3NN x2n p1d  bx2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3NP x2n p1db bx2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS4NN tb  ev   btn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4NP tb  evb  btn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- reset switches: every bottom plate to vcm (x2 on p2r, the rest on rs)
XR1PN vcm rs   bup  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1PP vcm rsb  bup  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2PN vcm rs   bx1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2PP vcm rsb  bx1p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3PN vcm p2r  bx2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3PP vcm p2rb bx2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR4PN vcm rs   btp  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4PP vcm rsb  btp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1NN vcm rs   bun  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR1NP vcm rsb  bun  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2NN vcm rs   bx1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2NP vcm rsb  bx1n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR3NN vcm p2r  bx2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR3NP vcm p2rb bx2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR4NN vcm rs   btn  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR4NP vcm rsb  btn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- top-plate reset (p2r): both top plates to vcm, clearing the
* comparator's kickback before the next evaluation
XT1PN vcm p2r  outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1PP vcm p2rb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1NN vcm p2r  outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1NP vcm p2rb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- break-before-make pair from p2r: ev rises only once rs is low, and rs
* only once ev is low (each NOR reads the other chain's last gate). The true
* phases leave through two inverters, the complements through an always-on
* gate and one inverter, so both cross together. Minimum gates: each chain
* drives six switch gates (about 8 fF).
XGE p2r rs ev0 vdd vss qsum_nor2
XGR p2rb ev rs0 vdd vss qsum_nor2
XEV1 ev0 ev1 vdd vss qsum_inv
XEV2 ev1 ev vdd vss qsum_inv
XEV3 ev0 evc vdd vss qsum_tg
XEV4 evc evb vdd vss qsum_inv
XRS1 rs0 rs1 vdd vss qsum_inv
XRS2 rs1 rs vdd vss qsum_inv
XRS3 rs0 rsc vdd vss qsum_tg
XRS4 rsc rsb vdd vss qsum_inv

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
C11 ev   vss 2f
C12 evb  vss 2f
C13 rs   vss 2f
C14 rsb  vss 2f

.ends qsum
