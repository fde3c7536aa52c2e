* settle: first integrator, loaded by the second stage and the quantizer
*
* int1 integrates one 0.5 V differential output step from rest: RST_N is
* released in the phase 1 before the timed phase 2, while int1 samples
* u = +0.1 V and the DAC gives v = -0.9 V (every unit deselected), so x1 steps
* from 0 by b1 (u - v) = 0.5 V in that phase 2, which CLK then holds.
* t_ns = time from phase 2 rising until |x1 - x1(end)| stays within 0.5 mV.
* A 500 ns hold gives the end value of a 2 us hold: from 250 ns after phase 2
* rises, x1 stays within 0.2 uV of its value at 2 us (tt, ss_hot, ff_hot). The
* run fails unless x1 starts within 5 mV of 0, steps by 0.49 to 0.51 V, and is
* still (within 50 uV) over the last 100 ns of the hold.
* int2, the four summing networks and the top's wires load x1 as in the top;
* clocks, bias and DAC gate drive are the IP's own blocks.
.param per=390.625n
.param hold=500n
* 0.5 mV of a 0.5 V step: tighter than the sign-off's reltol
.option reltol=1e-4 vntol=1e-6

.include ../ip/ullshaper.spice

xbias vdd 0 ibias ib1 ib2 bias
xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen
xint1 vdd 0 inp inn x1p x1n vcm vrefp vrefn ib1 rst_n
+ p1 p1b p1d p1db p2 p2b p2c p2cb
+ a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b int1
xint2 vdd 0 x1p x1n x2p x2n vcm ib2 rst_n p1 p1b p1d p1db p2 p2b p2d p2db int2
xlad 0 vrefp vrefn t1 t2 t3 t4 t5 t6 t7 ladder
xq0 vdd 0 inp inn x1p x1n x2p x2n t7 t1 vcm p1d p1db p1 p1b q0p q0n qsum
xq1 vdd 0 inp inn x1p x1n x2p x2n t5 t3 vcm p1d p1db p1 p1b q1p q1n qsum
xq2 vdd 0 inp inn x1p x1n x2p x2n t3 t5 vcm p1d p1db p1 p1b q2p q2n qsum
xq3 vdd 0 inp inn x1p x1n x2p x2n t1 t7 vcm p1d p1db p1 p1b q3p q3n qsum
xc0 vdd 0 q0p q0n lat rst_n c0 c0b cmp
xc1 vdd 0 q1p q1n lat rst_n c1 c1b cmp
xc2 vdd 0 q2n q2p lat rst_n c2b c2 cmp
xc3 vdd 0 q3n q3p lat rst_n c3b c3 cmp
xdrv vdd 0 sel sel sel sel p2r a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b p2c p2cb dacdrv
* the top's wire loads on x1 and x2
cwx1p x1p 0 40f
cwx1n x1n 0 40f
cwx2p x2p 0 30f
cwx2n x2n 0 30f

vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* three clock cycles, then phase 2 held
vclk clks 0 pwl(0 0 10n 0 11n {vdd} 205.3n {vdd} 206.3n 0 400.6n 0 401.6n {vdd}
+ 596n {vdd} 597n 0 791.3n 0 792.3n {vdd} 986.6n {vdd} 987.6n 0)
rclk clks clk 50
* reset released mid phase 1 of the third cycle, before the timed phase 2
vrst rsts 0 pwl(0 0 890n 0 891n {vdd})
rrst rsts rst_n 50
* DAC selects held low: every unit on the "b" reference, v = -0.9 V
vsel sels 0 0
rsel sels sel 50
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
vip ips 0 0.95
rip ips inp 100
vin ins 0 0.85
rin ins inn 100
iib 0 ibias 10u
rib ibias 0 10meg

.save v(x1p) v(x1n) v(p2)
.csparam vsup={vdd}
.csparam hold={hold}
.tran 0.1n {990n+hold} 0 1n

.control
run
let dx1 = v(x1p) - v(x1n)
let vhalf = vsup / 2
meas tran tp2 when v(p2)=$&vhalf rise=3
let tend = tp2 + hold - 5n
let tlate = tend - 100n
let tst = tp2 - 5n
meas tran x1end find dx1 at=$&tend
meas tran x1late find dx1 at=$&tlate
meas tran x1start find dx1 at=$&tst
let err = abs(dx1 - x1end)
meas tran tset when err=0.5m cross=last from=$&tp2
let t_ns = (tset - tp2) * 1e9
let step_v = x1end - x1start
let x1start_mv = x1start * 1000
let drift_uv = (x1end - x1late) * 1e6
if abs(x1start) gt 5m
  echo "ERROR: settle: x1 starts at $&x1start_mv mV, not within 5 mV of 0"
end
if (step_v lt 0.49) or (step_v gt 0.51)
  echo "ERROR: settle: step of $&step_v V, outside 0.49 to 0.51 V"
end
if abs(drift_uv) gt 50
  echo "ERROR: settle: x1 moves $&drift_uv uV over the last 100 ns of the hold"
end
print t_ns step_v x1start_mv x1end drift_uv
.endc
.end
