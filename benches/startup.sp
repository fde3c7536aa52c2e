* startup: the whole modulator with its logic from a supply ramp
*
* The source behind the VDD pin's 0.5 ohm ramps from 0 to the corner's vdd in
* 10 us; CLK (amplitude following the supply) runs from the start; RST_N
* follows the supply and is released 1 us after the ramp; the input is +50 %
* of full scale (u = 0.45 V, ideal mean code 3), so a dead loop or pointer
* shows in the code.
* Once a cycle after the ramp, a sample is bad when either integrator's output
* common mode is more than 25 mV from VCM (end of phase 1), or, after reset,
* when a DOUT or sel line sits between 10 % and 90 % of VDD (mid phase 2).
* t_us = time from the end of the ramp until one period after the last bad
* sample. A run whose last sample is bad, or whose mean code after reset is off
* its ideal by more than 2 % of span, never settled and prints its length
* after the ramp.
.param per=390.625n
* the clock's first rising edge
.param t0=10n
.param tramp=10u
* 20.5 us after the ramp: a run that never settles prints 20.5, over the row's limit
.param tend=30.5u
.param dcin=0.5

.include ../ip/ullshaper.spice

xdut vdd 0 clk rst_n inp inn vrefp vrefn vcm ibias dout2 dout1 dout0 ullshaper

