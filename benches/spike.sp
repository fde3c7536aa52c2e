spike: first integrator's output excursion when the input and DAC charges arrive
* int1 loaded as in the top (int2, four qsum, the x1 wire loads), with the
* IP's clocks, bias and DAC gate driver. u = +70 % of full scale; the DAC
* codes repeat 4, 3, 3, 4, 3 (mean 3.4, the ideal code), so x1 moves by
* b1 (u - v) = -0.135 or +0.09 V a cycle and stays bounded.
* spike_v: the largest amount by which |x1| passes, in the first 40 ns of
* phase 2, the larger of its sampled values before and after (the spike
* that the charge arrival adds to the swing); x1_sampled_v: the largest
* sampled |x1|.
.param per=390.625n
.param t0=10n
.param trst=1u
.param ncyc=16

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
xdrv vdd 0 s0 sel sel sel p2r a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b p2c p2cb dacdrv
cwx1p x1p 0 40f
cwx1n x1n 0 40f

vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* clock: 2.56 MHz, 1 ns edges, 50 ohm. A PWL that repeats from the quiet
* part of phase 2, not a PULSE: about one rise in ten, PULSE's period
* arithmetic lost the breakpoint at the end of its rise, and ngspice's one
* long step across the rise turned held latches in the whole circuit (doc/failures.md).
vclk clks 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+per/2} {vdd} {t0+per/2+1n} 0
+ {t0+per/2+100n} 0 {t0+per} 0 {t0+per+1n} {vdd} {t0+1.5*per} {vdd}
+ {t0+1.5*per+1n} 0 {t0+1.5*per+100n} 0) r={t0+per/2+100n}
rclk clks clk 50
vrst rsts 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rsts rst_n 50
* units 1..3 always selected; unit 0 selected in codes 4, pattern 4 3 3 4 3,
* changed in the middle of phase 1 (p1 high), as the logic does on lclk
vsel sels 0 {vdd}
rsel sels sel 50
.param ts={t0+50n}
vs0 s0s 0 pwl(0 {vdd} {ts+1n} {vdd} {ts+per} {vdd} {ts+per+1n} 0 {ts+3*per} 0 {ts+3*per+1n} {vdd}
+ {ts+4*per} {vdd} {ts+4*per+1n} 0 {ts+5*per} 0 {ts+5*per+1n} {vdd}) r={ts+1n}
rs0 s0s s0 50
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
vip ips 0 1.215
rip ips inp 100
vin ins 0 0.585
rin ins inn 100
iib 0 ibias 10u
rib ibias 0 10meg

.save v(x1p) v(x1n) v(p1d) v(p2)
.csparam vsup={vdd}
.csparam per={per}
.csparam ncyc={ncyc}
.csparam trst={trst}
.tran 1n {t0+ncyc*per}

.control
run
let dx1 = v(x1p) - v(x1n)
let vh = vsup / 2
let spike_v = 0
let x1_sampled_v = 0
meas tran tfirst when v(p1d)=$&vh fall=1 from=$&trst
let k = 0
while k lt ncyc - 4
  let ta = tfirst + k * per
  let tb = ta + per
  let tw = ta + 40n
  meas tran xa find dx1 at=$&ta
  meas tran xb find dx1 at=$&tb
  meas tran xpk max dx1 from=$&ta to=$&tw
  meas tran xmn min dx1 from=$&ta to=$&tw
  let hold = max(abs(xa), abs(xb))
  let over = max(abs(xpk), abs(xmn)) - hold
  let spike_v = max(spike_v, over)
  let x1_sampled_v = max(x1_sampled_v, hold)
  let k = k + 1
end
print spike_v x1_sampled_v
.endc
.end
