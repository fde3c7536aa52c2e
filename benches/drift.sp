* drift: the drawn first integrator clocked at u = v, where x1 should not move
*
* Loads, sources and phases as in `settle_int1`, with p2c at its nominal 15 ns.
* RST_N is released in the phase 1 before the first integration, then int1
* runs ten cycles with u = v: code 2 at u = 0, then code 4 at u = +0.9 V.
* Charge that the switch clocks and DAC gate lines couple onto the floating
* top plates (tp, tn) ends on Ci1 each cycle and moves x1 by the same step.
* drift2_mv, drift4_mv = least-squares slope of x1 over the samples after
* integrations 2 to 10 (10 ns before p1 falls); drift_mv = the larger magnitude.
* At code 4 the DAC switches, turning off as p2 falls, add a charge that grows
* with the code, so drift4_mv is not zero on the schematic either.
.param per=390.625n
.param tr=0.5n
.param tdac=15n
* first p1 rise and fall; the clock repeats from mid phase 1 (tq)
.param t0=10n
.param tf={t0+196n}
.param tq={t0+100n}
.param trel={tf+2*per-100n}
.param tstop={tf+12*per-5n}
.param code=2
.option reltol=1e-4 vntol=1e-6

xint1 vdd 0 inp inn x1p x1n vcm vrefp vrefn ib rst_n
+ p1 p1b p1d p1db p2 p2b p2c p2cb
+ a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b int1

* ---- loads on x1, per side: Cs2 and the quantizer's x1 caps behind their switches
xcs2p x1pb cs2p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xs2pn x1p p1d x1pb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pp x1p p1db x1pb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2tp cs2p p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcqp x1pq 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsqpn x1p p1d x1pq 0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.42 ad=0.49 as=0.49 pd=4 ps=4
xsqpp x1p p1db x1pq vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.3 ps=7.3
xcs2n x1nb cs2n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xs2nn x1n p1d x1nb 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2np x1n p1db x1nb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2tn cs2n p1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcqn x1nq 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsqnn x1n p1d x1nq 0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.42 ad=0.49 as=0.49 pd=4 ps=4
xsqnp x1n p1db x1nq vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.3 ps=7.3
cwx1p x1p 0 40f
cwx1n x1n 0 40f

* ---- supply, references, input, bias (as the top's bench drives them)
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 1n
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
* u = v = (code - 2) 0.45 V, ideal step 0: at u = 0 code 4 would step x1 by 0.45 V a cycle
vip ips 0 {0.9+(code-2)*0.225}
rip ips inp 100
vin ins 0 {0.9-(code-2)*0.225}
rin ins inn 100
* ota1's reference current, as the bias block sinks it
iib ib 0 10u
rib ib 0 10meg

* ---- phases: p1d falls 2 ns after p1, p2 rises 3 ns after p1 falls and
* falls 3 ns before p1 rises, p2c (phi2dac) rises tdac after p1 falls
vp1 p1s 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tq} {vdd} {tf} {vdd} {tf+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {tq+per} {vdd}) r={tq}
rp1 p1s p1 50
bp1b p1bs 0 v = {vdd} - v(p1s)
rp1b p1bs p1b 50
vp1d p1ds 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {tq} {vdd} {tf+2n} {vdd} {tf+2n+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {tq+per} {vdd}) r={tq}
rp1d p1ds p1d 50
bp1db p1dbs 0 v = {vdd} - v(p1ds)
rp1db p1dbs p1db 50
vp2 p2s 0 pwl(0 0 {tq} 0 {tf+3n} 0 {tf+3n+tr} {vdd} {t0+per-3n} {vdd} {t0+per-3n+tr} 0
+ {tq+per} 0) r={tq}
rp2 p2s p2 50
bp2b p2bs 0 v = {vdd} - v(p2s)
rp2b p2bs p2b 50
vp2c p2cs 0 pwl(0 0 {tq} 0 {tf+tdac} 0 {tf+tdac+tr} {vdd} {t0+per-3n} {vdd} {t0+per-3n+tr} 0
+ {tq+per} 0) r={tq}
rp2c p2cs p2c 50
bp2cb p2cbs 0 v = {vdd} - v(p2cs)
rp2cb p2cbs p2cb 50

* ---- DAC gates: units below the code selected (a lines), the others not (b lines)
.subckt dacgates p2cs a ab b bb sel=0
ba ax 0 v = {sel} * v(p2cs)
ra ax a 50
bab abx 0 v = {vdd} - v(ax)
rab abx ab 50
bb bx 0 v = (1 - {sel}) * v(p2cs)
rb bx b 50
bbb bbx 0 v = {vdd} - v(bx)
rbb bbx bb 50
.ends dacgates
xg0 p2cs a0 a0b b0 b0b dacgates sel={code>0}
xg1 p2cs a1 a1b b1 b1b dacgates sel={code>1}
xg2 p2cs a2 a2b b2 b2b dacgates sel={code>2}
xg3 p2cs a3 a3b b3 b3b dacgates sel={code>3}

vrst rsts 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rsts rst_n 50

.save v(x1p) v(x1n)
.csparam tf={tf}
.csparam per={per}
* a 5 ns step: the figures match a 0.5 ns step within 5 uV a cycle
.tran 1n {tstop} 0 5n

.control
foreach code 2 4
  alterparam code = $code
  reset
  run
  let dx1 = v(x1p) - v(x1n)

  * samples: each starts at 10 V, which a failed measure leaves in place
  let tstart = tf + 2 * per - 10n
  let x1start = 10
  meas tran x1start find dx1 at=$&tstart
  let x = vector(9)
  let k = 0
  while k lt 9
    let ts = tstart + (k + 2) * per
    let xk = 10
    meas tran xk find dx1 at=$&ts
    let x[k] = xk
    let k = k + 1
  end

  * checks
  let x1start_mv = x1start * 1000
  if abs(x1start) gt 5m
    echo "ERROR: drift: code $code: x1 starts at $&x1start_mv mV, not within 5 mV of 0"
    set failed
  end
  if vecmax(abs(x)) ge 10
    echo "ERROR: drift: code $code: a sample of x1 was not measured"
    set failed
  end

  * least-squares slope
  let n = vector(9) - 4
  let slope_mv = 1000 * mean(n * (x - mean(x))) / mean(n * n)
  set slope$code = $&slope_mv
end

if $?failed
  echo "ERROR: drift: no figure"
else
  let drift2_mv = $slope2
  let drift4_mv = $slope4
  let drift_mv = abs(drift2_mv)
  if abs(drift4_mv) gt drift_mv
    let drift_mv = abs(drift4_mv)
  end
  print drift2_mv drift4_mv drift_mv
end
.endc
.end
