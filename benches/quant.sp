quant: ullshaper quantizer (ladder, 4 x qsum, 4 x cmp) trip points and decisions

* Review findings R1 and R2. The quantizer is wired as the top wires it:
* comparators 0 and 1 (thresholds -0.675, -0.225 V) as is, comparators 2
* and 3 (+0.225, +0.675 V) with inp/inn and q/qb swapped, so c[k] = 1 when
* y > th[k] and the preset gives c = 0011 (code 2).
* The phases come from the clock generator, fed as the top feeds it, and
* carry the top's other gate loads (estimated), so decision time, kickback
* and the phi2r/phi2dac edge are those of the modulator.
* Here y = u (x1 = x2 = VCM). Decision m is at t = t0 + m T (clk falls);
* y for it is set in the middle of the phase 2 before. Three runs:
*   run 1, coarse R1 (89 decisions): m = 0..83 a staircase through each
*     threshold, th[s] + (k - 10) 4 mV, s = m div 21, k = m mod 21 (-+40 mV);
*     m = 84..88 the five quantizer levels -0.9 .. 0.9 V (codes 0..4)
*   run 2, fine R1 (41 decisions): the same with 1 mV steps, -+4 mV around
*     each coarse trip point, then the five levels again
*   run 3, R2 (32 decisions), around the fine trip points tr[s]:
*     m = 0..15    tr[s] -1, +1, -1, +1 mV, s = m div 4 (all but the first
*                  of each four toggle the outputs)
*     m = 16..31   the same at -+8 mV (about 1 mV at the comparator input)

.include ../ip/ladder.spice
.include ../ip/qsum.spice
.include ../ip/cmp.spice
.include ../ip/clkgen.spice

.param T = 390.6n
* decision 0 at t0 = 16 T/10, after one reset cycle under the preset
.param t0 = 624.96n
.param ts = {t0 - T + 100n}
* the staircase (mode 0: nst steps of stp a threshold, centred on step kc)
* or the R2 pattern (mode 1), around rth0..rth3
.param mode = 0 nst = 21 stp = 4m kc = 10
.param rth0 = -0.675 rth1 = -0.225 rth2 = 0.225 rth3 = 0.675

* ---- stimulus: y for decision n (V differential)
.func lt(n, b) = {min(max(b - n, 0), 1)}
.func thr(s) = {rth0*lt(s, 1) + rth1*(lt(s, 2) - lt(s, 1)) + rth2*(lt(s, 3) - lt(s, 2)) + rth3*(1 - lt(s, 3))}
.func yalt(j, a) = {thr(floor(j/4)) + a*(2*(j - 2*floor(j/2)) - 1)}
.func ystair(n) = {lt(n, 4*nst)*(thr(floor(n/nst)) + (n - nst*floor(n/nst) - kc)*stp)
+  + (1 - lt(n, 4*nst))*(-0.9 + 0.45*min(n - 4*nst, 4))}
.func yr2(n) = {lt(n, 16)*yalt(n, 1m) + (1 - lt(n, 16))*yalt(n - 16, 8m)}
.func ycyc(n) = {(1 - mode)*ystair(max(n, 0)) + mode*yr2(max(n, 0))}

* the step moves in 2 ns in the middle of phase 2, so the source is continuous
By ys 0 V = {ycyc(floor((time - ts)/T) - 1)
+  + (ycyc(floor((time - ts)/T)) - ycyc(floor((time - ts)/T) - 1))
+  * min((time - ts - T*floor((time - ts)/T))/2n, 1)}

* ---- supplies and pins (real source impedances)
Vdd vdd 0 {vdd}
Vdd0 vddc0 vdd 0
Vss vss 0 0
Vvcm vcm_s 0 0.9
Rvcm vcm_s vcm 50
Cvcm vcm 0 100p
Vrp vrefp_s 0 1.35
Rrp vrefp_s vrefp 50
Crp vrefp 0 100p
Vrn vrefn_s 0 0.45
Rrn vrefn_s vrefn 50
Crn vrefn 0 100p
* u differential around VCM through 100 ohm a side
Bup up_s 0 V = {0.9 + v(ys)/2}
Bun un_s 0 V = {0.9 - v(ys)/2}
Rup up_s up 100
Run un_s un 100
* x1 = x2 = 0: all four pins on VCM through 10 ohm
Vx vx_s 0 0.9
Rx vx_s vx 10

