* ota2: second-integrator OTA of ullshaper.
* The topology of ota1 (NMOS-input folded cascode, fully differential, SC CMFB) at a
* quarter of its currents: 2.5 uA reference sunk out of ib by the bias block, tail
* 15 uA, each PMOS top source 15 uA, each output branch 7.5 uA, six 2.5 uA bias
* branches; about 45 uA from vdd in all. Units are ota1's at a quarter of the width
* (or four times the length) so the bias voltages and margins are the same; the PMOS
* sources and cascodes are regular Vt as in ota1, for gain at 0.6 V differential out.
* CMFB: Cc from each output to ctlc, routed to ctl, which drives the output sinks.
* Cr sits across Cc on p1 and is refreshed between vcm and vbref on p2. In steady
* state vout_cm - vcm = v(ctl) - v(vbref); vbref replicates the sinks' gate voltage.
.subckt ota2 vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b

* ---- PMOS reference: wide-swing cascoded diode, 2.5 uA
* unit PMOS source: W = 10, L = 2 at 2.5 uA
XMP0  x0   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit PMOS cascode: W = 5, L = 0.5 at 2.5 uA
XMP0c ib   vbpc x0  vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- NMOS reference vbn
XMP3  x3   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3c vbn  vbpc x3  vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* unit NMOS cascode: W = 1, L = 0.5; unit NMOS source: W = 0.75, L = 1 (ota1's W/L)
XMN4c vbn  vbnc y4  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4  y4   vbn  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ---- CMFB reference vbref: a copy of the vbn cell on its own branch
XMP7  x7   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP7c vbref vbpc x7 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5c vbref vbnc y5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5  y5   vbref vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ---- NMOS cascode bias vbnc: ota1's diode at a quarter of the W/L
XMP6  x6   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6c vbnc vbpc x6  vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN7  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- PMOS cascode bias vbpc: diode at about 1/13 the W/L of a cascode unit, 2.5 uA,
* ota1's W/L = 3 at a quarter.
* Its sink copies an uncascoded mirror of ib (MP9 -> MN9), not vbn: at power-up, with
* vbpc high every cascode is off and the bias block pulls ib low, which turns MP9 on
* and pulls vbpc down, so the all-off state cannot hold (start-up).
XMP5  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMP9  vbs  ib   vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN9  vbs  vbs  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMN8  vbpc vbs  vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=1 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ---- main path
* tail 15 uA: 6 units
XMN0  tail vbn  vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=6 ad=0.6525 as=0.87 pd=6.24 ps=8.32
* input pair: lvt, 7.5 uA each; small, so the summing node stays light (Ci2 = 250 fF)
XMN1a fa   inp  tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMN1b fb   inn  tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* PMOS top sources 15 uA: 6 units
XMP1a fa   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMP1b fb   ib   vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* PMOS cascodes 7.5 uA: 3 units
XMP2a outn vbpc fa  vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMP2b outp vbpc fb  vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* NMOS cascodes 7.5 uA: 3 units
XMN2a outn vbnc sa  vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMN2b outp vbnc sb  vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
* output sinks 7.5 uA: 3 units, gate is the CMFB control node
XMN3a sa   ctl  vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=1 nf=3 ad=0.435 as=0.435 pd=4.16 ps=4.16
XMN3b sb   ctl  vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=1 nf=3 ad=0.435 as=0.435 pd=4.16 ps=4.16

* ---- switched-capacitor CMFB
* sense caps Cc = 60 fF (5.5 um square) from each output to ctlc
XCca outp ctlc sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCcb outn ctlc sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* refresh caps Cr = 40 fF (4.5 um square): Cr/Cc = 2/3 as in ota1
XCra ra1 ra2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCrb rb1 rb2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* p1: Cr across Cc; minimum lvt transmission gates
XSa1n outp p1  ra1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa1p outp p1b ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa2n ctlc p1  ra2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa2p ctlc p1b ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb1n outn p1  rb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb1p outn p1b rb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb2n ctlc p1  rb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb2p ctlc p1b rb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p2: Cr refreshed between vcm (output side) and vbref (ctl side)
XSa3n vcm  p2  ra1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa3p vcm  p2b ra1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa4n vbref p2 ra2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSa4p vbref p2b ra2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb3n vcm  p2  rb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb3p vcm  p2b rb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb4n vbref p2 rb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSb4p vbref p2b rb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* route from the sense caps (ctlc) to the sink gates (ctl): estimated wire resistance.
* The AC bench opens it and injects across it to break the CMFB loop.
Rctl ctlc ctl 2

* ---- estimated wire loads
Cw_inp inp vss 3f
Cw_inn inn vss 3f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
Cw_fa fa vss 3f
Cw_fb fb vss 3f
Cw_ctl ctl vss 2f
Cw_ctlc ctlc vss 2f
Cw_tail tail vss 2f
.ends ota2
