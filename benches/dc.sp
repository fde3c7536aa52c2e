* dc: the whole modulator at a DC input, 120 cycles after 16 from reset
*
* Ports are driven as the architecture's bench lists them: inputs 100 ohm per
* side, references and VCM 50 ohm with 100 pF at the pin, CLK 1 ns edges
* through 50 ohm, IBIAS 10 uA with 10 Meg in parallel, DOUT loaded with 20 fF,
* VDD through 0.5 ohm with 1 nF at the pin.
* Figures: err_pct (|mean code - ideal| / 4 x 100), swing_v (largest
* |differential output| of either integrator), power_mw (mean VDD power),
* iref_ua (mean current drawn from VREFP, reported apart), the code
* histogram and DWA unit use over the same 120 cycles, and the quantizer's
* decisions: y = u + 4 x1 + 2 x2 sampled as p1d falls against each
* comparator's decision, wrong_decisions (cycles in which a comparator
* decided against y by more than 50 mV) and the sampled swings.
* latch_upsets counts the cycles whose DOUT differs from the number of
* comparators high 100 ns after the decision before: a comparator latch that
* turned between its decision and the logic's lclk, which leaves DOUT and the
* DWA pointer apart from the count that the DAC applied.
* decision_overlap_mv is the worst overlap between the y values that one
* comparator decided low and those it decided high: a check of the decisions
* that a comparator's own offset does not enter.
.param dcin=0.7
.param per=390.625n
.param t0=10n
* window: cycles 19 .. 138, from 16.5 cycles after reset (released at 1 us)
.param trst=1u
.param tstart={t0+19*per}
.param tstop={t0+139*per}

.include ../ip/ullshaper.spice

xdut vdd 0 clk rst_n inp inn vrefp vrefn vcm ibias dout2 dout1 dout0 ullshaper

* supply
vvdd vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 1n
* clock: 2.56 MHz, 1 ns edges, 50 ohm. A PWL that repeats from the quiet
* part of phase 2, not a PULSE: about one rise in ten, PULSE's period
* arithmetic lost the breakpoint at the end of its rise, and ngspice's one
* long step across the rise turned held latches (doc/failures.md).
vclk clks 0 pwl(0 0 {t0} 0 {t0+1n} {vdd} {t0+per/2} {vdd} {t0+per/2+1n} 0
+ {t0+per/2+100n} 0 {t0+per} 0 {t0+per+1n} {vdd} {t0+1.5*per} {vdd}
+ {t0+1.5*per+1n} 0 {t0+1.5*per+100n} 0) r={t0+per/2+100n}
rclk clks clk 50
.include decisions.inc
* reset: low for the first 1 us, while the OTAs' common-mode feedback
* pulls their outputs from the transient's first operating point to VCM
vrst rsts 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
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
+ v(inp) v(inn) v(xdut.p1d) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3)
* KLU: several times faster here than the default solver on this size.
* reltol 2e-3 and a 40 ns maximum step take 0.63 of the CPU time (tt, +70 %:
* mean code one count of 120 apart, sampled swing 4 mV apart, no wrong
* decision); reltol 5e-3, a 100 ns maximum step or Gear integration let the
* latched comparators flip in large steps and decide wrongly.
.option klu reltol=2e-3
.tran 10n {tstop+2n} 0 40n
.csparam dcin={dcin}
.csparam per={per}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam trst={trst}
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
* decision instants: p1d falling, the first one in the window, then once a period
let vh = vsup / 2
meas tran tdec when v(xdut.p1d)=$&vh fall=1 from=$&tstart
if (tdec - tstart) gt per
  echo "ERROR: dc: no p1d edge in the first window cycle"
end
let dy = v(inp) - v(inn) + 4 * dx1 + 2 * dx2
let th = vector(4)
let th[0] = -0.675
let th[1] = -0.225
let th[2] = 0.225
let th[3] = 0.675
let nwrong = 0
let nupset = 0
let ncprev = -1
let decision_error_mv = 0
let x1s = 0
let x2s = 0
let hist = vector(5) * 0
let uses = vector(4) * 0
let nsum = 0
let nbad = 0
let ylow = vector(4) * 0 - 10
let yhigh = vector(4) * 0 + 10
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
  * the decision of cycle k: y as p1d falls, the comparators 100 ns later
  let td = tdec + k * per
  let tc = td + 100n
  meas tran ys find dy at=$&td
  meas tran x1k find dx1 at=$&td
  meas tran x2k find dx2 at=$&td
  meas tran sc0 find v(xdut.c0) at=$&tc
  meas tran sc1 find v(xdut.c1) at=$&tc
  meas tran sc2 find v(xdut.c2) at=$&tc
  meas tran sc3 find v(xdut.c3) at=$&tc
  let x1s = max(x1s, abs(x1k))
  let x2s = max(x2s, abs(x2k))
  let dec = vector(4)
  let dec[0] = sc0 / vsup
  let dec[1] = sc1 / vsup
  let dec[2] = sc2 / vsup
  let dec[3] = sc3 / vsup
  let bad = 0
  let j = 0
  while j lt 4
    if abs(dec[j] - 0.5) lt 0.4
      let nbad = nbad + 1
    end
    * signed distance of y past the threshold, on the side the decision denies
    let against = (ys - th[j]) * (1 - 2 * (dec[j] gt 0.5))
    if against gt 50m
      let bad = 1
    end
    if against gt decision_error_mv / 1000
      let decision_error_mv = against * 1000
    end
    if (dec[j] gt 0.5) and (ys lt yhigh[j])
      let yhigh[j] = ys
    end
    if (dec[j] lt 0.5) and (ys gt ylow[j])
      let ylow[j] = ys
    end
    let j = j + 1
  end
  let nwrong = nwrong + bad
  * DOUT of cycle k is the logic's count of decision k - 1
  if (ncprev ge 0) and (n ne ncprev)
    let nupset = nupset + 1
  end
  let ncprev = (dec[0] gt 0.5) + (dec[1] gt 0.5) + (dec[2] gt 0.5) + (dec[3] gt 0.5)
  let k = k + 1
end
let mean_code = nsum / 120
let ideal_code = 2 + 2 * dcin
let err_pct = abs(mean_code - ideal_code) / 4 * 100
let codes_seen = (hist[0] gt 0) + (hist[1] gt 0) + (hist[2] gt 0) + (hist[3] gt 0) + (hist[4] gt 0)
let use_spread = vecmax(uses) - vecmin(uses)
if nbad gt 0
  echo "ERROR: dc: $&nbad samples of DOUT or a comparator unknown or out of range"
end
print mean_code ideal_code err_pct swing_v swing1 swing2 power_mw iref_ua
let wrong_decisions = nwrong
* comparator by comparator, the highest y decided low less the lowest y
* decided high: above 0, its decisions contradict one trip point, whatever
* its offset (the mismatch draws have untrimmed offsets of some 35 mV)
let overlap = ylow - yhigh
let decision_overlap_mv = max(vecmax(overlap), 0) * 1000
let latch_upsets = nupset
let swing_sampled_v = max(x1s, x2s)
let x1_sampled_v = x1s
let x2_sampled_v = x2s
print codes_seen use_spread nbad
print wrong_decisions latch_upsets decision_error_mv decision_overlap_mv swing_sampled_v x1_sampled_v x2_sampled_v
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