vvdd vdds 0 pwl(0 0 {tramp} {vdd})
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* clock and reset: 0/1 patterns scaled by the ramping supply (bench
* sources). The clock is a PWL that repeats from the quiet part of phase 2,
* as in dc: PULSE lost the breakpoint at the end of a rise about once in ten.
vclk0 clk1 0 pwl(0 0 {t0} 0 {t0+1n} 1 {t0+per/2} 1 {t0+per/2+1n} 0
+ {t0+per/2+100n} 0 {t0+per} 0 {t0+per+1n} 1 {t0+1.5*per} 1
+ {t0+1.5*per+1n} 0 {t0+1.5*per+100n} 0) r={t0+per/2+100n}
bclk clks 0 v = v(vdds) * v(clk1)
rclk clks clk 50
.include decisions.inc
* Time points every 0.1 ns for 4 ns from each clock rise, where the logic
* takes lclk and answers (a PWL that wraps in the quiet part of phase 2, as the
* clock does). Without them the run at tt aborted at 13.1 us with a time step
* too small on a DWA output bridge: the co-simulation had fallen behind during
* the ramp, when p1 and the preset latches crossed the bridge's threshold
* slowly (doc/failures.md).
vbkr bkr 0 pwl(0 0 {t0} 0
+ {t0+0.1n} 1 {t0+0.2n} 0 {t0+0.3n} 1 {t0+0.4n} 0 {t0+0.5n} 1 {t0+0.6n} 0 {t0+0.7n} 1 {t0+0.8n} 0
+ {t0+0.9n} 1 {t0+1.0n} 0 {t0+1.1n} 1 {t0+1.2n} 0 {t0+1.3n} 1 {t0+1.4n} 0 {t0+1.5n} 1 {t0+1.6n} 0
+ {t0+1.7n} 1 {t0+1.8n} 0 {t0+1.9n} 1 {t0+2.0n} 0 {t0+2.1n} 1 {t0+2.2n} 0 {t0+2.3n} 1 {t0+2.4n} 0
+ {t0+2.5n} 1 {t0+2.6n} 0 {t0+2.7n} 1 {t0+2.8n} 0 {t0+2.9n} 1 {t0+3.0n} 0 {t0+3.1n} 1 {t0+3.2n} 0
+ {t0+3.3n} 1 {t0+3.4n} 0 {t0+3.5n} 1 {t0+3.6n} 0 {t0+3.7n} 1 {t0+3.8n} 0 {t0+3.9n} 1 {t0+4.0n} 0
+ {t0+per/2} 0 {t0+per} 0
+ {t0+per+0.1n} 1 {t0+per+0.2n} 0 {t0+per+0.3n} 1 {t0+per+0.4n} 0 {t0+per+0.5n} 1 {t0+per+0.6n} 0 {t0+per+0.7n} 1 {t0+per+0.8n} 0
+ {t0+per+0.9n} 1 {t0+per+1.0n} 0 {t0+per+1.1n} 1 {t0+per+1.2n} 0 {t0+per+1.3n} 1 {t0+per+1.4n} 0 {t0+per+1.5n} 1 {t0+per+1.6n} 0
+ {t0+per+1.7n} 1 {t0+per+1.8n} 0 {t0+per+1.9n} 1 {t0+per+2.0n} 0 {t0+per+2.1n} 1 {t0+per+2.2n} 0 {t0+per+2.3n} 1 {t0+per+2.4n} 0
+ {t0+per+2.5n} 1 {t0+per+2.6n} 0 {t0+per+2.7n} 1 {t0+per+2.8n} 0 {t0+per+2.9n} 1 {t0+per+3.0n} 0 {t0+per+3.1n} 1 {t0+per+3.2n} 0
+ {t0+per+3.3n} 1 {t0+per+3.4n} 0 {t0+per+3.5n} 1 {t0+per+3.6n} 0 {t0+per+3.7n} 1 {t0+per+3.8n} 0 {t0+per+3.9n} 1 {t0+per+4.0n} 0
+ {t0+1.5*per} 0) r={t0+per/2}
rbkr bkr 0 1meg
vrst0 rst1 0 pwl(0 0 {tramp+1u} 0 {tramp+1u+1n} 1)
brst rsts 0 v = v(vdds) * v(rst1)
rrst rsts rst_n 50
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
vip ips 0 {0.9+dcin*0.45}
rip ips inp 100
vin ins 0 {0.9-dcin*0.45}
rin ins inn 100
iib 0 ibias 10u
rib ibias 0 10meg
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
+ v(dout2) v(dout1) v(dout0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
.csparam tramp={tramp}
.csparam tend={tend}
.csparam per={per}
.csparam dcin={dcin}
.csparam vsup={vdd}
* The default sparse solver, not KLU: with KLU the run at tt on the mirrored
* int1 crawled from the end of the ramp on, its steps cut eightfold every
* 0.9 ns (doc/failures.md).
* reltol 2e-3 and a 40 ns step: the common modes match a reltol 3e-4 run within
* 0.3 mV, where the sign-off's reltol with 10 ns steps drifts 4 mV (tt)
.option reltol=2e-3
* xmu 0.2 damps the trapezoidal rule (0.5 is plain trapezoidal): plain, it
* rang from point to point on the comparators' latch nodes over long steps and
* let held latches turn at the clock's edges
.option xmu=0.2
.tran 10n {tend} 0 40n

.control
run
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcm)
* the logic leaves reset on the second lclk after RST_N rises; codes are
* averaged from the fourth cycle after it
let trel = tramp + 1u
let tcode = trel + 4 * per
let lo = 0.1 * vsup
let hi = 0.9 * vsup
let tlast = tramp - per
let nsamp = 0
let nx = 0
let ncode = 0
let nsum = 0
let bad_end = 0
let k = 0
let t0 = 10n
while t0 + k * per + per lt tend
  let ts = t0 + k * per
  if ts gt tramp
    let bad = 0
    let td = ts + 300n
    * common modes at the end of phase 1 (held outputs), 5 ns before CLK falls
    let tc = ts + per / 2 - 5n
    meas tran e1 find cm1 at=$&tc
    meas tran e2 find cm2 at=$&tc
    if max(abs(e1), abs(e2)) gt 25m
      let bad = 1
    end
    * DOUT and sel mid phase 2, 300 ns after CLK rises
    if td gt trel
      meas tran sd2 find v(dout2) at=$&td
      meas tran sd1 find v(dout1) at=$&td
      meas tran sd0 find v(dout0) at=$&td
      meas tran ss0 find v(xdut.s0) at=$&td
      meas tran ss1 find v(xdut.s1) at=$&td
      meas tran ss2 find v(xdut.s2) at=$&td
      meas tran ss3 find v(xdut.s3) at=$&td
      let lv = vector(7)
      let lv[0] = sd2
      let lv[1] = sd1
      let lv[2] = sd0
      let lv[3] = ss0
      let lv[4] = ss1
      let lv[5] = ss2
      let lv[6] = ss3
      if vecmax((lv gt lo) and (lv lt hi)) gt 0
        let bad = 1
        let nx = nx + 1
      end
      if td gt tcode
        let ncode = ncode + 1
        let nsum = nsum + 4 * (sd2 gt vsup / 2) + 2 * (sd1 gt vsup / 2) + (sd0 gt vsup / 2)
      end
    end
    let nsamp = nsamp + 1
    if bad gt 0
      let tlast = td
    end
    let bad_end = bad
  end
  let k = k + 1
end
if ncode lt 20
  echo "ERROR: startup: $&ncode code samples after reset, too few"
end
let mean_code = nsum / max(ncode, 1)
let ideal_code = 2 + 2 * dcin
let err_pct = abs(mean_code - ideal_code) / 4 * 100
let cmerr_end_mv = 1000 * max(abs(e1), abs(e2))
if (bad_end gt 0) or (err_pct gt 2)
  let t_us = (tend - tramp) * 1e6
else
  let t_us = max(tlast + per - tramp, 0) * 1e6
end
print t_us mean_code err_pct nx cmerr_end_mv nsamp ncode
.endc
.end