* ---- phases from the clock generator: clk 0/VDD, 50 %, 1 ns edges through
* 50 ohm, falling (mid-edge) at t0 + m T, so phase 1 falls just after
* (the first cycle, t0 - T, runs under the preset)
Vclk clk_s 0 PULSE(0 {vdd} {t0 - 1.5*T - 0.5n} 1n 1n {T/2 - 1n} {T})
Rclk clk_s clk 50
Xclk vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen
* the top's other loads on the phases (estimated switch gates and wires):
* int1 and int2 on p1, p2 and their delayed phases, dacdrv on p2r; the four
* qsum and the four cmp here are the real loads
Cp1   p1   0 0.3p
Cp1b  p1b  0 0.3p
Cp2   p2   0 0.3p
Cp2b  p2b  0 0.3p
Cp2d  p2d  0 0.3p
Cp2db p2db 0 0.3p
Cp1d  p1d  0 0.3p
Cp1db p1db 0 0.3p
Cp2r  p2r  0 0.2p
Cp2rb p2rb 0 0.2p
* rstn: low (preset) through the first decision, released at 400 ns
Vrstn rstn_s 0 PWL(0 0 400n 0 401n {vdd})
Rrstn rstn_s rstn 50

* ---- the quantizer
Xlad vss vrefp vrefn t1 t2 t3 t4 t5 t6 t7 ladder
* thresholds: ta = VCM - th/2, tb = VCM + th/2
Xq0 vdd vss up un vx vx vx vx t7 t1 vcm p1d p1db p2r p2rb sp0 sn0 qsum
Xq1 vdd vss up un vx vx vx vx t5 t3 vcm p1d p1db p2r p2rb sp1 sn1 qsum
Xq2 vdd vss up un vx vx vx vx t3 t5 vcm p1d p1db p2r p2rb sp2 sn2 qsum
Xq3 vdd vss up un vx vx vx vx t1 t7 vcm p1d p1db p2r p2rb sp3 sn3 qsum
Xc0 vddc0 vss sp0 sn0 lat rstn c0 c0b cmp
Xc1 vdd vss sp1 sn1 lat rstn c1 c1b cmp
Xc2 vdd vss sn2 sp2 lat rstn c2b c2 cmp
Xc3 vdd vss sn3 sp3 lat rstn c3b c3 cmp
* the logic's input bridge, about 5 fF a line (estimated)
Cl0 c0 0 5f
Cl1 c1 0 5f
Cl2 c2 0 5f
Cl3 c3 0 5f
Cl0b c0b 0 5f
Cl1b c1b 0 5f
Cl2b c2b 0 5f
Cl3b c3b 0 5f

.control
save v(c0) v(c1) v(c2) v(c3) v(c0b) v(c1b) v(c2b) v(c3b) v(lat) v(p2r) v(p1) v(ys)
+ v(sp0) v(sn0) v(vcm) i(vdd0) i(vrp) v(vdd)
* every measure starts from a sentinel that no real figure can take, and a
* failed one is counted in meas_failed

