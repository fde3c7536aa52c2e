quant: ullshaper quantizer (ladder, 4 x qsum, 4 x cmp) trip points and wrong decisions

* The quantizer as the top wires it: comparators 0 and 1 (thresholds -0.675,
* -0.225 V) as is, 2 and 3 (+0.225, +0.675 V) with inp/inn and q/qb swapped,
* so c[k] = 1 when y > th[k] and the preset gives c = 0011 (code 2). The
* phases come from clkgen with the top's other gate loads.
* Comparator k gets its own y_k, so the four are tested at once. Decision n is at t0 + n T (clk falls); y_k for it moves
* in 2 ns at t0 + (n - 1) T + 100 ns, in phase 2. Decisions:
*   n = 0..9    successive approximation of the trip point: y_k starts at
*               th[k] and moves by -+128 mV / 2^n after each decision
*   n = 10..21  th[k] + (-50 +50 -50 +50 -10 +10 -10 +10 +50 -10 -50 +10) mV
*   n = 22..25  trip point + (-4 +4 -4 +4) mV: memory of the last decision
* Each c[k] is read 180 ns after its decision, as the logic reads it on
* phase 1.

.include ../ip/ladder.spice
.include ../ip/qsum.spice
.include ../ip/cmp.spice
.include ../ip/clkgen.spice

.param T = 390.625n
.param t0 = {1.6*T}
.param nsar = 10
.param dsar = 0.128

* ---- stimulus
* pattern of decision m (mV) and whether it sits on the trip point
.func alt(m) = {2*(m - 2*floor(m/2)) - 1}
.func pat(m) = {m < 10 ? 0 : m < 14 ? 50*alt(m) : m < 18 ? 10*alt(m)
+  : m < 19 ? 50 : m < 20 ? -10 : m < 21 ? -50 : m < 22 ? 10 : 4*alt(m)}
.func ontrip(m) = {(m < 10) || (m > 21) ? 1 : 0}
.func ncur(x) = {floor((x - t0 - 100n)/T) + 1}
.func ramp(x) = {min((x - t0 - 100n - T*floor((x - t0 - 100n)/T))/2n, 1)}

* successive approximation: sk integrates a 2 ns window pulse w once a
* cycle, signed by the decision, D/2^n volts a window while n < nsar
Vw w 0 PULSE(0 1 {t0 + 100n} 0.5n 0.5n 1.5n {T})
Rw w 0 1k
.func sarstep(x) = {ncur(x) < nsar + 0.5 ? dsar*pow(2, 1 - ncur(x))/2n : 0}
Bs0 0 s0 I = {v(w)*sarstep(time)*(1 - 2*v(c0)/v(vdd))}
Bs1 0 s1 I = {v(w)*sarstep(time)*(1 - 2*v(c1)/v(vdd))}
Bs2 0 s2 I = {v(w)*sarstep(time)*(1 - 2*v(c2)/v(vdd))}
Bs3 0 s3 I = {v(w)*sarstep(time)*(1 - 2*v(c3)/v(vdd))}
Cs0 s0 0 1
Cs1 s1 0 1
Cs2 s2 0 1
Cs3 s3 0 1
Rs0 s0 0 1e15
Rs1 s1 0 1e15
Rs2 s2 0 1e15
Rs3 s3 0 1e15

* y_k = th[k] + (trip offset where the pattern sits on it) + pattern
.func ycyc(m, s) = {ontrip(max(m, 0))*s + 1m*pat(max(m, 0))}
.func yk(th, s) = {th + ycyc(ncur(time) - 1, s)
+  + (ycyc(ncur(time), s) - ycyc(ncur(time) - 1, s))*ramp(time)}
By0 y0 0 V = {yk(-0.675, v(s0))}
By1 y1 0 V = {yk(-0.225, v(s1))}
By2 y2 0 V = {yk(0.225, v(s2))}
By3 y3 0 V = {yk(0.675, v(s3))}

