noise: input-referred circuit noise of int1 in the 20 kHz band (estimate from .noise)
* ESTIMATE, not a measurement of the clocked circuit. ngspice has no periodic
* noise analysis and its devices make no noise in transient, so the noise of the
* switched first integrator is built from small-signal .noise runs of int1 held
* static in each phase, then sampled by hand. Circuit noise only: the
* quantization noise is the model's. Only int1 counts: the noise of int2 and of
* the quantizer enters after the first integrator, which shapes it to first and
* second order in the band (x1 = b1/(1 - z^-1) (u - v)), so it is left out.
*
* Quantity: the charge on the top-plate island of Cs1 and the DAC units (node tp
* per side) at the instant that island is cut off. At the end of phase 1 (p1
* falls, bottom-plate sampling) it holds the sampled input; at the end of phase
* 2 (p2 falls) the charge that did not reach Ci1 stays on it. The charge moved
* onto Ci1 in a cycle is the difference, and the signal charge is Cs1 u, so
*     u_eq = [Q(tp) - Q(tn)] / Cs1,
*     Q(tp)/Cs1 = (tp - bp) + 1/4 sum_i (tp - dp_i) + (Ctp/Cs1) tp,
* since Cs1 and the DAC are both 4 units; Ctp is the island's parasitic (wire,
* switch junctions and overlaps). No b1 enters: the input reference is Cs1.
* Ctp/Cs1 comes from the circuit: with the island floating (p1 low, p1d high,
* the 2 ns between them) an AC input gives tp/bp = Cs1/(Cs1 + Cdac + Ctp).
*
* Sampling: a static phase gives the PSD S(f) of u_eq. Samples at fs = 2.56 MHz
* fold S(f) onto the band, so in 10 Hz .. 20 kHz
*     var = int_10^20k S df + (1/OSR) int_fs/2^10G S df,  OSR = 64
* (the second term is the folded sum 2 fB sum_k S(k fs) written as an
* integral). The phase-1 and phase-2 samples are independent: they add in power.
*   sw1:         phase 1, every source (input 100 ohm, input TG, top-plate
*                switch, DAC reset switches, VCM source): kT/C-like, about
*                2 kT (Cs1 + Cdac + Ctp)/Cs1^2 per side before 1/OSR.
*   ota_flicker: phase 2, the in-band integral less its white floor S2w fB
*                (S2w = S at fs/2): ota1's 1/f noise as the summing node
*                carries it, times the charge gain (Cs1 + Cdac + Ctp)/Cs1
*                (flicker_gain); slow noise is not folded, it stays in the band.
*                The pair's gate capacitance hangs on the summing node, which is
*                never switched, so it moves no charge per cycle and is not in
*                that gain.
*   ota_thermal: phase 2, the rest, folded: ota1's thermal noise (about 87 %
*                at tt) with the phase-2 switches (summing-node switch, Cs1
*                bottom plates to VCM, DAC units to VREFP/VREFN) and references.
* in = root-sum-square of the three, sw1 taken as the larger of its .noise value
* and the equipartition value below. Lower band edge 10 Hz (the 1/f term grows
* as sqrt(ln(fB/fL))). x1 is loaded in phase 2 only by the open switches of int2
* and of the quantizer's summing networks (int2 samples x1 in phase 1, the
* summing networks sit in reset in phase 2): 50 fF per side, estimated.
* Also printed: sw1_ktc_uvrms, the kT/C that phase 1 must give by
* equipartition, 2 kT (Cs1 + Cdac + Ctp)/(Cs1^2 OSR), from the kit's Cs1 and the
* measured charge gain; and ota1's input-referred density at 1 kHz and 100 kHz, open loop
* (a second ota1 with its inputs on 1 uF to VCM, driven by the series source
* vt: output noise over open-loop gain), and, as a check of ota_flicker, that
* density integrated over the band times flicker_gain. Referred through a
* source in series with the input of the closed integrator instead, the same
* OTA reads about 19 % higher at 1 kHz, since such a source does not charge the
* pair's gate capacitance (about 1.1 pF) that the real noise does.
*
* Not included: int2, quantizer, ladder (shaped, see above); clock jitter and
* the cyclostationary correlation inside a phase (each phase is treated as
* long against its time constants, so its samples are the static network's
* variance); charge injection (signal-dependent, not noise); the bias and CMFB
* noise that reaches the output only as common mode.
*
* Operating point: the SC CMFB and the summing nodes have no DC path in a
* static phase, so a transient with the clocks running settles them first (the
* method of the ota1_ac bench); each floating node is then held at its settled
* value through a noiseless (noisy=0) resistor: 1e12 during the transient, 1e9
* (summing nodes, island) or 10 Meg (CMFB sense node) in the static runs.
* Default solver (KLU breaks .noise). The circuit has no poly resistor; the
* MOS switches make thermal noise in .noise, though the kit's lvt devices give
* a little less than 4kT/Ron at Vds = 0, so sw1 reads 8 % (tt) to 17 %
* (ss_cold) under sw1_ktc_uvrms; in_uvrms then takes sw1_ktc_uvrms.
.param per=390.625n
.csparam vsup={vdd}
.csparam tper={per}

