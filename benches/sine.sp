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
* clock: 2.56 MHz, 1 ns edges, 50 ohm
vclk clks 0 pulse(0 {vdd} {t0} 1n 1n {per/2-1n} {per})
rclk clks clk 50
* Breakpoints every 0.1 ns over each decision, 2.8 to 9.8 ns after the
* clock falls (lat rises 3.3 ns after it at ff_hot, 4.9 at tt, 7.0 at
* ss_hot): without them ngspice took the StrongARM's regeneration in one
* 0.1 to 0.3 ns step and settled it by numerical error, against inputs of
* up to 140 mV (doc/failures.md). A repeating PWL into 1 Mohm: no load.
vbk bk 0 pwl(0 0
+ 2.8n 0 2.9n 1 3.0n 0 3.1n 1 3.2n 0 3.3n 1 3.4n 0 3.5n 1
+ 3.6n 0 3.7n 1 3.8n 0 3.9n 1 4.0n 0 4.1n 1 4.2n 0 4.3n 1
+ 4.4n 0 4.5n 1 4.6n 0 4.7n 1 4.8n 0 4.9n 1 5.0n 0 5.1n 1
+ 5.2n 0 5.3n 1 5.4n 0 5.5n 1 5.6n 0 5.7n 1 5.8n 0 5.9n 1
+ 6.0n 0 6.1n 1 6.2n 0 6.3n 1 6.4n 0 6.5n 1 6.6n 0 6.7n 1
+ 6.8n 0 6.9n 1 7.0n 0 7.1n 1 7.2n 0 7.3n 1 7.4n 0 7.5n 1
+ 7.6n 0 7.7n 1 7.8n 0 7.9n 1 8.0n 0 8.1n 1 8.2n 0 8.3n 1
+ 8.4n 0 8.5n 1 8.6n 0 8.7n 1 8.8n 0 8.9n 1 9.0n 0 9.1n 1
+ 9.2n 0 9.3n 1 9.4n 0 9.5n 1 9.6n 0 9.7n 1 9.8n 0
+ {per} 0) r=0 td={t0+per/2}
rbk bk 0 1meg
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