* ---- time steps: source breakpoints every 0.2 ns from 2 ns before to 24 ns
* after each decision, where the phases made inside clkgen give the solver
* none. With the dc bench's free steps (up to 0.7 ns across the held
* decision) Newton moved latched comparators into their other state, all four
* in one step, with no input change.
Vbp0 bp0 0 PULSE(0 1 {t0 - 2n + 0.0n} 0.2n 0.2n 0.2n {T})
Rbp0 bp0 0 1k
Vbp1 bp1 0 PULSE(0 1 {t0 - 2n + 0.8n} 0.2n 0.2n 0.2n {T})
Rbp1 bp1 0 1k
Vbp2 bp2 0 PULSE(0 1 {t0 - 2n + 1.6n} 0.2n 0.2n 0.2n {T})
Rbp2 bp2 0 1k
Vbp3 bp3 0 PULSE(0 1 {t0 - 2n + 2.4n} 0.2n 0.2n 0.2n {T})
Rbp3 bp3 0 1k
Vbp4 bp4 0 PULSE(0 1 {t0 - 2n + 3.2n} 0.2n 0.2n 0.2n {T})
Rbp4 bp4 0 1k
Vbp5 bp5 0 PULSE(0 1 {t0 - 2n + 4.0n} 0.2n 0.2n 0.2n {T})
Rbp5 bp5 0 1k
Vbp6 bp6 0 PULSE(0 1 {t0 - 2n + 4.8n} 0.2n 0.2n 0.2n {T})
Rbp6 bp6 0 1k
Vbp7 bp7 0 PULSE(0 1 {t0 - 2n + 5.6n} 0.2n 0.2n 0.2n {T})
Rbp7 bp7 0 1k
Vbp8 bp8 0 PULSE(0 1 {t0 - 2n + 6.4n} 0.2n 0.2n 0.2n {T})
Rbp8 bp8 0 1k
Vbp9 bp9 0 PULSE(0 1 {t0 - 2n + 7.2n} 0.2n 0.2n 0.2n {T})
Rbp9 bp9 0 1k
Vbp10 bp10 0 PULSE(0 1 {t0 - 2n + 8.0n} 0.2n 0.2n 0.2n {T})
Rbp10 bp10 0 1k
Vbp11 bp11 0 PULSE(0 1 {t0 - 2n + 8.8n} 0.2n 0.2n 0.2n {T})
Rbp11 bp11 0 1k
Vbp12 bp12 0 PULSE(0 1 {t0 - 2n + 9.6n} 0.2n 0.2n 0.2n {T})
Rbp12 bp12 0 1k
Vbp13 bp13 0 PULSE(0 1 {t0 - 2n + 10.4n} 0.2n 0.2n 0.2n {T})
Rbp13 bp13 0 1k
Vbp14 bp14 0 PULSE(0 1 {t0 - 2n + 11.2n} 0.2n 0.2n 0.2n {T})
Rbp14 bp14 0 1k
Vbp15 bp15 0 PULSE(0 1 {t0 - 2n + 12.0n} 0.2n 0.2n 0.2n {T})
Rbp15 bp15 0 1k
Vbp16 bp16 0 PULSE(0 1 {t0 - 2n + 12.8n} 0.2n 0.2n 0.2n {T})
Rbp16 bp16 0 1k
Vbp17 bp17 0 PULSE(0 1 {t0 - 2n + 13.6n} 0.2n 0.2n 0.2n {T})
Rbp17 bp17 0 1k
Vbp18 bp18 0 PULSE(0 1 {t0 - 2n + 14.4n} 0.2n 0.2n 0.2n {T})
Rbp18 bp18 0 1k
Vbp19 bp19 0 PULSE(0 1 {t0 - 2n + 15.2n} 0.2n 0.2n 0.2n {T})
Rbp19 bp19 0 1k
Vbp20 bp20 0 PULSE(0 1 {t0 - 2n + 16.0n} 0.2n 0.2n 0.2n {T})
Rbp20 bp20 0 1k
Vbp21 bp21 0 PULSE(0 1 {t0 - 2n + 16.8n} 0.2n 0.2n 0.2n {T})
Rbp21 bp21 0 1k
Vbp22 bp22 0 PULSE(0 1 {t0 - 2n + 17.6n} 0.2n 0.2n 0.2n {T})
Rbp22 bp22 0 1k
Vbp23 bp23 0 PULSE(0 1 {t0 - 2n + 18.4n} 0.2n 0.2n 0.2n {T})
Rbp23 bp23 0 1k
Vbp24 bp24 0 PULSE(0 1 {t0 - 2n + 19.2n} 0.2n 0.2n 0.2n {T})
Rbp24 bp24 0 1k
Vbp25 bp25 0 PULSE(0 1 {t0 - 2n + 20.0n} 0.2n 0.2n 0.2n {T})
Rbp25 bp25 0 1k
Vbp26 bp26 0 PULSE(0 1 {t0 - 2n + 20.8n} 0.2n 0.2n 0.2n {T})
Rbp26 bp26 0 1k
Vbp27 bp27 0 PULSE(0 1 {t0 - 2n + 21.6n} 0.2n 0.2n 0.2n {T})
Rbp27 bp27 0 1k
Vbp28 bp28 0 PULSE(0 1 {t0 - 2n + 22.4n} 0.2n 0.2n 0.2n {T})
Rbp28 bp28 0 1k
Vbp29 bp29 0 PULSE(0 1 {t0 - 2n + 23.2n} 0.2n 0.2n 0.2n {T})
Rbp29 bp29 0 1k
Vbp30 bp30 0 PULSE(0 1 {t0 - 2n + 24.0n} 0.2n 0.2n 0.2n {T})
Rbp30 bp30 0 1k
Vbp31 bp31 0 PULSE(0 1 {t0 - 2n + 24.8n} 0.2n 0.2n 0.2n {T})
Rbp31 bp31 0 1k
Vbp32 bp32 0 PULSE(0 1 {t0 - 2n + 25.6n} 0.2n 0.2n 0.2n {T})
Rbp32 bp32 0 1k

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
* comparator k as in the loop at -+70 % of full scale: u_k = -0.63 V for
* k = 0, 1 and +0.63 V for k = 2, 3, through 100 ohm a side, and x1_k =
* (y_k - u_k)/4 from the OTA output, modelled as a source behind 500 ohm with
* its own output and wire capacitance (estimated); x2 at VCM behind 1 kohm,
* shared by the four networks as in the top
Vu0p u0p_s 0 0.585
Vu0n u0n_s 0 1.215
Vu1p u1p_s 0 0.585
Vu1n u1n_s 0 1.215
Vu2p u2p_s 0 1.215
Vu2n u2n_s 0 0.585
Vu3p u3p_s 0 1.215
Vu3n u3n_s 0 0.585
Ru0p u0p_s u0p 100
Ru0n u0n_s u0n 100
Ru1p u1p_s u1p 100
Ru1n u1n_s u1n 100
Ru2p u2p_s u2p 100
Ru2n u2n_s u2n 100
Ru3p u3p_s u3p 100
Ru3n u3n_s u3n 100
Bx0p x0p_s 0 V = {0.9 + (v(y0) + 0.63)/8}
Bx0n x0n_s 0 V = {0.9 - (v(y0) + 0.63)/8}
Bx1p x1p_s 0 V = {0.9 + (v(y1) + 0.63)/8}
Bx1n x1n_s 0 V = {0.9 - (v(y1) + 0.63)/8}
Bx2p x2p_s 0 V = {0.9 + (v(y2) - 0.63)/8}
Bx2n x2n_s 0 V = {0.9 - (v(y2) - 0.63)/8}
Bx3p x3p_s 0 V = {0.9 + (v(y3) - 0.63)/8}
Bx3n x3n_s 0 V = {0.9 - (v(y3) - 0.63)/8}
Rx0p x0p_s x0p 500
Rx0n x0n_s x0n 500
Rx1p x1p_s x1p 500
Rx1n x1n_s x1n 500
Rx2p x2p_s x2p 500
Rx2n x2n_s x2n 500
Rx3p x3p_s x3p 500
Rx3n x3n_s x3n 500
Cx0p x0p 0 0.2p
Cx0n x0n 0 0.2p
Cx1p x1p 0 0.2p
Cx1n x1n 0 0.2p
Cx2p x2p 0 0.2p
Cx2n x2n 0 0.2p
Cx3p x3p 0 0.2p
Cx3n x3n 0 0.2p
Vx vx_s 0 0.9
Rx2sp vx_s x2sp 1k
Rx2sn vx_s x2sn 1k
Cx2sp x2sp 0 0.1p
Cx2sn x2sn 0 0.1p