.include ../ip/ota1.spice
.include ../ip/bias.spice
.include ../ip/int1.spice

* ---- supplies and bench sources (the ports' drive: input 100 ohm per side,
* references and VCM 50 ohm with 100 pF at the pin, IBIAS with 10 Meg)
vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10Meg
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
* input at mid-scale (u = 0); ac values for the charge-gain run
vinp inps 0 dc 0.9 ac 0.5
rinp inps inp 100
vinn inns 0 dc 0.9 ac 0.5 180
rinn inns inn 100
* temperature (for the kT/C check)
btk tk 0 v=temper
* one kit unit capacitor beside the circuit, read for Cs1 = 4 Cu: int1's own
* devices are renumbered once its layout is extracted
xcuref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* ---- clocks, T = 390.625 ns, 1 ns edges: p2 high 5..193 ns, p2d falls 2 ns
* later; p1 high 199..388 ns, p1d falls 2 ns later; DAC selects (phi2dac) high
* 16..193 ns. dc values hold phase 2 (the first static run).
vp1   p1   0 dc 0      pulse(0 {vdd} 198n 1n 1n 189n {per})
vp1b  p1b  0 dc {vdd}  pulse({vdd} 0 198n 1n 1n 189n {per})
vp1d  p1d  0 dc 0      pulse(0 {vdd} 198n 1n 1n 191n {per})
vp1db p1db 0 dc {vdd}  pulse({vdd} 0 198n 1n 1n 191n {per})
vp2   p2   0 dc {vdd}  pulse(0 {vdd} 4n 1n 1n 188n {per})
vp2b  p2b  0 dc 0      pulse({vdd} 0 4n 1n 1n 188n {per})
vp2d  p2d  0 dc {vdd}  pulse(0 {vdd} 4n 1n 1n 190n {per})
vp2db p2db 0 dc 0      pulse({vdd} 0 4n 1n 1n 190n {per})
* code 2 (sel = 0011): units 0, 1 on the "a" reference, 2, 3 on "b"; zero net
* DAC charge, so x1 stays near 0
vsel  son  0 dc {vdd}  pulse(0 {vdd} 15n 1n 1n 177n {per})
vselb sonb 0 dc 0      pulse({vdd} 0 15n 1n 1n 177n {per})
* integrator reset for the first 3 us of the transient
vrst rstn 0 dc {vdd} pwl(0 0 3u 0 3.01u {vdd})

* ---- device under test: int1 (ota1 inside) with its bias block
xb vdd 0 ibias ib1 ib2 bias
xi vdd 0 inp inn x1p x1n vcm vrefp vrefn ib1 rstn
+ p1 p1b p1d p1db p2 p2b son sonb
+ son sonb son sonb 0 vdd 0 vdd 0 vdd 0 vdd son sonb son sonb int1
* ota2's reference, so the bias block runs at its real load
xpd ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* x1 load in phase 2: int2 samples x1 in phase 1 and the quantizer's summing
* networks sit in reset during phase 2, so x1 then sees only their open
* switches and the route (estimate)
cx1p x1p 0 50f
cx1n x1n 0 50f

