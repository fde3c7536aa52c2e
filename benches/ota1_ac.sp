ota1_ac: ota1 open-loop gain and the differential and common-mode loop gains in the integration phase
* The OTA sits in the first integrator's integration-phase network (Ci1 across, Cs1
* and DAC units to the references, the second stage and quantizer as load), fed by
* the bias block. The SC CMFB sets the operating point, so a transient with the
* clocks running settles it first; the floating nodes (summing nodes, CMFB sense
* node) are then held at their settled values through 1e12 ohm, the clocks are held
* in the integration phase (p2 high), and .op and .ac follow.
* Loop gains by double injection (Tian): a voltage and a current probe at each break,
* the differential loop broken between the summing nodes and the OTA inputs, the CMFB
* loop between the sense caps and the sink gates (ota1's route resistor Rctl opened).
* Prints: gain_db (open-loop differential gain at 10 Hz), gbw_mhz (its unity-gain
* frequency, loaded), ugf_mhz and pm_deg (differential loop), cm_ugf_mhz and
* cm_pm_deg (CMFB loop), vocm_v (output common mode), idd_ua (ota1 supply current).
.include ../ip/ota1.spice
.include ../ip/bias.spice

* ---- supplies and bench sources
vddo vddo 0 {vdd}
vdda vdda 0 {vdd}
* IBIAS: 10 uA into the bias block, 10 Meg in parallel
iibias vdda ibias 10u
ribias vdda ibias 10Meg
* VCM: 0.9 V through 50 ohm, 100 pF at the pin
vvcm vcms 0 0.9
rvcm vcms vcm 50
cvcm vcm 0 100p
* Clocks, T = 390.6 ns, 1 ns edges: p2 high 5..193 ns, p1 high 199..389 ns.
* The dc values hold the integration phase (p2 high) for .op and .ac.
vp2  p2  0 dc {vdd} pulse(0 {vdd} 4n 1n 1n 188n 390.6n)
vp2b p2b 0 dc 0     pulse({vdd} 0 4n 1n 1n 188n 390.6n)
vp1  p1  0 dc 0     pulse(0 {vdd} 198n 1n 1n 190n 390.6n)
vp1b p1b 0 dc {vdd} pulse({vdd} 0 198n 1n 1n 190n 390.6n)

* ---- device under test
xb vdda 0 ibias ib1 ib2 bias
x1 vddo 0 inp inn outp outn vcm ib1 p1 p1b p2 p2b ota1
* ota2's reference, so the bias block runs at its real load
xpd ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ---- differential loop break: summing node (s) | probe | OTA input
vtp inp sp dc 0 ac 0
itp 0 sp dc 0 ac 0
vtn inn sn dc 0 ac 0 180
itn 0 sn dc 0 ac 0 180
* ---- CMFB loop break: sense node ctlc | probe | sink gates ctl (Rctl opened in .control)
vtc x1.ctl x1.ctlc dc 0 ac 0
itc 0 x1.ctlc dc 0 ac 0

* ---- floating nodes: their DC path for .op and .ac. At DC the caps are open, so the
* summing nodes and the CMFB sense node keep only the charge that the transient left
* on Ci and Cc. Each hold copies that: the node follows what its cap ties it to (the
* opposite output; the output common mode) plus the voltage the cap held at the end
* of the transient, through a resistor that is 1e12 during the transient (inert) and
* 1e9 / 10 Meg afterwards, far below the loops' crossovers (the SC refresh itself is
* 1/(fs Cr) = 3.9 Meg).
rhp sp hp 1e12
ehp hp hpq outn 0 1
vhpq hpq 0 dc 0
rhn sn hn 1e12
ehn hn hnq outp 0 1
vhnq hnq 0 dc 0
rhc x1.ctlc hc 1e12
ehc1 hc hc1 outp 0 0.5
ehc2 hc1 hcq outn 0 0.5
vhcq hcq 0 dc -0.15

* ---- integrator reset for the first 3 us of the transient (as RST_N), open in .op
vrst rst 0 dc 0 pwl(0 1 3u 1 3.01u 0)
srp outp sn rst 0 swrst
srn outn sp rst 0 swrst
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15