* ---- phases from the clock generator: clk 0/VDD, 50 %, 1 ns edges through
* 50 ohm, falling (mid-edge) at t0 + n T
Vclk clk_s 0 PULSE(0 {vdd} {t0 - 1.5*T - 0.5n} 1n 1n {T/2 - 1n} {T})
Rclk clk_s clk 50
Xclk vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen
* the top's other loads on the phases (estimated switch gates and wires):
* int1 and int2 on p1, p2 and their delayed phases, dacdrv on p2r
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
* rstn: low (preset) through the first cycle, released at 400 ns
Vrstn rstn_s 0 PWL(0 0 400n 0 401n {vdd})
Rrstn rstn_s rstn 50

* ---- the quantizer
Xlad vss vrefp vrefn t1 t2 t3 t4 t5 t6 t7 ladder
* thresholds: ta = VCM - th/2, tb = VCM + th/2
Xq0 vdd vss u0p u0n x0p x0n x2sp x2sn t7 t1 vcm p1d p1db p1 p1b sp0 sn0 qsum
Xq1 vdd vss u1p u1n x1p x1n x2sp x2sn t5 t3 vcm p1d p1db p1 p1b sp1 sn1 qsum
Xq2 vdd vss u2p u2n x2p x2n x2sp x2sn t3 t5 vcm p1d p1db p1 p1b sp2 sn2 qsum
Xq3 vdd vss u3p u3n x3p x3n x2sp x2sn t1 t7 vcm p1d p1db p1 p1b sp3 sn3 qsum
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