* ---- holds of int1's floating nodes (noiseless): each follows what its cap ties
* it to, plus the value the transient left on the cap
rhp xi.sp hp 1e12 noisy=0
ehp hp hpq x1n 0 1
vhpq hpq 0 dc 0
rhn xi.sn hn 1e12 noisy=0
ehn hn hnq x1p 0 1
vhnq hnq 0 dc 0
rhc xi.xota.ctlc hc 1e12 noisy=0
ehc1 hc hc1 x1p 0 0.5
ehc2 hc1 hcq x1n 0 0.5
vhcq hcq 0 dc -0.15
* top-plate islands, floating only in the charge-gain run
rhtp xi.tp vcm 1e12 noisy=0
rhtn xi.tn vcm 1e12 noisy=0

* ---- u_eq = [Q(tp) - Q(tn)]/Cs1 (noiseless sources); ectp carries Ctp/Cs1,
* set from the charge-gain run
bq q0 0 v = v(xi.tp) - v(xi.bp) + v(xi.tp) - 0.25*(v(xi.dp0) + v(xi.dp1) + v(xi.dp2) + v(xi.dp3))
+ - v(xi.tn) + v(xi.bn) - v(xi.tn) + 0.25*(v(xi.dn0) + v(xi.dn1) + v(xi.dn2) + v(xi.dn3))
ectp q q0 xi.tp xi.tn 0

