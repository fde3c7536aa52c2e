cosim: clkgen, DWA logic in d_cosim (Icarus) and dacdrv, sel rotation and gate timing
* Chain under test: clkgen -> p1 (lclk) -> adc_bridge -> dwa_cosim (Icarus)
* -> dac_bridge -> s3..s0 -> dacdrv (gated by p2r) -> 30 fF per output.
* The comparator outputs c3..c0 are thermometer (and two bubbled) patterns,
* one a cycle, changing 5 ns after p1 falls with 1 ns edges. rst_n is low for
* the first cycle; the logic releases it on the second lclk rise after.
* A second dacdrv (Xbbm) gets selects that change while p2r is high: the
* select-to-gate delay and the break-before-make of the a/b legs.
* Needs build/rtl/dwa_cosim.vvp:
*   iverilog -g2012 -o build/rtl/dwa_cosim.vvp rtl/dwa_cosim.sv rtl/dwa.sv
.include ../ip/clkgen.spice
.include ../ip/dacdrv.spice

.param tclk = 390.625n
Vdd vdd 0 {vdd}
* dacdrv supplies of their own, for their currents
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}
* the clock as the whole-circuit benches drive it: a PWL that repeats from the
* quiet part of phase 2 (PULSE can lose the breakpoint at the end of a rise)
Vclk clks 0 pwl(0 0 100n 0 101n {vdd} {100n+tclk/2} {vdd} {101n+tclk/2} 0
+ {200n+tclk/2} 0 {100n+tclk} 0 {101n+tclk} {vdd} {100n+1.5*tclk} {vdd}
+ {101n+1.5*tclk} 0 {200n+1.5*tclk} 0) r={200n+tclk/2}
Rclk clks clk 50