.csparam t0 = {t0}
.csparam per = {T}
.csparam nsar = {nsar}
.csparam dsar = {dsar}

.control
save v(c0) v(c1) v(c2) v(c3) v(c0b) v(c1b) v(c2b) v(c3b) v(lat) v(p1) v(p2r)
+ v(y0) v(y1) v(y2) v(y3) v(s0) v(s1) v(s2) v(s3) i(vdd0) i(vrp) v(vdd)
tran 10n 10.6u
let vh = v(vdd)[0]/2
let nfail = 0
let ndec = 26

* ---- decisions, read 180 ns after each; y_k 1 ns before it
let cs = vector(4*ndec)
let yv = vector(4*ndec)
let n = 0
while n lt ndec
  let tr = t0 + n*per + 180n
  let ty = t0 + n*per - 1n
  let k = 0
  foreach node c0 c1 c2 c3
    let cv = -9
    let yy = -9
    meas tran cv find v($node) at=$&tr > /dev/null
    if cv eq -9
      let nfail = nfail + 1
    end
    let cs[4*n + k] = cv gt vh
    let k = k + 1
  end
  let k = 0
  foreach node y0 y1 y2 y3
    let yy = -9
    meas tran yy find v($node) at=$&ty > /dev/null
    if yy eq -9
      let nfail = nfail + 1
    end
    let yv[4*n + k] = yy
    let k = k + 1
  end
  let n = n + 1
end

* ---- trip points: th[k] plus the approximation's final offset, within
* 0.25 mV (one outside -+255 mV of th[k] reads as the range's end and
* counts in sar_bad)
let th = -0.675 + 0.45*vector(4)
let trip = vector(4)
let sar_bad = 0
let tsk = t0 + 15*per
let k = 0
foreach node s0 s1 s2 s3
  let sk = -9
  meas tran sk find v($node) at=$&tsk > /dev/null
  if sk eq -9
    let nfail = nfail + 1
  end
  let trip[k] = th[k] + sk
  if abs(sk) gt 0.25
    let sar_bad = sar_bad + 1
  end
  let k = k + 1
end

* ---- wrong decisions against the ideal thresholds (n = 10..21) and
* against the trip points (n = 22..25)
let wrong = 0
let wrong50 = 0
let worst_err_mv = 0
let mem_wrong = 0
let n = nsar
while n lt ndec
  let k = 0
  while k lt 4
    let i = 4*n + k
    let want = yv[i] gt th[k]
    if n ge 22
      let want = yv[i] gt trip[k]
    end
    if cs[i] ne want
      if n ge 22
        let mem_wrong = mem_wrong + 1
      else
        let wrong = wrong + 1
        let err = 1000*abs(yv[i] - th[k])
        if err gt 30
          let wrong50 = wrong50 + 1
        end
        if err gt worst_err_mv
          let worst_err_mv = err
        end
      end
    end
    let k = k + 1
  end
  let n = n + 1