* ================ runs 1 and 2: R1, coarse then fine =================
set s_nf = "0"
set s_bad = "0"
let pass = 0
while pass lt 2
  if pass eq 0
    set s_nst = "21"
    set s_kc = "10"
    set s_stp = "4m"
    set s_tend = "35.6u"
  else
    set s_nst = "9"
    set s_kc = "4"
    set s_stp = "1m"
    set s_tend = "16.9u"
    alterparam nst = 9
    alterparam kc = 4
    alterparam stp = 1m
    alterparam rth0 = $s_tr0
    alterparam rth1 = $s_tr1
    alterparam rth2 = $s_tr2
    alterparam rth3 = $s_tr3
    reset
  end
  * tstep = T/10: the decision instants and the samples fall on its grid.
  * Step at most 0.2 ns: the phases are made inside clkgen, so no source
  * breakpoint marks their edges, and 2 ns steps across lat let Newton land
  * the SR latches in the wrong state (c0 flipped after its decision) and
  * blur a 0.12 mV decision
  tran 39.06n $s_tend 0 0.2n
  let per = 390.6n
  let tt = 624.96n
  let vh = v(vdd)[0]/2
  let nfail = $s_nf
  let nst = $s_nst
  let ncyc = 4*nst + 5

  if pass eq 0
    * --- supply current of comparator 0 over 80 decisions; the ladder's
    * reference current
    let ta = tt + 4*per + 50n
    let tb = ta + 80*per
    let qc0 = 1
    let iref = 1
    meas tran qc0 integ i(vdd0) from=$&ta to=$&tb > /dev/null
    meas tran iref avg i(vrp) from=$&ta to=$&tb > /dev/null
    if (qc0 eq 1) or (iref eq 1)
      let nfail = nfail + 1
    end
    let icmp_ua = -1e6*qc0/(80*per)
    let iref_ua = -1e6*iref

    * --- kickback at comparator 0's top plates in decision 10 (y = th0):
    * common-mode and differential excursion from lat rising to p2r rising,
    * and what is left 1 ns before the reset ends (p2r falling)
    let tw = tt + 10*per
    let tw2 = tw + 40n
    let tw3 = tw + 250n
    let t1a = 1
    let t1b = 1
    let t2 = 1
    meas tran t1a when v(lat)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
    meas tran t1b when v(p2r)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
    meas tran t2 when v(p2r)=$&vh fall=1 from=$&tw2 to=$&tw3 > /dev/null
    if (t1a eq 1) or (t1b eq 1) or (t2 eq 1)
      let nfail = nfail + 1
    end
    let t2 = t2 - 1n
    let cmin = 9
    let cmax = 9
    let dmin = 9
    let dmax = 9
    let rp = 9
    let rn = 9
    let cmv = (v(sp0) + v(sn0))/2
    let dfv = v(sp0) - v(sn0)
    let rpv = v(sp0) - v(vcm)
    let rnv = v(sn0) - v(vcm)
    meas tran cmin min cmv from=$&t1a to=$&t1b > /dev/null
    meas tran cmax max cmv from=$&t1a to=$&t1b > /dev/null
    meas tran dmin min dfv from=$&t1a to=$&t1b > /dev/null
    meas tran dmax max dfv from=$&t1a to=$&t1b > /dev/null
    meas tran rp find rpv at=$&t2 > /dev/null
    meas tran rn find rnv at=$&t2 > /dev/null
    if (cmin eq 9) or (cmax eq 9) or (dmin eq 9) or (dmax eq 9) or (rp eq 9) or (rn eq 9)
      let nfail = nfail + 1
    end
    let kick_cm_mv = 1000*(cmax - cmin)
    let kick_diff_mv = 1000*(dmax - dmin)
    let resid_mv = 1000*abs(rp)
    if abs(rn) gt abs(rp)
      let resid_mv = 1000*abs(rn)
    end
    set s_icmp = "$&icmp_ua"
    set s_iref = "$&iref_ua"
    set s_kcm = "$&kick_cm_mv"
    set s_kdf = "$&kick_diff_mv"
    set s_res = "$&resid_mv"
  end
  set s_nf = "$&nfail"

  * --- y and c[k] 2 T/10 after each decision, on the linearised grid
  * (index 16 + 10 m + 2), in a new plot; the preset code at index 9
  linearize v(ys) v(c0) v(c1) v(c2) v(c3) v(vdd)
  let vh = v(vdd)[0]/2
  let nst = $s_nst
  let ncyc = 4*nst + 5
  let reset_code = (v(c0)[9] gt vh) + 2*(v(c1)[9] gt vh) + 4*(v(c2)[9] gt vh) + 8*(v(c3)[9] gt vh)
  let cs = vector(4*ncyc)
  let yv = vector(ncyc)
  let code = vector(ncyc)
  let m = 0
  while m lt ncyc
    let i = 18 + 10*m
    let yv[m] = v(ys)[i]
    let cs[4*m] = v(c0)[i] gt vh
    let cs[4*m+1] = v(c1)[i] gt vh
    let cs[4*m+2] = v(c2)[i] gt vh
    let cs[4*m+3] = v(c3)[i] gt vh
    let code[m] = cs[4*m] + cs[4*m+1] + cs[4*m+2] + cs[4*m+3]
    let m = m + 1
  end

  * --- trip point of comparator s from its staircase, midway between the
  * last 0 and the first 1. A comparator that never trips in its window, or
  * trips more than once, reads 1e6 mV and counts in r1_bad.
  let thv = vector(4)
  let r1_bad = $s_bad
  let s = 0
  while s lt 4
    let last0 = -1
    let first1 = -1
    let flips = 0
    let k = 0
    while k lt nst
      let m = nst*s + k
      if cs[4*m+s] lt 0.5
        let last0 = k
      else
        if first1 lt 0
          let first1 = k
        end
      end
      if k gt 0
        if cs[4*m+s] ne cs[4*(m-1)+s]
          let flips = flips + 1
        end
      end
      let k = k + 1
    end
    if (flips ne 1) or (first1 lt 0) or (last0 lt 0) or (last0 gt first1)
      let r1_bad = r1_bad + 1
      let thv[s] = 1e6
    else
      let thv[s] = 1000*(yv[nst*s + last0] + yv[nst*s + first1])/2
    end
    let s = s + 1
  end

  * --- codes seen, and the code at each of the five levels
  let seen = vector(5)*0
  let m = 0
  while m lt ncyc
    let cc = code[m]
    let seen[cc] = 1
    let m = m + 1
  end
  let codes_seen = seen[0] + seen[1] + seen[2] + seen[3] + seen[4]
  let lvl_wrong = 0
  let m = 4*nst
  while m lt ncyc
    if code[m] ne (m - 4*nst)
      let lvl_wrong = lvl_wrong + 1
    end
    let m = m + 1
  end

  * --- the next run centres on these trip points (an unfound one falls
  * back to the ideal threshold, and has already failed r1_bad)
  let tr = -0.675 + 0.45*vector(4)
  let s = 0
  while s lt 4
    if thv[s] lt 1e5
      let tr[s] = thv[s]/1000
    end
    let s = s + 1
  end
  let tr0 = tr[0]
  let tr1 = tr[1]
  let tr2 = tr[2]
  let tr3 = tr[3]
  set s_tr0 = "$&tr0"
  set s_tr1 = "$&tr1"
  set s_tr2 = "$&tr2"
  set s_tr3 = "$&tr3"
  set s_bad = "$&r1_bad"
  if pass eq 0
    let coarse_codes = codes_seen
    let coarse_lvl = lvl_wrong
    set s_cc = "$&codes_seen"
    set s_cl = "$&lvl_wrong"
    set s_rc = "$&reset_code"
  end
  let pass = pass + 1
