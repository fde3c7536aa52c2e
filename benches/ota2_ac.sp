ota2_ac: ota2 open-loop gain and its differential and common-mode loop gains in both phases
* The OTA sits in the second integrator's switched network, built from int2's own
* switches and capacitors, and drives the four summing networks (qsum, with their
* comparators) as in the top. The bias block feeds it. A transient with the clocks
* running settles the SC CMFB; the floating nodes are then held at their settled
* values through 1e12 ohm, and each phase is held in turn for .op and .ac:
*   phase 2, integration: Cs2 on the summing node, Ci2 across; x2 loaded by the
*     open switches of the summing networks and the wires
*   phase 1, hold: Ci2 across; x2 loaded by the 8 summing caps through their
*     switches, the summing networks' top plates floating on the comparators
* Loop gains by double injection (Tian): a voltage and a current probe at each break,
* the differential loop broken between the summing nodes and the OTA inputs, the CMFB
* loop between the sense caps and the sink gates (ota2's route resistor Rctl opened).
* Open-loop gain in the integration phase also with the output held off rest by a DC
* offset across the loop break (the loop returns it at the output): +0.3, -0.3, +0.6
* and -0.6 V differential.
* Prints: gain0_db (open-loop differential gain at 10 Hz, integration phase, at rest),
* gainp3_db, gainm3_db, gainp6_db, gainm6_db (the same at +0.3, -0.3, +0.6, -0.6 V
* differential output), gain_db (the worst of the five), gbw_mhz (unity-gain frequency
* at rest, loaded), per phase N = 1, 2 ugfN_mhz and pmN_deg (differential loop),
* cm_ugfN_mhz and cm_pmN_deg (CMFB loop), vocmN_v (output common mode); pm_deg and
* cm_pm_deg, the worse phase of each; idd_ua (ota2 current). If the output common mode
* is more than 25 mV from VCM at any operating point, it prints no figure.
.include ../ip/ota2.spice
.include ../ip/bias.spice
.include ../ip/qsum.spice
.include ../ip/cmp.spice

* ---- one side of int2 around the OTA (devices as in int2): x1 side x, summing
* node s, output o
.subckt int2_side vdd vss x s o vcm rst rstn p1 p1b p1d p1db p2 p2b p2d p2db
xcs t b sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xsinn x p1d b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinp x p1db b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn b p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp b p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstn t p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstp t p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssn t p2 s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssp t p2b s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci s o sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xrsn s rst o vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsp s rstn o vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwt t vss 8f
cws s vss 8f
cwo o vss 20f
.ends int2_side

* ---- supplies and bench sources
vddo vddo 0 {vdd}
vdda vdda 0 {vdd}
* IBIAS: 10 uA into the bias block, 10 Meg in parallel
iibias vdda ibias 10u
ribias vdda ibias 10Meg
* VCM: 50 ohm, 100 pF at the pin
vvcm vcms 0 0.9
rvcm vcms vcm 50
cvcm vcm 0 100p
* Clocks, T = 390.6 ns, 1 ns edges: p2 high 5..193 ns (p2d to 195 ns, p2r from
* 16 ns), p1 high 199..389 ns (p1d to 391 ns). The dc values hold phase 2; the
* .control part sets them for each phase.
vp2   p2   0 dc {vdd} pulse(0 {vdd} 4n 1n 1n 188n 390.625n)
vp2b  p2b  0 dc 0     pulse({vdd} 0 4n 1n 1n 188n 390.625n)
vp2d  p2d  0 dc {vdd} pulse(0 {vdd} 4n 1n 1n 190n 390.625n)
vp2db p2db 0 dc 0     pulse({vdd} 0 4n 1n 1n 190n 390.625n)
vp2r  p2r  0 dc {vdd} pulse(0 {vdd} 15n 1n 1n 177n 390.625n)
vp2rb p2rb 0 dc 0     pulse({vdd} 0 15n 1n 1n 177n 390.625n)
vp1   p1   0 dc 0     pulse(0 {vdd} 198n 1n 1n 189n 390.625n)
vp1b  p1b  0 dc {vdd} pulse({vdd} 0 198n 1n 1n 189n 390.625n)
vp1d  p1d  0 dc 0     pulse(0 {vdd} 198n 1n 1n 191n 390.625n)
vp1db p1db 0 dc {vdd} pulse({vdd} 0 198n 1n 1n 191n 390.625n)
* integrator reset (RST_N) for the first 3 us of the transient
vrst  rst  0 dc 0     pwl(0 {vdd} 3u {vdd} 3.001u 0)
vrstn rstn 0 dc {vdd} pwl(0 0 3u 0 3.001u {vdd})
* comparators in precharge (lat low) and preset
vlat lat 0 0
vcrst crst 0 0

* ---- device under test
xb vdda 0 ibias ib1 ib2 bias
x1 vddo 0 inp inn outp outn vcm ib2 p1 p1b p2 p2b ota2
* ota1's reference, so the bias block runs at its real load
xpd ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* ---- differential loop break: summing node (s) | probe | OTA input
vtp inp sp dc 0 ac 0
itp 0 sp dc 0 ac 0
vtn inn sn dc 0 ac 0 180
itn 0 sn dc 0 ac 0 180
* ---- CMFB loop break: sense node ctlc | probe | sink gates ctl (Rctl opened in .control)
vtc x1.ctl x1.ctlc dc 0 ac 0
itc 0 x1.ctlc dc 0 ac 0

* ---- int2's network: the x1p side's top plate reaches sn, whose feedback comes
* from outp; the x1n side's reaches sp, fed back from outn. x1 (ota1's output) is
* held at VCM.
xsp vdda 0 vcm sn outp vcm rst rstn p1 p1b p1d p1db p2 p2b p2d p2db int2_side
xsn vdda 0 vcm sp outn vcm rst rstn p1 p1b p1d p1db p2 p2b p2d p2db int2_side