* ---- integration-phase network, per side
* Ci1: 8 units of 375 fF from outp to the opposite summing node sn
XCip0 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip1 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip2 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip3 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip4 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip5 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip6 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCip7 outp sn sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* Ci1: 8 units of 375 fF from outn to the opposite summing node sp
XCin0 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin1 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin2 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin3 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin4 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin5 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin6 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCin7 outn sp sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* Cs1: 4 units from sp to a low-impedance node (integration phase)
XCsp0 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsp1 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsp2 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsp3 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* DAC: 4 units from sp to a low-impedance node (the references)
XCdp0 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdp1 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdp2 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdp3 sp vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* Cs1: 4 units from sn to a low-impedance node (integration phase)
XCsn0 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsn1 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsn2 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCsn3 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* DAC: 4 units from sn to a low-impedance node (the references)
XCdn0 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdn1 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdn2 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
XCdn3 sn vcm sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7
* Cs2 of the second integrator (250 fF) on outp
XCxp0 outp vcm sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
* quantizer: 16 x 25 fF on outp
XCqp0 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp4 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp5 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp6 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp7 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp8 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp9 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp10 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp11 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp12 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp13 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp14 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqp15 outp vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* Cs2 of the second integrator (250 fF) on outn
XCxn0 outn vcm sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
* quantizer: 16 x 25 fF on outn
XCqn0 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn4 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn5 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn6 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn7 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn8 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn9 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn10 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn11 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn12 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn13 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn14 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCqn15 outn vcm sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
* estimated wire loads: summing nodes and outputs
cwsp sp 0 20f
cwsn sn 0 20f
cwop outp 0 50f
cwon outn 0 50f

.control
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) v(x1.ctlc) i(vtp) i(vtn) i(vtc) i(vddo)
altermod sky130_fd_pr__res_generic_m1 rsh=1e12

* 1. settle with the clocks running; end inside an integration phase (k = 30)
tran 1n 11.88u
let nt = length(time)
let s_sp = v(sp)[nt-1]
let s_sn = v(sn)[nt-1]
let s_c = v(x1.ctlc)[nt-1]
let tr_ocm = (v(outp)[nt-1] + v(outn)[nt-1])/2
let d_sp = s_sp - v(outn)[nt-1]
let d_sn = s_sn - v(outp)[nt-1]
let d_c = s_c - tr_ocm
echo "info: end of the transient: output CM $&tr_ocm V, summing nodes $&s_sp $&s_sn V, ctlc $&s_c V"
alter vhpq dc = $&d_sp
alter vhnq dc = $&d_sn
alter vhcq dc = $&d_c
alter rhp resistance = 1e9
alter rhn resistance = 1e9
alter rhc resistance = 10e6

* 2. operating point with the clocks held in the integration phase
op
let vocm_v = (v(outp) + v(outn))/2
let idd_ua = -i(vddo)*1e6
let vodm_mv = (v(outp) - v(outn))*1000
echo "vocm_v = $&vocm_v"
echo "idd_ua = $&idd_ua"
echo "info: output differential offset at the op $&vodm_mv mV"
if abs(vocm_v - 0.9) > 0.025
  echo "ERROR: output common mode $&vocm_v V is more than 25 mV from VCM"
end

* 3. differential loop: voltage injection, then current injection
alter vtp acmag=1
alter vtn acmag=1
ac dec 20 1 10g
let va = (v(sp) - v(sn))/2
let ia = (i(vtn) - i(vtp))/2
let adm = (v(outp) - v(outn))/(v(inp) - v(inn))
let adm_db = db(adm)
let gain_db = -1
let gbw = -1
meas ac gain_db find adm_db at=10
meas ac gbw when adm_db=0 fall=1
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 20 1 10g
alter itp acmag=0
alter itn acmag=0
let vb = (v(sp) - v(sn))/2
let ib = (i(vtn) - i(vtp))/2
let s1 = (1 - ib)/vb
let y12 = -ac1.ia - s1*ac1.va
let y11 = s1 - y12
let s2 = ib/vb
let y22 = ac1.ia - s2*ac1.va
let y21 = s2 - y22
let tdm = (y12 + y21)/(y11 + y22)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
let ugf = -1
let ph_dm = 1000
meas ac ugf when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1

* 4. CMFB loop: voltage injection, then current injection
alter vtc acmag=1
ac dec 20 1 10g
let va = v(x1.ctlc)
let ia = -i(vtc)
alter vtc acmag=0
alter itc acmag=1
ac dec 20 1 10g
let vb = v(x1.ctlc)
let ib = -i(vtc)
let s1 = (1 - ib)/vb
let y12 = -ac3.ia - s1*ac3.va
let y11 = s1 - y12
let s2 = ib/vb
let y22 = ac3.ia - s2*ac3.va
let y21 = s2 - y22
let tcm = (y12 + y21)/(y11 + y22)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
let cm_ugf = -1
let ph_cm = 1000
meas ac cm_ugf when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1

* 5. figures; a measure that did not run leaves its sentinel and prints ERROR
let gain_db = ac1.gain_db
let gbw_mhz = ac1.gbw/1e6
let ugf_mhz = ac2.ugf/1e6
let pm_deg = 180 + ac2.ph_dm
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180 + ph_cm
if gain_db < 0
  echo "ERROR: open-loop gain not measured"
end
if gbw_mhz < 0
  echo "ERROR: open-loop unity-gain frequency not found"
end
if ugf_mhz < 0
  echo "ERROR: differential loop crossover not found"
end
if pm_deg > 900
  echo "ERROR: differential loop phase not measured"
end
if cm_ugf_mhz < 0
  echo "ERROR: CMFB loop crossover not found"
end
if cm_pm_deg > 900
  echo "ERROR: CMFB loop phase not measured"
end
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
