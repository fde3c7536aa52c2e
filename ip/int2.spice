* int2: second integrator of ullshaper (delaying, fully differential, SC).
*
*   x2[n+1] = x2[n] + b2 x1[n],  b2 = Cs2/Ci2 = 1
*
* Cs2 = Ci2 = 250 fF cap_mim_m3_1 (11.2 um square) per side. Same phases as
* int1: phase 1 samples x1 (bottom plate on p1d, top plate at VCM on p1), phase 2
* moves the charge onto Ci2 (top plate to the summing node on p2, bottom plate
* to VCM on p2d). The x1p side feeds the OTA's inn, whose feedback comes from
* outp, so outp rises with x1p. rstn low shorts Ci2.
* Switches: lvt TGs W 2/2, Ron about 6 kohm at ss_cold, Ron x 250 fF = 1.5 ns.
.subckt int2 vdd vss inp inn outp outn vcm ib rstn p1 p1b p1d p1db p2 p2b p2d p2db

xota vdd vss sp sn outp outn vcm ib p1 p1b p2 p2b ota2

xrin rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrip rst rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* positive side: x1p -> Cs2 -> sn, Ci2 from outp to sn
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xsinpn inp p1d bp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinpp inp p1db bp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbpn bp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbpp bp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstpn tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstpp tp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspn tp p2 sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsspp tp p2b sn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcip sn outp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xrstpn sn rst outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstpp sn rstn outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative side: x1n -> Cs2 -> sp, Ci2 from outn to sp
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xsinnn inn p1d bn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinnp inn p1db bn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnn bn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbnp bn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstnn tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstnp tn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnn tn p2 sp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssnp tn p2b sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin sp outn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xrstnn sp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstnp sp rstn outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwtp tp vss 8f
cwtn tn vss 8f
cwsp sp vss 8f
cwsn sn vss 8f
cwop outp vss 20f
cwon outn vss 20f
.ends int2