* ---- x2's loads: the four summing networks with their comparators (input, x1
* and taps at VCM), the top's wires
xq0 vdda 0 vcm vcm vcm vcm outp outn vcm vcm vcm p1d p1db p1 p1b q0p q0n qsum
xq1 vdda 0 vcm vcm vcm vcm outp outn vcm vcm vcm p1d p1db p1 p1b q1p q1n qsum
xq2 vdda 0 vcm vcm vcm vcm outp outn vcm vcm vcm p1d p1db p1 p1b q2p q2n qsum
xq3 vdda 0 vcm vcm vcm vcm outp outn vcm vcm vcm p1d p1db p1 p1b q3p q3n qsum
xc0 vdda 0 q0p q0n lat crst c0 c0b cmp
xc1 vdda 0 q1p q1n lat crst c1 c1b cmp
xc2 vdda 0 q2n q2p lat crst c2b c2 cmp
xc3 vdda 0 q3n q3p lat crst c3b c3 cmp
cwx2p outp 0 30f
cwx2n outn 0 30f

* ---- floating nodes: their DC path for .op and .ac. At DC the caps are open, so the
* summing nodes and the CMFB sense node keep only the charge that the transient left
* on Ci and Cc. Each hold copies that: the node follows what its cap ties it to (the
* opposite output; the output common mode) plus the voltage the cap held at the end
* of the phase in the transient, through a resistor that is 1e12 during the transient
* (inert) and 1e9 / 10 Meg afterwards, far below the loops' crossovers (the SC
* refresh itself is 1/(fs Cr) = 9.8 Meg). The summing networks' top plates float in
* phase 1 and are held at VCM.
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
rh0p q0p vcm 1e12
rh0n q0n vcm 1e12
rh1p q1p vcm 1e12
rh1n q1n vcm 1e12
rh2p q2p vcm 1e12
rh2n q2n vcm 1e12
rh3p q3p vcm 1e12
rh3n q3n vcm 1e12

.csparam vsup={vdd}

.control
save v(outp) v(outn) v(sp) v(sn) v(inp) v(inn) v(x1.ctlc) i(vtp) i(vtn) i(vtc) i(vddo)
alter r.x1.rctl resistance=1e15

* 1. settle with the clocks running; end inside an integration phase (k = 30) and
* read the hold values there and at the end of the phase 1 before
let per = 390.625n
let t2 = 30*per + 160n
let t1 = 29*per + 380n
let tstop = t2 + 2n
tran 1n $&tstop
let d_sp = v(sp) - v(outn)
let d_sn = v(sn) - v(outp)
let d_c = v(x1.ctlc) - (v(outp) + v(outn))/2
let ocm = (v(outp) + v(outn))/2
meas tran h2sp find d_sp at=$&t2
meas tran h2sn find d_sn at=$&t2
meas tran h2c find d_c at=$&t2
meas tran h1sp find d_sp at=$&t1
meas tran h1sn find d_sn at=$&t1
meas tran h1c find d_c at=$&t1
meas tran ocm2 find ocm at=$&t2
meas tran ocm1 find ocm at=$&t1
echo "info: end of the transient: output CM $&ocm1 V (phase 1), $&ocm2 V (phase 2)"
set h2sp = "$&h2sp"
set h2sn = "$&h2sn"
set h2c = "$&h2c"
set h1sp = "$&h1sp"
set h1sn = "$&h1sn"
set h1c = "$&h1c"
alter rhp resistance = 1e9
alter rhn resistance = 1e9
alter rhc resistance = 10e6
foreach r rh0p rh0n rh1p rh1n rh2p rh2n rh3p rh3n
  alter $r resistance = 1e9
