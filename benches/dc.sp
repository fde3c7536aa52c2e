* dc: the whole modulator at a DC input, 120 cycles after 16 from reset
*
* Ports are driven as the architecture's bench lists them: inputs 100 ohm per
* side, references and VCM 50 ohm with 100 pF at the pin, CLK 1 ns edges
* through 50 ohm, IBIAS 10 uA with 10 Meg in parallel, DOUT loaded with 20 fF,
* VDD through 0.5 ohm with 1 nF at the pin.
* Figures: err_pct (|mean code - ideal| / 4 x 100), swing_v (largest
* |differential output| of either integrator), power_mw (mean VDD power),
* iref_ua (mean current drawn from VREFP, reported apart), and the code
* histogram and DWA unit use over the same 120 cycles.
.param dcin=0.7
.param per=390.625n
.param t0=10n
* window: cycles 32 .. 151 (reset released at 5 us, in cycle 12)
.param tstart={t0+32*per}
.param tstop={t0+152*per}

.include ../ip/ullshaper.spice

xdut vdd 0 clk rst_n inp inn vrefp vrefn vcm ibias dout2 dout1 dout0 ullshaper

* supply
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* clock: 2.56 MHz, 1 ns edges, 50 ohm
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
rclk clks clk 50
* reset: low for the first 5 us, while the OTAs' common-mode feedback
* pulls their outputs from the transient's first operating point to VCM
vrst rsts 0 pwl(0 0 5u 0 5.001u {vdd})
rrst rsts rst_n 50
* references and VCM: 50 ohm, 100 pF at the pin
vrp vrps 0 1.35
rrp vrps vrefp 50
crp vrefp 0 100p
vrn vrns 0 0.45
rrn vrns vrefn 50
crn vrefn 0 100p
vcms vcmx 0 0.9
rcm vcmx vcm 50
ccm vcm 0 100p
* input: u = dcin x 0.9 V differential around VCM, 100 ohm per side
vip ips 0 {0.9+dcin*0.45}
rip ips inp 100
vin ins 0 {0.9-dcin*0.45}
rin ins inn 100
* bias current into the IP
iib 0 ibias 10u
rib ibias 0 10meg
* output load
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.save v(dout2) v(dout1) v(dout0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vvdd) i(vrp)
* KLU: several times faster here than the default solver on this size
.option klu
.tran 10n {tstop+2n}
.csparam dcin={dcin}
.csparam per={per}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vsup={vdd}

.control
run
* integrator swings over the window
let dx1 = v(xdut.x1p) - v(xdut.x1n)
let dx2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1hi max dx1 from=$&tstart to=$&tstop
meas tran x1lo min dx1 from=$&tstart to=$&tstop
meas tran x2hi max dx2 from=$&tstart to=$&tstop
meas tran x2lo min dx2 from=$&tstart to=$&tstop
meas tran iavg avg i(vvdd) from=$&tstart to=$&tstop
meas tran irefp avg i(vrp) from=$&tstart to=$&tstop
let swing1 = max(abs(x1hi), abs(x1lo))
let swing2 = max(abs(x2hi), abs(x2lo))
let swing_v = max(swing1, swing2)
let power_mw = -iavg * vsup * 1000
let iref_ua = -irefp * 1e6
* sample DOUT and sel once a cycle, mid phase 2 (300 ns after CLK rises)
let hist = vector(5) * 0
let uses = vector(4) * 0
let nsum = 0
let nbad = 0
let k = 0
while k lt 120
  let ts = tstart + k * per + 300n
  meas tran sd2 find v(dout2) at=$&ts
  meas tran sd1 find v(dout1) at=$&ts
  meas tran sd0 find v(dout0) at=$&ts
  meas tran ss0 find v(xdut.s0) at=$&ts
  meas tran ss1 find v(xdut.s1) at=$&ts
  meas tran ss2 find v(xdut.s2) at=$&ts
  meas tran ss3 find v(xdut.s3) at=$&ts
  let b2 = sd2 / vsup
  let b1 = sd1 / vsup
  let b0 = sd0 / vsup
  if (abs(b2 - 0.5) lt 0.4) or (abs(b1 - 0.5) lt 0.4) or (abs(b0 - 0.5) lt 0.4)
    let nbad = nbad + 1
  end
  let n = 4 * (b2 gt 0.5) + 2 * (b1 gt 0.5) + (b0 gt 0.5)
  let nsum = nsum + n
  if n lt 5
    let hist[n] = hist[n] + 1
  else
    let nbad = nbad + 1
  end
  let uses[0] = uses[0] + (ss0 gt vsup / 2)
  let uses[1] = uses[1] + (ss1 gt vsup / 2)
  let uses[2] = uses[2] + (ss2 gt vsup / 2)
  let uses[3] = uses[3] + (ss3 gt vsup / 2)
  let k = k + 1
end
let mean_code = nsum / 120
let ideal_code = 2 + 2 * dcin
let err_pct = abs(mean_code - ideal_code) / 4 * 100
let codes_seen = (hist[0] gt 0) + (hist[1] gt 0) + (hist[2] gt 0) + (hist[3] gt 0) + (hist[4] gt 0)
let use_spread = vecmax(uses) - vecmin(uses)
if nbad gt 0
  echo "ERROR: dc: $&nbad samples of DOUT unknown or out of range"
end
print mean_code ideal_code err_pct swing_v swing1 swing2 power_mw iref_ua
print codes_seen use_spread nbad
let code0 = hist[0]
let code1 = hist[1]
let code2 = hist[2]
let code3 = hist[3]
let code4 = hist[4]
let unit0 = uses[0]
let unit1 = uses[1]
let unit2 = uses[2]
let unit3 = uses[3]
print code0 code1 code2 code3 code4 unit0 unit1 unit2 unit3
.endc
.end