end

let th0_mv = thv[0]
let th1_mv = thv[1]
let th2_mv = thv[2]
let th3_mv = thv[3]
let therr_max_mv = vecmax(abs(thv - 1000*(-0.675 + 0.45*vector(4))))
let lvl_wrong = lvl_wrong + $s_cl
let codes_seen = codes_seen
if $s_cc lt codes_seen
  let codes_seen = $s_cc
end
echo reset_code = $s_rc
echo th0_mv = $&th0_mv
echo th1_mv = $&th1_mv
echo th2_mv = $&th2_mv
echo th3_mv = $&th3_mv
echo therr_max_mv = $&therr_max_mv
echo r1_bad = $&r1_bad
echo codes_seen = $&codes_seen
echo lvl_wrong = $&lvl_wrong
echo icmp_ua = $s_icmp
echo iref_ua = $s_iref
echo kick_cm_mv = $s_kcm
echo kick_diff_mv = $s_kdf
echo resid_mv = $s_res

* ============ run 3: R2 around the fine trip points ============
alterparam mode = 1
alterparam rth0 = $s_tr0
alterparam rth1 = $s_tr1
alterparam rth2 = $s_tr2
alterparam rth3 = $s_tr3
reset
tran 39.06n 13.2u 0 0.2n
let per = 390.6n
let tt = 624.96n
let vh = v(vdd)[0]/2
let nfail = $s_nf
let ncyc = 32

