* startup: the whole modulator with its logic from a supply ramp
*
* The source behind the VDD pin's 0.5 ohm ramps from 0 to the corner's vdd in
* 10 us; CLK (amplitude following the supply) runs from the start; RST_N
* follows the supply and is released 1 us after the ramp; the input is 0.
* t_us = time from the end of the ramp until both integrators' output common
* modes stay within 25 mV of VCM; a run that never settles prints its length.
.param per=390.625n
.param tramp=10u
.param tend=40u

.include ../ip/ullshaper.spice

xdut vdd 0 clk rst_n inp inn vrefp vrefn vcm ibias dout2 dout1 dout0 ullshaper

vvdd vdds 0 pwl(0 0 {tramp} {vdd})
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* clock and reset: 0/1 patterns scaled by the ramping supply (bench sources)
vclk0 clk1 0 pulse(0 1 10n 1n 1n {per/2-1n} {per})
bclk clks 0 v = v(vdds) * v(clk1)
rclk clks clk 50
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
vip ips 0 0.9
rip ips inp 100
vin ins 0 0.9
rin ins inn 100
iib 0 ibias 10u
rib ibias 0 10meg
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
.csparam tramp={tramp}
.csparam tend={tend}
.csparam per={per}
.option klu
.tran 10n {tend}

.control
run
* common modes sampled once a cycle at the end of phase 1 (CLK high, held
* outputs), 5 ns before CLK falls: the settled value, not the switching edges
let cm1 = (v(xdut.x1p) + v(xdut.x1n)) / 2 - v(vcm)
let cm2 = (v(xdut.x2p) + v(xdut.x2n)) / 2 - v(vcm)
let k = 0
let tlast = tramp
let nsamp = 0
let worst_end = 0
let ts = 10n + per / 2 - 5n
while ts lt tend
  meas tran e1 find cm1 at=$&ts
  meas tran e2 find cm2 at=$&ts
  let e = max(abs(e1), abs(e2))
  if ts gt tramp
    let nsamp = nsamp + 1
    if e gt 25m
      let tlast = ts
    end
    let worst_end = e
  end
  let k = k + 1
  let ts = 10n + k * per + per / 2 - 5n
end
if nsamp lt 10
  echo "ERROR: startup: too few samples after the ramp"
end
* never settled (still outside at the last sample): the run's length
if worst_end gt 25m
  let t_us = (tend - tramp) * 1e6
else
  let t_us = (tlast - tramp) * 1e6
end
let cmerr_end_mv = worst_end * 1000
print t_us cmerr_end_mv nsamp
.endc
.end