Xclk vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen
* clock loads of the rest of the modulator (p2r: dacdrv's own inputs are here)
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cp1d p1d 0 0.6p
Cp1db p1db 0 0.6p
Cp2d p2d 0 0.3p
Cp2db p2db 0 0.3p
Cp2r p2r 0 0.44p
Cp2rb p2rb 0 0.5p
Clat lat 0 0.1p

* reset: released between the first and second p1 rise
Vrst rst_n 0 pwl(0 0 250n 0 251n {vdd})

* comparator outputs, one pattern a cycle k (p1 fall k, from k = 0):
* k:  0    1    2    3    4    5    6    7    8    9    10   11   12
* c: 1111 0000 0011 0111 0001 1111 0000 0101 0111 0111 1011 0001 0011
* n:  4    0    2    3    1    4    0    2    3    3    3    1    2
Vc3 c3 0 pwl(0n {vdd} 692.125n {vdd} 693.125n 0 2254.62n 0 2255.62n {vdd} 2645.25n {vdd} 2646.25n 0 4207.75n 0 4208.75n {vdd} 4598.38n {vdd} 4599.38n 0)
Vc2 c2 0 pwl(0n {vdd} 692.125n {vdd} 693.125n 0 1473.38n 0 1474.38n {vdd} 1864n {vdd} 1865n 0 2254.62n 0 2255.62n {vdd} 2645.25n {vdd} 2646.25n 0 3035.88n 0 3036.88n {vdd} 4207.75n {vdd} 4208.75n 0)
Vc1 c1 0 pwl(0n {vdd} 692.125n {vdd} 693.125n 0 1082.75n 0 1083.75n {vdd} 1864n {vdd} 1865n 0 2254.62n 0 2255.62n {vdd} 2645.25n {vdd} 2646.25n 0 3426.5n 0 3427.5n {vdd} 4598.38n {vdd} 4599.38n 0 4989n 0 4990n {vdd})
Vc0 c0 0 pwl(0n {vdd} 692.125n {vdd} 693.125n 0 1082.75n 0 1083.75n {vdd} 2645.25n {vdd} 2646.25n 0 3035.88n 0 3036.88n {vdd})

* the logic
abin [rst_n p1 c3 c2 c1 c0] [drst dlclk dc3 dc2 dc1 dc0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}
adwa [drst dlclk dc3 dc2 dc1 dc0] [ds3 ds2 ds1 ds0 dd2 dd1 dd0] dwa_logic
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]
aout [ds3 ds2 ds1 ds0 dd2 dd1 dd0] [s3 s2 s1 s0 d2 d1 d0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Cd2 d2 0 20f
Cd1 d1 0 20f
Cd0 d0 0 20f

Xdrv vddd 0 s0 s1 s2 s3 p2r a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b c0 c0b dacdrv
Ca0 a0 0 30f
Ca0b a0b 0 30f
Ca1 a1 0 30f
Ca1b a1b 0 30f
Ca2 a2 0 30f
Ca2b a2b 0 30f
Ca3 a3 0 30f
Ca3b a3b 0 30f
Cb0 b0 0 30f
Cb0b b0b 0 30f
Cb1 b1 0 30f
Cb1b b1b 0 30f
Cb2 b2 0 30f
Cb2b b2b 0 30f
Cb3 b3 0 30f
Cb3b b3b 0 30f

* break-before-make: unit 0 select rises, unit 1 select falls, 60 ns into
* p2r of cycle 4 (p1 fall ~1859 ns); back again 60 ns into cycle 5
Vx0 x0 0 pwl(0 0 1935n 0 1936n {vdd} 2326n {vdd} 2327n 0)
Vx1 x1 0 pwl(0 {vdd} 1935n {vdd} 1936n 0 2326n 0 2327n {vdd})
Xbbm vddb 0 x0 x1 0 0 p2r e0 e0b e1 e1b e2 e2b e3 e3b f0 f0b f1 f1b f2 f2b f3 f3b g0 g0b dacdrv
Ce0 e0 0 30f
Ce0b e0b 0 30f
Ce1 e1 0 30f
Ce1b e1b 0 30f
Ce2 e2 0 30f
Ce2b e2b 0 30f
Ce3 e3 0 30f
Ce3b e3b 0 30f
Cf0 f0 0 30f
Cf0b f0b 0 30f
Cf1 f1 0 30f
Cf1b f1b 0 30f
Cf2 f2 0 30f
Cf2b f2b 0 30f
Cf3 f3 0 30f
Cf3b f3b 0 30f

.save v(vdd) v(p1) v(p2r) v(rst_n) v(s3) v(s2) v(s1) v(s0) v(d2) v(d1) v(d0)
+ v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(a0b) v(a1b) v(a2b) v(a3b)
+ v(b0b) v(b1b) v(b2b) v(b3b) v(x0) v(x1) v(e0) v(f0) v(e1) v(f1) v(e0b) v(f0b)
+ i(Vddd)

.control
tran 0.1n 5.3u
meas tran vdd_v find v(vdd) at=1u
let vh = vdd_v/2

* reference DWA: n per cycle k as in the table above; the logic leaves reset
* at the p1 rise before p1 fall 2, so ptr = 0 at cycle 2
compose ncode values 4 0 2 3 1 4 0 2 3 3 3 1 2
let errs = 0
let ptr = 0
let k = 0
while k lt 13
  let kk = k + 1
  meas tran tf when v(p1)=$&vh fall=$&kk
  let ts = tf + 100n
  meas tran vs3 find v(s3) at=$&ts
  meas tran vs2 find v(s2) at=$&ts
  meas tran vs1 find v(s1) at=$&ts
  meas tran vs0 find v(s0) at=$&ts
  meas tran vd2 find v(d2) at=$&ts
  meas tran vd1 find v(d1) at=$&ts
  meas tran vd0 find v(d0) at=$&ts
  let sel = (vs3 gt vh)*8 + (vs2 gt vh)*4 + (vs1 gt vh)*2 + (vs0 gt vh)
  let dout = (vd2 gt vh)*4 + (vd1 gt vh)*2 + (vd0 gt vh)
  let n = ncode[k]
  if k lt 2
    let esel = 3
    let edout = 2
  else
    let th = 2^n - 1
    let r = th * 2^ptr
    let esel = r - 15*floor(r/16)
    if k eq 2
      let edout = 2
    else
      let edout = ncode[k-1]
    end
    let ptr = ptr + n
    let ptr = ptr - 4*floor(ptr/4)
  end
  * the gates, mid p2r: a_i = sel_i, b_i = not sel_i, complements opposite
  let gerr = 0
  let u = 0
  foreach g a0 a1 a2 a3
    meas tran vg find v($g) at=$&ts
    let bitv = floor(esel/2^u) - 2*floor(esel/2^(u+1))
    let gerr = gerr + ((vg gt vh) ne bitv)
    let u = u + 1
  end
  let u = 0
  foreach g b0 b1 b2 b3 a0b a1b a2b a3b
    meas tran vg find v($g) at=$&ts
    let bitv = floor(esel/2^u) - 2*floor(esel/2^(u+1))
    let gerr = gerr + ((vg gt vh) eq bitv)
    let u = u + 1
    let u = u - 4*floor(u/4)
  end
  let u = 0
  foreach g b0b b1b b2b b3b
    meas tran vg find v($g) at=$&ts
    let bitv = floor(esel/2^u) - 2*floor(esel/2^(u+1))
    let gerr = gerr + ((vg gt vh) ne bitv)
    let u = u + 1
  end
  if (sel ne esel) | (dout ne edout) | (gerr gt 0)
    let errs = errs + 1
    echo cycle $&k: sel $&sel (expected $&esel) dout $&dout (expected $&edout) gate errors $&gerr
  end
  let k = k + 1
end
let dwa_errors = errs

* select to gate, while p2r is high (Xbbm): unit 0 select rises then falls
* (x0 -> e0), unit 1 select falls then rises (x1 -> f1)
meas tran tx0r when v(x0)=$&vh rise=1
meas tran tx0f when v(x0)=$&vh fall=1
meas tran te0r when v(e0)=$&vh rise=1 td=1900n
meas tran te0f when v(e0)=$&vh fall=1 td=2300n
meas tran tf0f when v(f0)=$&vh fall=1 td=1900n
meas tran tf0r when v(f0)=$&vh rise=1 td=2300n
meas tran tf1r when v(f1)=$&vh rise=1 td=1900n
meas tran tf1f when v(f1)=$&vh fall=1 td=2300n
meas tran te1f when v(e1)=$&vh fall=1 td=1900n
meas tran te1r when v(e1)=$&vh rise=1 td=2300n
let td = vector(4)
let td[0] = te0r - tx0r
let td[1] = te0f - tx0f
let td[2] = tf1r - tx0r
let td[3] = tf1f - tx0f
let t_sel_ns = vecmax(td)*1e9
* overlap of a and b of one unit above VDD/2 (negative: a gap)
let ov = vector(4)
let ov[0] = tf0f - te0r
let ov[1] = te0f - tf0r
let ov[2] = te1f - tf1r
let ov[3] = tf1f - te1r
let bbm_overlap_ns = vecmax(ov)*1e9
* p2r rising to the gates (normal operation)
meas tran tqr when v(p2r)=$&vh rise=4
* unit 0: one of a0, b0 rises
let ab0 = v(a0) + v(b0)
meas tran tgr when ab0=$&vh rise=1 td=$&tqr
let t_p2r_gate_ns = (tgr - tqr)*1e9
* slack from the last select edge (bridge output) to p2r rising, cycle 5
meas tran tf5 when v(p1)=$&vh fall=6
meas tran tqr5 when v(p2r)=$&vh rise=1 td=$&tf5
meas tran ts5 when v(s3)=$&vh rise=1 td=$&tf5
let sel_slack_ns = (tqr5 - ts5)*1e9
* dacdrv supply current over ten whole cycles
meas tran tfa when v(p1)=$&vh fall=2
let tfb = tfa + 10*390.625n
meas tran iddd avg i(Vddd) from=$&tfa to=$&tfb
let idd_ua = -iddd*1e6

echo dwa_errors = $&dwa_errors
echo t_sel_ns = $&t_sel_ns
echo bbm_overlap_ns = $&bbm_overlap_ns
echo t_p2r_gate_ns = $&t_p2r_gate_ns
echo sel_slack_ns = $&sel_slack_ns
echo idd_ua = $&idd_ua
.endc
.end