end
set vsup = "$&vsup"
set cm_off = 0

* 2. each phase held in turn: phase 2 (integration), then phase 1 (hold)
foreach ph 2 1
  if $ph = 2
    set on2 = $vsup
    set off2 = 0
    set on1 = 0
    set off1 = $vsup
    alter vhpq dc = $h2sp
    alter vhnq dc = $h2sn
    alter vhcq dc = $h2c
  else
    set on2 = 0
    set off2 = $vsup
    set on1 = $vsup
    set off1 = 0
    alter vhpq dc = $h1sp
    alter vhnq dc = $h1sn
    alter vhcq dc = $h1c
  end
  alter vp2 dc = $on2
  alter vp2d dc = $on2
  alter vp2r dc = $on2
  alter vp2b dc = $off2
  alter vp2db dc = $off2
  alter vp2rb dc = $off2
  alter vp1 dc = $on1
  alter vp1d dc = $on1
  alter vp1b dc = $off1
  alter vp1db dc = $off1

  op
  let vocm = (v(outp) + v(outn))/2
  let idd = -i(vddo)*1e6
  let vodm_mv = (v(outp) - v(outn))*1000
  set vocm$ph = "$&vocm"
  set idd$ph = "$&idd"
  set vodm$ph = "$&vodm_mv"
  echo "info: phase $ph: output differential offset at the op $&vodm_mv mV"
  if abs(vocm - 0.9) gt 0.025
    echo "cm_check: phase $ph: output common mode $&vocm V is more than 25 mV from VCM"
    set cm_off = 1
  end

  * differential loop: voltage injection, then current injection
  alter vtp acmag=1
  alter vtn acmag=1
  ac dec 20 1 10g
  set pv = $curplot
  let va = (v(sp) - v(sn))/2
  let ia = (i(vtn) - i(vtp))/2
  if $ph = 2
    let adm = (v(outp) - v(outn))/(v(inp) - v(inn))
    let adm_db = db(adm)
    let a0 = -1
    let gbw = -1
    meas ac a0 find adm_db at=10
    meas ac gbw when adm_db=0 fall=1
    set gain2 = "$&a0"
    set gbw2 = "$&gbw"
  end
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
  let y12 = -{$pv}.ia - s1*{$pv}.va
  let y11 = s1 - y12
  let s2 = ib/vb
  let y22 = {$pv}.ia - s2*{$pv}.va
  let y21 = s2 - y22
  let tdm = (y12 + y21)/(y11 + y22)
  let tdm_db = db(tdm)
  let tdm_ph = 180/pi*cph(tdm)
  let ugf = -1
  let ph_dm = 1000
  meas ac ugf when tdm_db=0 fall=1
  meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
  let pm = 180 + ph_dm
  set ugf$ph = "$&ugf"
  set pm$ph = "$&pm"

  * CMFB loop: voltage injection, then current injection
  alter vtc acmag=1
  ac dec 20 1 10g
  set pv = $curplot
  let va = v(x1.ctlc)
  let ia = -i(vtc)
  alter vtc acmag=0
  alter itc acmag=1
  ac dec 20 1 10g
  alter itc acmag=0
  let vb = v(x1.ctlc)
  let ib = -i(vtc)
  let s1 = (1 - ib)/vb
  let y12 = -{$pv}.ia - s1*{$pv}.va
  let y11 = s1 - y12
  let s2 = ib/vb
  let y22 = {$pv}.ia - s2*{$pv}.va
  let y21 = s2 - y22
  let tcm = (y12 + y21)/(y11 + y22)
  let tcm_db = db(tcm)
  let tcm_ph = 180/pi*cph(tcm)
  let cm_ugf = -1
  let ph_cm = 1000
  meas ac cm_ugf when tcm_db=0 fall=1
  meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
  let cm_pm = 180 + ph_cm
  set cm_ugf$ph = "$&cm_ugf"
  set cm_pm$ph = "$&cm_pm"

  * open-loop gain with the output off rest (integration phase)
  * A DC offset across the loop break, less the rest offset, moves the output to t/10 V.
  * The holds return about 1 % more than the offset, so it is corrected once after the .op.
  if $ph = 2
    alter vtp acmag=1
    alter vtn acmag=1
    foreach t 3 -3 6 -6
      if $t gt 0
        set tag = p$t
      else
        let m = -$t
        set tag = m$&m
      end
      let half = ($t/10 - $vodm2/1000)/2
      let nhalf = -half
      set half = "$&half"
      alter vtp dc = $&half
      alter vtn dc = $&nhalf
      op
      let vocm = (v(outp) + v(outn))/2
      let vodm = v(outp) - v(outn)
      echo "info: output at $&vodm V differential, common mode $&vocm V"
      if abs(vocm - 0.9) gt 0.025
        echo "cm_check: output at $&vodm V differential: common mode $&vocm V is more than 25 mV from VCM"
        set cm_off = 1
      end
      let half = $half + ($t/10 - vodm)/2
      let nhalf = -half
      alter vtp dc = $&half
      alter vtn dc = $&nhalf
      ac lin 1 10 10
      let adm_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
      set gain$tag = "$&adm_db"
    end
    alter vtp dc = 0
    alter vtn dc = 0
    alter vtp acmag=0
    alter vtn acmag=0
  end
