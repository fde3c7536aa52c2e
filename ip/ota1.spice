* ota1: first-integrator OTA of ullshaper.
* NMOS-input folded cascode, fully differential, switched-capacitor CMFB.
* Reference: 10 uA sunk out of ib by the bias block (PMOS wide-swing diode here).
* Currents: tail 60 uA, each PMOS top source 60 uA, each output branch 30 uA,
* six 10 uA bias branches; about 180 uA from vdd in all.
* The PMOS sources and cascodes are regular Vt: outp = 1.2 V at 1.62 V leaves 0.42 V for
* a top and its cascode, where lvt PMOS lose most of their output resistance.
* CMFB: Cc from each output to ctl, which drives the output sinks. Cr sits across
* Cc on p1 (hold phase) and is refreshed between vcm and vbref on p2 (integration
* phase), so the integration phase sees Cc alone. In steady state
* vout_cm - vcm = v(ctl) - v(vbref), and vbref is a replica of the sinks' gate
* voltage at their nominal 30 uA.
.subckt ota1 vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b

* ---- PMOS reference: wide-swing cascoded diode, its source device matched to the tops
* 10 uA, two 20 um fingers: the unit of every PMOS current source (L = 2: gds and 1/f)
XMP0  x0   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* cascode of the reference at the density of MP2, so v(x0) = v(fa) and the tops copy exactly
XMP0c ib   vbpc x0  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- NMOS reference (vbn): 10 uA from a cascoded PMOS copy into a wide-swing diode
XMP3  x3   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMP3c vbn  vbpc x3  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* unit NMOS source: W = 3, L = 1 at 10 uA (Vov about 0.2 V)
XMN4c vbn  vbnc y4  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4  y4   vbn  vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- CMFB reference vbref: a copy of one sink finger pair (W = 6, L = 2 at 10 uA),
* cascoded like the sinks, on its own branch so that the refresh charge of Cr does not
* kick the tail bias
XMP7  x7   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMP7c vbref vbpc x7 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN5c vbref vbnc y5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN5  y5   vbref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ---- NMOS cascode bias vbnc: diode at about 1/5 the W/L of a cascode unit (Vth + 2 Vov)
XMP6  x6   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMP6c vbnc vbpc x6  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN7  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- PMOS cascode bias vbpc: diode at about 1/13 the W/L of a cascode unit, 10 uA.
* W/L = 3 leaves 0.17 to 0.25 V across the tops and 0.18 V or more across MP2 at
* outp = 1.2 V over the corners.
* Its sink copies an uncascoded mirror of ib (MP9 -> MN9), not vbn: at power-up, with
* vbpc high every cascode is off and the bias block pulls ib low, which turns MP9 on
* and pulls vbpc down, so the all-off state cannot hold (start-up).
XMP5  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP9  vbs  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMN9  vbs  vbs  vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN8  vbpc vbs  vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- main path
* tail 60 uA: 6 units
XMN0  tail vbn  vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
* input pair: lvt, 30 uA each in weak inversion (gm/Id about 23); W*L = 225 um^2 for 1/f;
* 32 fingers of 9.375 um each, drawn ABBA (common centroid) between dummies
XMN1a fa   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.75 nf=32 ad=42 as=43.31 pd=308.96 ps=318.62
XMN1b fb   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.75 nf=32 ad=42 as=43.31 pd=308.96 ps=318.62
* PMOS top sources 60 uA: 6 units, Vdsat about 0.12 V, gm about the pair's. Regular Vt:
* at 0.2 V across, a third of the lvt device's gds (10 against 34 uS at ss, -40 C)
XMP1a fa   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
XMP1b fb   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=2 nf=12 ad=34.8 as=40.6 pd=243.48 ps=284.06
* PMOS cascodes 30 uA: 3 units of 20 um. Regular Vt for gm/gds (about 60 against 18 for
* lvt at 0.2 V across, ss, -40 C); L = 0.5 for a lower Vdsat (0.11 V at ss, 85 C) and
* half the gate capacitance on fa and fb
XMP2a outn vbpc fa  vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMP2b outp vbpc fb  vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
* NMOS cascodes 30 uA: 3 units
XMN2a outn vbnc sa  vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN2b outp vbnc sb  vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
* output sinks 30 uA, gate is the CMFB control node. Their 1/f noise reaches the
* output unattenuated: at W*L = 9 um^2 they made 98 % of the in-band noise, so
* W*L = 36 um^2 (W/L = 9, as before, for the same Vov and headroom); 4 fingers each, ABBA
XMN3a sa   ctl  vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.52 as=3.15 pd=19.12 ps=23.9
XMN3b sb   ctl  vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 nf=4 ad=2.52 as=3.15 pd=19.12 ps=23.9

* ---- switched-capacitor CMFB
* sense caps Cc = 150 fF (8.66 um square) from each output to ctl
XCca outp ctlc sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCcb outn ctlc sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* refresh caps Cr = Cc = 150 fF: against Cc plus the sink gates (about 0.7 pF on ctlc)
* each refresh removes about 30 % of the CM error
XCra ra1 ra2 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCrb rb1 rb2 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
* p1: Cr across Cc (output side, ctl side); lvt transmission gates, small for little injection
XSa1n outp p1  ra1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa1p outp p1b ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa2n ctlc p1  ra2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa2p ctlc p1b ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb1n outn p1  rb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb1p outn p1b rb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb2n ctlc p1  rb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb2p ctlc p1b rb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p2: Cr refreshed between vcm (output side) and vbref (ctl side)
XSa3n vcm  p2  ra1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa3p vcm  p2b ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa4n vbref p2 ra2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSa4p vbref p2b ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb3n vcm  p2  rb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb3p vcm  p2b rb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb4n vbref p2 rb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.42 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSb4p vbref p2b rb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* route from the sense caps (ctlc) to the sink gates (ctl): a kit metal1 resistor,
* about 1 ohm, so that the drawn cell keeps the two nets apart. The AC bench opens it
* (altermod) and injects across it to break the CMFB loop.
Rctl ctlc ctl sky130_fd_pr__res_generic_m1 w=0.5 l=4

.ends ota1