* --- lat and p2r (phi2dac) rising, from phase 1 falling (all at VDD/2),
* worst of the last 8 decisions
let tlat_ns = 0
let tp2r_ns = 0
let m = ncyc - 8
while m lt ncyc
  let tw = tt + m*per - 5n
  let tw2 = tw + 45n
  let t1f = 1
  let tl = 1
  let tp = 1
  meas tran t1f when v(p1)=$&vh fall=1 from=$&tw to=$&tw2 > /dev/null
  meas tran tl when v(lat)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
  meas tran tp when v(p2r)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
  if (t1f eq 1) or (tl eq 1) or (tp eq 1)
    let nfail = nfail + 1
  end
  if 1e9*(tl - t1f) gt tlat_ns
    let tlat_ns = 1e9*(tl - t1f)
  end
  if 1e9*(tp - t1f) gt tp2r_ns
    let tp2r_ns = 1e9*(tp - t1f)
  end
  let m = m + 1
end

* --- decision time: lat rising to the later of q/qb crossing VDD/2, on the
* decisions that toggle. A toggle that does not come fails its measure,
* is counted, and leaves about 1e9 ns in the figure.
let tdec1 = 0
let tdec8 = 0
let m = 0
while m lt ncyc
  let j = m
  if j gt 15
    let j = j - 16
  end
  if (j - 4*floor(j/4)) gt 0
    let tw = tt + m*per
    let tw2 = tw + 20n
    let tl = 1
    let tq = 1
    let tqb = 1
    let s = floor(j/4)
    meas tran tl when v(lat)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
    if s eq 0
      meas tran tq when v(c0)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
      meas tran tqb when v(c0b)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
    end
    if s eq 1
      meas tran tq when v(c1)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
      meas tran tqb when v(c1b)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
    end
    if s eq 2
      meas tran tq when v(c2)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
      meas tran tqb when v(c2b)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
    end
    if s eq 3
      meas tran tq when v(c3)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
      meas tran tqb when v(c3b)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
    end
    if (tl eq 1) or (tq eq 1) or (tqb eq 1)
      let nfail = nfail + 1
    end
    let tx = tq
    if tqb gt tq
      let tx = tqb
    end
    let td = 1e9*(tx - tl)
    if m lt 16
      if td gt tdec1
        let tdec1 = td
      end
    else
      if td gt tdec8
        let tdec8 = td
      end
    end
  end
  let m = m + 1
end
set s_td1 = "$&tdec1"
set s_td8 = "$&tdec8"
set s_tl = "$&tlat_ns"
set s_tp = "$&tp2r_ns"
set s_nf = "$&nfail"

* --- the decisions, sampled as in run 1
linearize v(c0) v(c1) v(c2) v(c3) v(vdd)
let vh = v(vdd)[0]/2
let r2_wrong = 0
let r2_8mv_wrong = 0
let m = 0
while m lt 32
  let i = 18 + 10*m
  let j = m
  if j gt 15
    let j = j - 16
  end
  let s = floor(j/4)
  let want = j - 2*floor(j/2)
  let got = v(c0)[i] gt vh
  if s eq 1
    let got = v(c1)[i] gt vh
  end
  if s eq 2
    let got = v(c2)[i] gt vh
  end
  if s eq 3
    let got = v(c3)[i] gt vh
  end
  if got ne want
    if m lt 16
      let r2_wrong = r2_wrong + 1
    else
      let r2_8mv_wrong = r2_8mv_wrong + 1
    end
  end
  let m = m + 1
end

echo r2_wrong = $&r2_wrong
echo r2_8mv_wrong = $&r2_8mv_wrong
echo tdec_ns = $s_td1
echo tdec_8mv_ns = $s_td8
echo tlat_ns = $s_tl
echo tp2r_ns = $s_tp
echo meas_failed = $s_nf
.endc

.end
