* drift: the drawn first integrator clocked at u = 0, where x1 should not move
*
* Loads, sources and phases as in `settle_int1`, with p2c at its nominal 15 ns.
* RST_N is released in the phase 1 before the first integration, then int1
* runs ten cycles at u = 0: code 2 (units 0 and 1 selected), then code 4
* (sel 1111) in every other cycle and code 0 between, which keeps x1 inside
* its swing. Charge that the switch clocks and DAC gate lines couple onto the
* floating top plates (tp, tn) ends on Ci1 each cycle and moves x1 by the same
* step. drift2_mv = least-squares slope of x1 over the samples after
* integrations 2 to 10 (10 ns before p1 falls); drift40_mv = the same over the
* samples after integrations 2, 4 .. 10, per cycle; drift_mv = the larger
* magnitude. step4_mv = x1's step a cycle at u = v = +0.9 V and code 4: the
* DAC switches turn off as p2 falls (clkgen and dacdrv make the two edges
* within 0.3 ns), and the charge they leave grows with the code, a gain error
* of the DAC that the two drift figures cancel out.
.param per=390.625n
.param tr=0.5n
.param tdac=15n
* first p1 rise and fall; the clock repeats from mid phase 1 (tq)
.param t0=10n
.param tf={t0+196n}
.param tq={t0+100n}
.param trel={tf+2*per-100n}
.param tstop={tf+12*per-5n}
.param case=2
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
* u = 0 but in case 4 (u = v = +0.9 V)
vip ips 0 {case == 4 ? 1.35 : 0.9}
rip ips inp 100
vin ins 0 {case == 4 ? 0.45 : 0.9}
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

* ---- DAC gates: unit i selected (a lines) while v(seli) is 1, else the b lines
* case 2: units 0 and 1; case 40: all four, every other cycle; case 4: all four
.subckt dacgates p2cs sel a ab b bb
ba ax 0 v = v(sel) * v(p2cs)
ra ax a 50
bab abx 0 v = {vdd} - v(ax)
rab abx ab 50
bb bx 0 v = (1 - v(sel)) * v(p2cs)
rb bx b 50
bbb bbx 0 v = {vdd} - v(bx)
rbb bbx bb 50
.ends dacgates
valt alt 0 pwl(0 1 {tq+1n} 1 {tq+per} 1 {tq+per+1n} 0 {tq+2*per} 0 {tq+2*per+1n} 1) r={tq+1n}
* the case enters through sources: alterparam leaves a B-source's braces as first read
vm40 m40 0 {case == 40 ? 1 : 0}
vs01 s01 0 {case == 40 ? 0 : 1}
vs23 s23 0 {case == 4 ? 1 : 0}
bsel01 sel01 0 v = v(m40) * v(alt) + v(s01)
bsel23 sel23 0 v = v(m40) * v(alt) + v(s23)
xg0 p2cs sel01 a0 a0b b0 b0b dacgates
xg1 p2cs sel01 a1 a1b b1 b1b dacgates
xg2 p2cs sel23 a2 a2b b2 b2b dacgates
xg3 p2cs sel23 a3 a3b b3 b3b dacgates

vrst rsts 0 pwl(0 0 {trel} 0 {trel+1n} {vdd})
rrst rsts rst_n 50

.save v(x1p) v(x1n)
.csparam tf={tf}
.csparam per={per}
* a 5 ns step: the figures match a 0.5 ns step within 5 uV a cycle
.tran 1n {tstop} 0 5n

.control
foreach case 2 40 4
  alterparam case = $case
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
    echo "ERROR: drift: case $case: x1 starts at $&x1start_mv mV, not within 5 mV of 0"
    set failed
  end
  if vecmax(abs(x)) ge 10
    echo "ERROR: drift: case $case: a sample of x1 was not measured"
    set failed
  end

  * least-squares slope a cycle; case 40 over the samples after even cycles
  let n = vector(9) - 4
  if $case eq 40
    let xe = vector(5)
    let k = 0
    while k lt 5
      let xe[k] = x[2 * k]
      let k = k + 1
    end
    let x = xe
    let n = 2 * (vector(5) - 2)
  end
  let slope_mv = 1000 * mean(n * (x - mean(x))) / mean(n * n)
  set slope$case = $&slope_mv
end

if $?failed
  echo "ERROR: drift: no figure"
else
  let drift2_mv = $slope2
  let drift40_mv = $slope40
  let step4_mv = $slope4
  let drift_mv = abs(drift2_mv)
  if abs(drift40_mv) gt drift_mv
    let drift_mv = abs(drift40_mv)
  end
  print drift2_mv drift40_mv drift_mv step4_mv
end
.endc
.end
