* overload: the whole modulator at full-scale DC for 50 cycles, then 0
.param dcin=1.0
.param per=390.625n
.param t0=10n
* Reset is released at 3 us, in cycle 7. The overload window is cycles 16 to
* 65, and the input steps to 0 at the clock edge that starts cycle 66.
.param trst=3u
.param kover=16
.param kstep=66
.param kend=90
.param tover={t0+kover*per}
.param tstep={t0+kstep*per}
.param tstop={t0+kend*per}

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
* reset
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
* input: dcin x 0.9 V differential, a 1 ns edge to 0 at tstep, 100 ohm per side
vip ips 0 pwl(0 {0.9+dcin*0.45} {tstep} {0.9+dcin*0.45} {tstep+1n} 0.9)
rip ips inp 100
vin ins 0 pwl(0 {0.9-dcin*0.45} {tstep} {0.9-dcin*0.45} {tstep+1n} 0.9)
rin ins inn 100
* bias current into the IP
iib 0 ibias 10u
rib ibias 0 10meg
* output load
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.save v(dout2) v(dout1) v(dout0)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(inp) v(inn) v(xdut.p1d) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3)
* dc's solver and tolerances: looser ones let held latches flip
.option klu reltol=2e-3
.tran 10n {tstop+2n} 0 40n
.csparam dcin={dcin}
.csparam per={per}
.csparam t0={t0}
.csparam kover={kover}
.csparam kstep={kstep}
.csparam kend={kend}
.csparam tover={tover}
.csparam tstop={tstop}
.csparam vsup={vdd}

.control
run
let nfault = 0
* A window past the run's end measures 0 without an error, so a short run
* voids every figure.
let tend = time[length(time) - 1]
if tend lt tstop
  echo "ERROR: overload: the run ended at $&tend s, before $&tstop s"
  let nfault = nfault + 1
end
let dx1 = v(xdut.x1p) - v(xdut.x1n)
let dx2 = v(xdut.x2p) - v(xdut.x2n)
let ax1 = abs(dx1)
let ax2 = abs(dx2)
let du = v(inp) - v(inn)
let dy = du + 4 * dx1 + 2 * dx2
let vh = vsup / 2

* decision instants: p1d falling, the first one in cycle kover, then once a period
meas tran tdec when v(xdut.p1d)=$&vh fall=1 from=$&tover
if (tdec - tover) gt per
  echo "ERROR: overload: no p1d edge in cycle $&kover"
  let nfault = nfault + 1
end

* per cycle, from one rising clock edge to the next
echo "cycle u x1max x2max x1 x2 y decided dout" > overload_cycles.txt
let nbad = 0
let nupset = 0
let ncprev = -1
let x1over = 0
let x2over = 0
let x1after = 0
let x2after = 0
let sum_over = 0
let sum_after = 0
let last_out = -1
let last_out_sampled = -1
let run_len = 0
let run_code = -1
let run_over = 0
let run_after = 0
let k = kover
while k lt kend
  let ta = t0 + k * per
  let tb = ta + per
  let m = k - kstep
  meas tran m1 max ax1 from=$&ta to=$&tb
  meas tran m2 max ax2 from=$&ta to=$&tb

  * DOUT mid phase 2, 300 ns after the clock rises: the count of decision k - 1
  let ts = ta + 300n
  meas tran sd2 find v(dout2) at=$&ts
  meas tran sd1 find v(dout1) at=$&ts
  meas tran sd0 find v(dout0) at=$&ts
  let b2 = sd2 / vsup
  let b1 = sd1 / vsup
  let b0 = sd0 / vsup
  if (abs(b2 - 0.5) lt 0.4) or (abs(b1 - 0.5) lt 0.4) or (abs(b0 - 0.5) lt 0.4)
    let nbad = nbad + 1
  end
  let n = 4 * (b2 gt 0.5) + 2 * (b1 gt 0.5) + (b0 gt 0.5)
  if n gt 4
    let nbad = nbad + 1
  end

  * decision k: u, x1, x2 and y as p1d falls, the comparators 100 ns later
  let td = tdec + (k - kover) * per
  let tc = td + 100n
  meas tran uk find du at=$&td
  meas tran x1k find dx1 at=$&td
  meas tran x2k find dx2 at=$&td
  meas tran yk find dy at=$&td
  meas tran sc0 find v(xdut.c0) at=$&tc
  meas tran sc1 find v(xdut.c1) at=$&tc
  meas tran sc2 find v(xdut.c2) at=$&tc
  meas tran sc3 find v(xdut.c3) at=$&tc
  let dec = vector(4)
  let dec[0] = sc0 / vsup
  let dec[1] = sc1 / vsup
  let dec[2] = sc2 / vsup
  let dec[3] = sc3 / vsup
  if vecmin(abs(dec - 0.5)) lt 0.4
    let nbad = nbad + 1
  end
  let nc = (dec[0] gt 0.5) + (dec[1] gt 0.5) + (dec[2] gt 0.5) + (dec[3] gt 0.5)
  if (ncprev ge 0) and (n ne ncprev)
    let nupset = nupset + 1
  end
  let ncprev = nc
  echo "$&m $&uk $&m1 $&m2 $&x1k $&x2k $&yk $&nc $&n" >> overload_cycles.txt

  * longest run of one extreme decision (0 or 4), counted apart before and
  * after the step
  if m eq 0
    let run_code = -1
  end
  if (nc eq run_code) and ((nc eq 0) or (nc eq 4))
    let run_len = run_len + 1
  else
    let run_len = (nc eq 0) or (nc eq 4)
  end
  let run_code = nc

  * overload window, then the cycles after the step
  if m lt 0
    let x1over = max(x1over, m1)
    let x2over = max(x2over, m2)
    let sum_over = sum_over + n
    let run_over = max(run_over, run_len)
  else
    if max(m1, m2) ge 0.6
      let last_out = m
    end
    if max(abs(x1k), abs(x2k)) ge 0.6
      let last_out_sampled = m
    end
    let run_after = max(run_after, run_len)
  end
  if k ge kend - 8
    let x1after = max(x1after, m1)
    let x2after = max(x2after, m2)
    let sum_after = sum_after + n
  end
  let k = k + 1
end
if nbad gt 0
  echo "ERROR: overload: $&nbad samples of DOUT or a comparator unknown or out of range"
  let nfault = nfault + 1
end

* Recovery: the first cycle after the step from which both integrators stay
* inside 0.6 V; the run length + 1 if the last cycle is outside.
let nafter = kend - kstep
let recover_cycles = last_out + 1
if last_out eq nafter - 1
  let recover_cycles = nafter + 1
end
let recover_sampled_cycles = last_out_sampled + 1
if last_out_sampled eq nafter - 1
  let recover_sampled_cycles = nafter + 1
end
let swing_over_v = max(x1over, x2over)
let x1_over_v = x1over
let x2_over_v = x2over
let swing_after_v = max(x1after, x2after)
let x1_after_v = x1after
let x2_after_v = x2after
let mean_code_over = sum_over / (kstep - kover)
let mean_code_after = sum_after / 8
let latch_upsets = nupset
let extreme_run_over = run_over
let extreme_run_after = run_after
if nfault eq 0
  print recover_cycles recover_sampled_cycles swing_over_v x1_over_v x2_over_v
  print swing_after_v x1_after_v x2_after_v
  print mean_code_over mean_code_after extreme_run_over extreme_run_after latch_upsets
end
.endc
.end