* ---- second copy of ota1, its input broken by the series source vt. Settled in
* the phase-2 network (ideal caps: Ci1 = 3 pF, Cs1 + DAC = 3 pF, x1 load 50 fF),
* then opened for .noise: Ci1 to 1e-18, the summing nodes on 1 uF to VCM, so
* the DC holds keep the operating point and vt drives the open-loop OTA
xb2 vdd 0 ibias2 ib1o ib2o bias
iib2 vdd ibias2 10u
rib2 vdd ibias2 10Meg
xpd2 ib2o ib2o vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xo vdd 0 oinp osn oop oon vcm ib1o p1 p1b p2 p2b ota1
vt oinp osp dc 0 ac 1
cop oop osn 3p
con oon osp 3p
csp osp vcm 3p
csn osn vcm 3p
clp oop 0 50f
cln oon 0 50f
srop oop osn rstx 0 swrst
sron oon osp rstx 0 swrst
vrstx rstx 0 dc 0 pwl(0 1 3u 1 3.01u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
roh1 osp oh1 1e12 noisy=0
eoh1 oh1 oh1q oon 0 1
voh1 oh1q 0 dc 0
roh2 osn oh2 1e12 noisy=0
eoh2 oh2 oh2q oop 0 1
voh2 oh2q 0 dc 0
roc xo.ctlc oc 1e12 noisy=0
eoc1 oc oc1 oop 0 0.5
eoc2 oc1 ocq oon 0 0.5
voc ocq 0 dc -0.15

.control
save v(x1p) v(x1n) v(xi.sp) v(xi.sn) v(xi.xota.ctlc) v(oop) v(oon) v(osp) v(osn) v(xo.ctlc)
let fb = 20e3
let fl = 10
let osr = 64
let fs = 1/tper
let fh = fs/2
set nerr = 0
set oin1k = -1
set oin100k = -1
set oflk = -1
set fgain = -1
set s1b = -1
set s1h = -1
set s2b = -1
set s2h = -1
set s2w = -1
set cu = -1
set tkel = -1

* 1. settle with the clocks running; end inside phase 2 (k = 30), and read the
* phase-1 values at the end of the phase 1 before
let t2 = 30*tper + 160n
let t1 = 29*tper + 380n
tran 1n $&t2
let d2_sp = v(xi.sp) - v(x1n)
let d2_sn = v(xi.sn) - v(x1p)
let d2_c = v(xi.xota.ctlc) - (v(x1p) + v(x1n))/2
let do_sp = v(osp) - v(oon)
let do_sn = v(osn) - v(oop)
let do_c = v(xo.ctlc) - (v(oop) + v(oon))/2
let n = length(time)
let e = d2_sp[n-1]
set h2sp = "$&e"
let e = d2_sn[n-1]
set h2sn = "$&e"
let e = d2_c[n-1]
set h2c = "$&e"
let e = do_sp[n-1]
set hosp = "$&e"
let e = do_sn[n-1]
set hosn = "$&e"
let e = do_c[n-1]
set hoc = "$&e"
linearize d2_sp d2_sn d2_c
let i1 = floor(t1/1n + 0.5)
let e = d2_sp[i1]
set h1sp = "$&e"
let e = d2_sn[i1]
set h1sn = "$&e"
let e = d2_c[i1]
set h1c = "$&e"
setplot previous
let x1cm = (v(x1p)[n-1] + v(x1n)[n-1])/2
let x1dm = (v(x1p)[n-1] - v(x1n)[n-1])*1000
echo "info: end of the transient: x1 CM $&x1cm V, x1 DM $&x1dm mV"
if abs(x1cm - 0.9) > 0.025
  echo "ERROR: int1 output common mode $&x1cm V is more than 25 mV from VCM"
  set nerr = 1
end

* 2. ota1 alone, open loop: input-referred density (series source vt);
* the save list of the transient is dropped (it would leave .noise no data)
delete all
alter vhpq dc = $h2sp
alter vhnq dc = $h2sn
alter vhcq dc = $h2c
alter voh1 dc = $hosp
alter voh2 dc = $hosn
alter voc dc = $hoc
alter rhp resistance = 1e9
alter rhn resistance = 1e9
alter rhc resistance = 10e6
alter roh1 resistance = 1e9
alter roh2 resistance = 1e9
alter roc resistance = 10e6
alter cop 1e-18
alter con 1e-18
alter csp 1e-6
alter csn 1e-6
noise v(oop,oon) vt dec 20 100 1e6
setplot previous
* dec 20 from 100 Hz: 1 kHz is point 20, 100 kHz point 60
let f1 = frequency[20]
let f2 = frequency[60]
let e1 = inoise_spectrum[20]
let e2 = inoise_spectrum[60]
if abs(f1/1e3 - 1) > 1e-6
  let e1 = -1
end
if abs(f2/1e5 - 1) > 1e-6
  let e2 = -1
end
set oin1k = "$&e1"
set oin100k = "$&e2"
noise v(oop,oon) vt dec 50 $&fl $&fb
let oflk = inoise_total
set oflk = "$&oflk"

* 3. charge gain (Cs1 + Cdac + Ctp)/Cs1: p1 low, p1d high, p2 low; the islands
* float on their holds; phase-1 holds on the summing nodes
alter vhpq dc = $h1sp
alter vhnq dc = $h1sn
alter vhcq dc = $h1c
alter vp2 dc = 0
alter vp2b dc = $&vsup
alter vp2d dc = 0
alter vp2db dc = $&vsup
alter vsel dc = 0
alter vselb dc = $&vsup
alter vp1d dc = $&vsup
alter vp1db dc = 0
alter rhtp resistance = 1e9
alter rhtn resistance = 1e9
ac lin 1 1e3 1e3
let g = mag(v(xi.bp) - v(xi.bn))/mag(v(xi.tp) - v(xi.tn))
let flicker_gain = g
set fgain = "$&flicker_gain"
let ctp_cs = flicker_gain - 2
alter ectp gain = $&ctp_cs
alter rhtp resistance = 1e12
alter rhtn resistance = 1e12

* 4. phase 1 held: sampling noise
alter vp1 dc = $&vsup
alter vp1b dc = 0
noise v(q) vinp dec 50 $&fl $&fb
let s1b = onoise_total
set s1b = "$&s1b"
noise v(q) vinp dec 20 $&fh 10e9
let s1h = onoise_total
set s1h = "$&s1h"
op
let tkel = v(tk) + 273.15
set tkel = "$&tkel"

* 5. phase 2 held: integration noise
alter vp1 dc = 0
alter vp1b dc = $&vsup
alter vp1d dc = 0
alter vp1db dc = $&vsup
alter vp2 dc = $&vsup
alter vp2b dc = 0
alter vp2d dc = $&vsup
alter vp2db dc = 0
alter vsel dc = $&vsup
alter vselb dc = 0
alter vhpq dc = $h2sp
alter vhnq dc = $h2sn
alter vhcq dc = $h2c
noise v(q) vinp dec 50 $&fl $&fb
let s2b = onoise_total
set s2b = "$&s2b"
noise v(q) vinp dec 20 $&fh 10e9
let s2h = onoise_total
set s2h = "$&s2h"
setplot previous
let s2w = onoise_spectrum[0]^2
set s2w = "$&s2w"
let cu = @c.xcuref.c1[capacitance]
set cu = "$&cu"

* 6. figures (squared integrals are V^2 of u_eq); a value left at its -1
* sentinel means its analysis did not run
let bad = 0
foreach v $oin1k $oin100k $oflk $fgain $s1b $s1h $s2b $s2h $s2w $cu $tkel
  if $v <= 0
    let bad = 1
  end
end
if bad > 0
  echo "ERROR: an analysis gave no value: oin1k $oin1k oin100k $oin100k oflk $oflk fgain $fgain s1b $s1b s1h $s1h s2b $s2b s2h $s2h s2w $s2w cu $cu tkel $tkel"
  set nerr = 1
end
let flicker_gain = $fgain
let v1 = $s1b^2 + $s1h^2/osr
let vfl = $s2b^2 - $s2w*(fb - fl)
let vth = $s2w*(fb - fl) + $s2h^2/osr
let sw1_uvrms = sqrt(abs(v1))*1e6
let ota_flicker_uvrms = sqrt(abs(vfl))*1e6
let ota_thermal_uvrms = sqrt(abs(vth))*1e6
let ota_in_nv_1k = $oin1k*1e9
let ota_in_nv_100k = $oin100k*1e9
let ota_flk_check = $oflk*flicker_gain*1e6
let cs1 = 4*$cu
let ktc = sqrt(2*1.380649e-23*$tkel*flicker_gain/(cs1*osr))*1e6
let sw1_ratio = sw1_uvrms/ktc
let v1in = max(abs(v1), (ktc*1e-6)^2)
let in_uvrms = sqrt(abs(v1in + vfl + vth))*1e6
let ctp_ff = (flicker_gain - 2)*cs1*1e15
echo "info: Cs1 = $&cs1 F per side; Ctp = $&ctp_ff fF per side"
echo "info: sw1 against the kT/C of the phase-1 island, 2 kT (Cs1 + Cdac + Ctp)/(Cs1^2 OSR): $&sw1_ratio"
echo "info: open-loop ota1 input noise x flicker_gain, 10 Hz .. 20 kHz: $&ota_flk_check uVrms (check of ota_flicker)"
if flicker_gain < 1.9
  echo "ERROR: charge gain $&flicker_gain out of range (island not floating?)"
  set nerr = 1
end
if flicker_gain > 3
  echo "ERROR: charge gain $&flicker_gain out of range (island not floating?)"
  set nerr = 1
end
if vfl <= 0
  echo "ERROR: phase-2 in-band noise under its white floor: flicker term not computed"
  set nerr = 1
end
if v1 <= 0
  echo "ERROR: phase-1 noise not computed"
  set nerr = 1
end
if vth <= 0
  echo "ERROR: phase-2 thermal noise not computed"
  set nerr = 1
end
echo "sw1_uvrms = $&sw1_uvrms"
echo "sw1_ktc_uvrms = $&ktc"
echo "ota_thermal_uvrms = $&ota_thermal_uvrms"
echo "ota_flicker_uvrms = $&ota_flicker_uvrms"
echo "flicker_gain = $&flicker_gain"
echo "ota_in_nv_1k = $&ota_in_nv_1k"
echo "ota_in_nv_100k = $&ota_in_nv_100k"
if $nerr = 0
  echo "in_uvrms = $&in_uvrms"
else
  echo "ERROR: in_uvrms not computed (see above)"
end
.endc
.end
