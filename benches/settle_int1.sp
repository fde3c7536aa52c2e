* settle_int1: the drawn first integrator alone, loaded as the top loads it
*
* The bench of row int1_settle on the extracted int1. As in `settle`, RST_N
* is released in the phase 1 before the timed phase 2, int1 samples
* u = +0.1 V and every DAC unit is deselected (v = -0.9 V), so x1 steps from
* 0 by 0.5 V in that phase 2, which is then held. Here the phases and DAC
* gates come from bench sources (0.5 ns edges, 50 ohm), with p2c 26 ns after
* p1 falls, the latest phi2dac of the clock generator and dacdrv over the
* corners (ss_cold), so the time before the charge arrives is counted in
* full. The load on x1 is the second stage's sampling network (Cs2 = 250 fF
* behind its lvt switches) and the quantizer's (16 Cq = 0.4 pF behind four
* summing-network switches), with the top's 40 fF of wire; in phase 2 x1
* sees only their switch junctions and the wire.
* t_ns = time from phase 2 rising until |x1 - x1(end)| stays within 0.5 mV.
.param per=390.625n
.param hold=500n
* phase edges: p1 falls at tf0 + k per (k = 0, 1, 2), then phase 2 is held
.param tf0=206.5n
.param tr=0.5n
.param tdac=26n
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
vip ips 0 0.95
rip ips inp 100
vin ins 0 0.85
rin ins inn 100
* ota1's reference current, as the bias block sinks it
iib ib 0 10u
rib ib 0 10meg

* ---- phases: three cycles, then phase 2 held; p1d falls 2 ns after p1, p2
* rises 3 ns after p1 falls and falls 3 ns before p1 rises
.param tp1r0=12n
vp1 p1s 0 pwl(0 0 {tp1r0} 0 {tp1r0+tr} {vdd} {tf0} {vdd} {tf0+tr} 0
+ {tf0+per-196n} 0 {tf0+per-196n+tr} {vdd} {tf0+per} {vdd} {tf0+per+tr} 0
+ {tf0+2*per-196n} 0 {tf0+2*per-196n+tr} {vdd} {tf0+2*per} {vdd} {tf0+2*per+tr} 0)
rp1 p1s p1 50
bp1b p1bs 0 v = {vdd} - v(p1s)
rp1b p1bs p1b 50
vp1d p1ds 0 pwl(0 0 {tp1r0} 0 {tp1r0+tr} {vdd} {tf0+2n} {vdd} {tf0+2n+tr} 0
+ {tf0+per-196n} 0 {tf0+per-196n+tr} {vdd} {tf0+per+2n} {vdd} {tf0+per+2n+tr} 0
+ {tf0+2*per-196n} 0 {tf0+2*per-196n+tr} {vdd} {tf0+2*per+2n} {vdd} {tf0+2*per+2n+tr} 0)
rp1d p1ds p1d 50
bp1db p1dbs 0 v = {vdd} - v(p1ds)
rp1db p1dbs p1db 50
vp2 p2s 0 pwl(0 0 {tf0+3n} 0 {tf0+3n+tr} {vdd} {tf0+per-199n} {vdd} {tf0+per-199n+tr} 0
+ {tf0+per+3n} 0 {tf0+per+3n+tr} {vdd} {tf0+2*per-199n} {vdd} {tf0+2*per-199n+tr} 0
+ {tf0+2*per+3n} 0 {tf0+2*per+3n+tr} {vdd})
rp2 p2s p2 50
bp2b p2bs 0 v = {vdd} - v(p2s)
rp2b p2bs p2b 50
* phi2dac: Cs1 to VCM and every DAC unit to its "b" reference (sel = 0)
vp2c p2cs 0 pwl(0 0 {tf0+tdac} 0 {tf0+tdac+tr} {vdd} {tf0+per-199n} {vdd} {tf0+per-199n+tr} 0
+ {tf0+per+tdac} 0 {tf0+per+tdac+tr} {vdd} {tf0+2*per-199n} {vdd} {tf0+2*per-199n+tr} 0
+ {tf0+2*per+tdac} 0 {tf0+2*per+tdac+tr} {vdd})
rp2c p2cs p2c 50
bp2cb p2cbs 0 v = {vdd} - v(p2cs)
rp2cb p2cbs p2cb 50
rb0 p2cs b0 50
rb1 p2cs b1 50
rb2 p2cs b2 50
rb3 p2cs b3 50
rb0b p2cbs b0b 50
rb1b p2cbs b1b 50
rb2b p2cbs b2b 50
rb3b p2cbs b3b 50
va0 a0 0 0
va1 a1 0 0
va2 a2 0 0
va3 a3 0 0
va0b a0bs 0 {vdd}
ra0b a0bs a0b 50
ra1b a0bs a1b 50
ra2b a0bs a2b 50
ra3b a0bs a3b 50
* reset released mid phase 1 of the third cycle, before the timed phase 2
vrst rsts 0 pwl(0 0 {tf0+2*per-100n} 0 {tf0+2*per-100n+1n} {vdd})
rrst rsts rst_n 50

.save v(x1p) v(x1n) v(p2)
.csparam vsup={vdd}
.csparam hold={hold}
.tran 0.1n {tf0+2*per+5n+hold} 0 1n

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
* x1 over the timed phase for doc/plots.py: ns from phase 2 rising, V
let after = time ge tst
let first = length(time) - mean(after) * length(after)
let last = length(time) - 1
let phase_ns = (time[first,last] - tp2) * 1e9
let phase_x1 = dx1[first,last]
set tranplot = $curplot
setplot new
let settle_ns = {$tranplot}.phase_ns
let x1_v = {$tranplot}.phase_x1
setscale settle_ns
wrdata settle_x1.dat x1_v
.endc
.end