end

* 3. figures; a measure that did not run leaves its sentinel and prints ERROR
let gain0_db = $gain2
let gainp3_db = $gainp3
let gainm3_db = $gainm3
let gainp6_db = $gainp6
let gainm6_db = $gainm6
let gain_db = min(min(gain0_db, gainp3_db), min(gainm3_db, min(gainp6_db, gainm6_db)))
let gbw_mhz = $gbw2/1e6
let ugf1_mhz = $ugf1/1e6
let ugf2_mhz = $ugf2/1e6
let pm1_deg = $pm1
let pm2_deg = $pm2
let cm_ugf1_mhz = $cm_ugf1/1e6
let cm_ugf2_mhz = $cm_ugf2/1e6
let cm_pm1_deg = $cm_pm1
let cm_pm2_deg = $cm_pm2
let pm_deg = min(pm1_deg, pm2_deg)
let cm_pm_deg = min(cm_pm1_deg, cm_pm2_deg)
let vocm1_v = $vocm1
let vocm2_v = $vocm2
let idd_ua = $idd2
* no figure at all from an operating point off VCM
if $cm_off = 1
  echo "cm_check: failed: the output common mode left VCM, so no figure is printed"
else
  if gain0_db lt 0
    echo "ERROR: open-loop gain not measured"
  end
  if gbw_mhz lt 0
    echo "ERROR: open-loop unity-gain frequency not found"
  end
  if min(ugf1_mhz, ugf2_mhz) lt 0
    echo "ERROR: differential loop crossover not found"
  end
  if max(pm1_deg, pm2_deg) gt 900
    echo "ERROR: differential loop phase not measured"
  end
  if min(cm_ugf1_mhz, cm_ugf2_mhz) lt 0
    echo "ERROR: CMFB loop crossover not found"
  end
  if max(cm_pm1_deg, cm_pm2_deg) gt 900
    echo "ERROR: CMFB loop phase not measured"
  end
  echo "vocm1_v = $&vocm1_v"
  echo "vocm2_v = $&vocm2_v"
  echo "idd_ua = $&idd_ua"
  echo "gain0_db = $&gain0_db"
  echo "gainp3_db = $&gainp3_db"
  echo "gainm3_db = $&gainm3_db"
  echo "gainp6_db = $&gainp6_db"
  echo "gainm6_db = $&gainm6_db"
  echo "gain_db = $&gain_db"
  echo "gbw_mhz = $&gbw_mhz"
  echo "ugf1_mhz = $&ugf1_mhz"
  echo "pm1_deg = $&pm1_deg"
  echo "ugf2_mhz = $&ugf2_mhz"
  echo "pm2_deg = $&pm2_deg"
  echo "cm_ugf1_mhz = $&cm_ugf1_mhz"
  echo "cm_pm1_deg = $&cm_pm1_deg"
  echo "cm_ugf2_mhz = $&cm_ugf2_mhz"
  echo "cm_pm2_deg = $&cm_pm2_deg"
  echo "pm_deg = $&pm_deg"
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc
.end