end

* ---- preset code (read 1 ns before decision 0), comparator 0's supply
* current over decisions 2..25, the ladder's reference current
let trs = t0 - 1n
let r0 = -9
let r1 = -9
let r2 = -9
let r3 = -9
meas tran r0 find v(c0) at=$&trs > /dev/null
meas tran r1 find v(c1) at=$&trs > /dev/null
meas tran r2 find v(c2) at=$&trs > /dev/null
meas tran r3 find v(c3) at=$&trs > /dev/null
if (r0 eq -9) or (r1 eq -9) or (r2 eq -9) or (r3 eq -9)
  let nfail = nfail + 1
end
let reset_code = (r0 gt vh) + 2*(r1 gt vh) + 4*(r2 gt vh) + 8*(r3 gt vh)
let ta = t0 + 2*per
let tb = t0 + 25*per
let qc0 = 1
let iref = 1
meas tran qc0 integ i(vdd0) from=$&ta to=$&tb > /dev/null
meas tran iref avg i(vrp) from=$&ta to=$&tb > /dev/null
if (qc0 eq 1) or (iref eq 1)
  let nfail = nfail + 1
end
let icmp_ua = -1e6*qc0/(23*per)
let iref_ua = -1e6*iref

* ---- lat and p2r rising from phase 1 falling (VDD/2), lat falling, and
* the decision time (lat rising to the later output crossing) of the
* memory decisions that toggle, worst of each
let tlat_ns = 0
let tlatf_ns = 0
let tp2r_ns = 0
let tdec_ns = 0
let n = 22
while n lt ndec
  let tw = t0 + n*per - 5n
  let tw2 = tw + 45n
  let t1f = 1
  let tl = 1
  let tlf = 1
  let tp = 1
  meas tran t1f when v(p1)=$&vh fall=1 from=$&tw to=$&tw2 > /dev/null
  meas tran tl when v(lat)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
  meas tran tlf when v(lat)=$&vh fall=1 from=$&tw to=$&tw2 > /dev/null
  meas tran tp when v(p2r)=$&vh rise=1 from=$&tw to=$&tw2 > /dev/null
  if (t1f eq 1) or (tl eq 1) or (tlf eq 1) or (tp eq 1)
    let nfail = nfail + 1
  end
  let tlat_ns = max(tlat_ns, 1e9*(tl - t1f))
  let tlatf_ns = max(tlatf_ns, 1e9*(tlf - t1f))
  let tp2r_ns = max(tp2r_ns, 1e9*(tp - t1f))
  if n gt 22
    let k = 0
    foreach node c0 c1 c2 c3
      if cs[4*n + k] ne cs[4*(n - 1) + k]
        let tq = 1
        meas tran tq when v($node)=$&vh cross=1 from=$&tw to=$&tw2 > /dev/null
        if tq eq 1
          let nfail = nfail + 1
        end
        let tdec_ns = max(tdec_ns, 1e9*(tq - tl))
      end
      let k = k + 1
    end
  end
  let n = n + 1
end

let th0_mv = 1000*trip[0]
let th1_mv = 1000*trip[1]
let th2_mv = 1000*trip[2]
let th3_mv = 1000*trip[3]
let therr_max_mv = 1000*vecmax(abs(trip - th))
echo reset_code = $&reset_code
echo th0_mv = $&th0_mv
echo th1_mv = $&th1_mv
echo th2_mv = $&th2_mv
echo th3_mv = $&th3_mv
echo therr_max_mv = $&therr_max_mv
echo sar_bad = $&sar_bad
echo wrong = $&wrong
echo wrong50 = $&wrong50
echo worst_err_mv = $&worst_err_mv
echo mem_wrong = $&mem_wrong
echo tdec_ns = $&tdec_ns
echo tlat_ns = $&tlat_ns
echo tlatf_ns = $&tlatf_ns
echo tp2r_ns = $&tp2r_ns
echo icmp_ua = $&icmp_ua
echo iref_ua = $&iref_ua
echo meas_failed = $&nfail
.endc

.end
