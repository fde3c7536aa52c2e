* sine: the whole modulator with a short sine at typical (make sim)
*
* A -3.5 dBFS sine (0.601 V amplitude differential) at 10 kHz, one period
* (256 cycles) after 16 from reset. Prints each cycle's code, the integrator
* swings and the code histogram. A look at the loop, not a spectrum: the
* spectral rows use the model.
* Ports are driven as the architecture's bench lists them: inputs 100 ohm per
* side, references and VCM 50 ohm with 100 pF at the pin, CLK 1 ns edges
* through 50 ohm, IBIAS 10 uA with 10 Meg in parallel, DOUT loaded with 20 fF,
* VDD through 0.5 ohm with 1 nF at the pin.
.param amp=0.601
.param fin=10k
.param per=390.625n
.param t0=10n
* window: cycles 32 .. 287 (reset released at 5 us, in cycle 12)
.param tstart={t0+32*per}
.param tstop={t0+288*per}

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
* input: sine of amplitude amp differential around VCM from tstart, 100 ohm per side
vip ips 0 sin(0.9 {amp/2} {fin} {tstart})
rip ips inp 100
vin ins 0 sin(0.9 {-amp/2} {fin} {tstart})
rin ins inn 100
* bias current into the IP
iib 0 ibias 10u
rib ibias 0 10meg
* output load
cd2 dout2 0 20f
cd1 dout1 0 20f
cd0 dout0 0 20f

.save v(dout2) v(dout1) v(dout0) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vvdd)
* KLU: several times faster here than the default solver on this size
.option klu
.tran 10n {tstop+2n}
.csparam per={per}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vsup={vdd}

.control
run
let dx1 = v(xdut.x1p) - v(xdut.x1n)
let dx2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1hi max dx1 from=$&tstart to=$&tstop
meas tran x1lo min dx1 from=$&tstart to=$&tstop
meas tran x2hi max dx2 from=$&tstart to=$&tstop
meas tran x2lo min dx2 from=$&tstart to=$&tstop
meas tran iavg avg i(vvdd) from=$&tstart to=$&tstop
let swing1 = max(abs(x1hi), abs(x1lo))
let swing2 = max(abs(x2hi), abs(x2lo))
let power_mw = -iavg * vsup * 1000
let hist = vector(5) * 0
let k = 0
let nbad = 0
while k lt 256
  let ts = tstart + k * per + 300n
  meas tran sd2 find v(dout2) at=$&ts
  meas tran sd1 find v(dout1) at=$&ts
  meas tran sd0 find v(dout0) at=$&ts
  let n = 4 * (sd2 gt vsup / 2) + 2 * (sd1 gt vsup / 2) + (sd0 gt vsup / 2)
  if n lt 5
    let hist[n] = hist[n] + 1
  else
    let nbad = nbad + 1
  end
  echo "code $&k $&n"
  let k = k + 1
end
let code0 = hist[0]
let code1 = hist[1]
let code2 = hist[2]
let code3 = hist[3]
let code4 = hist[4]
print swing1 swing2 power_mw code0 code1 code2 code3 code4 nbad
.endc
.end
