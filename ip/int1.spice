* int1: first integrator of ullshaper (delaying, fully differential, SC).
*
*   x1[n+1] = x1[n] + b1 (u[n] - v[n]),  b1 = Cs1/Ci1 = 4 Cu / 8 Cu = 0.5
*
* Cu = 375 fF cap_mim_m3_1 (13.7 um square); every capacitor is built of
* separate unit instances so that each unit draws its own mismatch.
* Per side: Cs1 = 4 Cu samples the input, 4 DAC units Cu (one per DWA unit),
* Ci1 = 8 Cu in feedback. Cs1 and the DAC units share one top-plate node
* (tp/tn): phase 1 holds it at VCM, phase 2 joins it to the OTA summing node.
*
* Phase 1 (p1, p1d): bottom plates of Cs1 on the input (bottom-plate sampling:
*   the top-plate switch opens on p1, the input switch 2 ns later on p1d);
*   DAC bottom plates reset to VCM.
* Phase 2 (p2): top plates on the summing node; from p2c (phi2dac through
*   dacdrv's Cs1 leg, which matches the DAC legs' delay) the Cs1 bottom plates
*   go to VCM (charge Cs1 (u/2)
*   moves onto Ci1) and, at the same moment, each DAC unit's bottom plate goes
*   to VREFP or VREFN, so x1 moves only by the net b1 (u - v): the input charge
*   alone would first swing x1 by up to b1 u (0.32 V at 70 % of full scale):
*   unit i, positive side: VREFP when a_i (sel_i and phi2dac), VREFN when b_i
*   (not sel_i and phi2dac); the negative side mirrored. The selected units
*   thus subtract v = (n - 2) 0.45 V from the input charge.
* Polarity: the INP side feeds the OTA's inn, whose feedback comes from outp,
*   so outp rises with INP (non-inverting, as the loop equations want).
* rstn low shorts Ci1 (reset of the modulator).
*
* Switch sizes (lvt devices: at VDD = 1.62 V a standard-Vt gate at mid-rail
* is tens of kohm): input TG Ron about 2-3 kohm at ss_cold over 0.45..1.35 V,
* Ron x Cs1 <= 5 ns (architecture budget 12 ns); summing-node TG carries
* 3 pF: W = 20/20 for Ron about 0.7 kohm at ss_cold (Ron x C about 2 ns).
.subckt int1 vdd vss inp inn outp outn vcm vrefp vrefn ib rstn
+ p1 p1b p1d p1db p2 p2b p2c p2cb
+ a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b

* the OTA: summing nodes sp (OTA inp) and sn (OTA inn)
xota vdd vss sp sn outp outn vcm ib p1 p1b p2 p2b ota1

* reset control: rst = not rstn (minimum inverter, static)
xrin rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrip rst rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------- positive side (INP), top plate tp -> summing node sn
* Cs1: 4 units, bottom plate bp
xcsp0 tp bp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* input switch (p1d): lvt TG, W 6/6 (Ron x Cs1 about 5 ns at ss_cold)
xsinpn inp p1d bp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xsinpp inp p1db bp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
* Cs1 bottom plate to VCM on p2c, with the DAC. Sized so that Cs1 (4 Cu) charges with
* the time constant of one DAC unit to VREFP (0.8 ns at tt): at VCM the PMOS carries
* the charge at every corner (W 30, 4 x the DAC's 3 um at four times the charge, with
* its lower drive at 0.9 V); the minimum NMOS adds little, since at tt and ff an NMOS
* at VCM conducts four times a PMOS and would make Cs1's charge lead the DAC's
xsbpn bp p2c vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbpp bp p2cb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
* top plate to VCM in phase 1 (p1): 3 pF of Cs1 and DAC, W 10/10
xstpn tp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
xstpp tp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
* top plate to the summing node in phase 2 (p2): W 20/20
xsspn tp p2 sn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7
xsspp tp p2b sn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7
* DAC units, positive side: bottom plates dp0..dp3
xcdp0 tp dp0 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdp1 tp dp1 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdp2 tp dp2 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdp3 tp dp3 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xdacp0 vdd vss dp0 vcm vrefp vrefn p1d p1db a0b b0 dacsw
xdacp1 vdd vss dp1 vcm vrefp vrefn p1d p1db a1b b1 dacsw
xdacp2 vdd vss dp2 vcm vrefp vrefn p1d p1db a2b b2 dacsw
xdacp3 vdd vss dp3 vcm vrefp vrefn p1d p1db a3b b3 dacsw
* Ci1: 8 units from outp to sn, with the reset switch
xcip0 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip1 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip2 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip3 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip4 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip5 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip6 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcip7 sn outp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xrstpn sn rst outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstpp sn rstn outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------- negative side (INN), top plate tn -> summing node sp
xcsn0 tn bn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xsinnn inn p1d bn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xsinnp inn p1db bn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xsbnn bn p2c vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbnp bn p2cb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xstnn tn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
xstnp tn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16
xssnn tn p2 sp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7
xssnp tn p2b sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.8 as=4.25 pd=21.12 ps=31.7
* DAC units, negative side: a_i takes them to VREFN, b_i to VREFP (mirrored)
xcdn0 tn dn0 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdn1 tn dn1 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdn2 tn dn2 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcdn3 tn dn3 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xdacn0 vdd vss dn0 vcm vrefp vrefn p1d p1db b0b a0 dacsw
xdacn1 vdd vss dn1 vcm vrefp vrefn p1d p1db b1b a1 dacsw
xdacn2 vdd vss dn2 vcm vrefp vrefn p1d p1db b2b a2 dacsw
xdacn3 vdd vss dn3 vcm vrefp vrefn p1d p1db b3b a3 dacsw
xcin0 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin1 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin2 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin3 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin4 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin5 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin6 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xcin7 sp outn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
xrstnn sp rst outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnp sp rstn outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends int1

* One DAC unit's bottom-plate switches: VCM in phase 1 (p1d, lvt TG W 3/3), then in
* phase 2 VREFP through a PMOS (gate pb low) or VREFN through an NMOS (gate nr high).
* One device a reference: at 1.35 V only the PMOS conducts and at 0.45 V only the
* NMOS. The PMOS (W 3, 0.8 ns with Cu at tt) sets the unit's time constant; the
* NMOS conducts six times as much per um at 0.45 V, so W 0.6 gives it the same
* time constant (a W 3 TG there led by 0.65 ns, and the summing node saw the early
* charge as a spike of 0.07 to 0.21 V on x1).
.subckt dacsw vdd vss d vcm vrefp vrefn p1d p1db pb nr
xvn d p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvp d p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp d pb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnn d nr vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends dacsw
