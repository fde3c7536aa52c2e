clkgen: phase timing, edges and supply current at 2.56 MHz
* clk: 0/vdd, 50 % duty, 1 ns edges through 50 ohm. Outputs loaded with the
* estimated switch-gate loads of the modulator. Figures are taken in the
* fourth cycle, from the falling edge of p1 (t = 0).
.include ../ip/clkgen.spice

.param tclk = 390.625n
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 100n 1n 1n {tclk/2-1n} {tclk})
Rclk clks clk 50

Xdut vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat clkgen

* loads: switch gates of int1, int2, qsum, dacdrv, comparators
Cp1 p1 0 0.3p
Cp1b p1b 0 0.3p
Cp2 p2 0 0.3p
Cp2b p2b 0 0.3p
Cp1d p1d 0 0.6p
Cp1db p1db 0 0.6p
Cp2d p2d 0 0.3p
Cp2db p2db 0 0.3p
Cp2r p2r 0 0.5p
Cp2rb p2rb 0 0.5p
Clat lat 0 0.1p

.save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(p2r) v(p2rb) v(lat) i(Vdd)

.control
tran 0.1n 1.9u
meas tran vdd_v find v(vdd) at=1u
let vh = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
* t = 0: fourth falling edge of p1
meas tran t0 when v(p1)=$&vh fall=4
let tz = t0
let tzm = t0 - 5n
meas tran tp1d when v(p1d)=$&vh fall=1 td=$&tz
meas tran tp2r when v(p2)=$&vh rise=1 td=$&tz
meas tran tp2f when v(p2)=$&vh fall=1 td=$&tz
meas tran tp2d when v(p2d)=$&vh fall=1 td=$&tz
meas tran tp1r when v(p1)=$&vh rise=1 td=$&tz
meas tran tlr when v(lat)=$&vh rise=1 td=$&tz
meas tran tlf when v(lat)=$&vh fall=1 td=$&tz
meas tran tqr when v(p2r)=$&vh rise=1 td=$&tz
meas tran tqf when v(p2r)=$&vh fall=1 td=$&tz
* complements: crossing of the complement against its true phase
meas tran tp1br when v(p1b)=$&vh rise=1 td=$&tzm
meas tran tp1dbr when v(p1db)=$&vh rise=1 td=$&tzm
meas tran tp2bf when v(p2b)=$&vh fall=1 td=$&tz
meas tran tp2dbf when v(p2db)=$&vh fall=1 td=$&tz
meas tran tp2rbf when v(p2rb)=$&vh fall=1 td=$&tz
meas tran tp1bf when v(p1b)=$&vh fall=1 td=$&tz
meas tran tp1dbf when v(p1db)=$&vh fall=1 td=$&tz
meas tran tp2br when v(p2b)=$&vh rise=1 td=$&tz
meas tran tp2dbr when v(p2db)=$&vh rise=1 td=$&tz
meas tran tp2rbr when v(p2rb)=$&vh rise=1 td=$&tz
meas tran tp1dr when v(p1d)=$&vh rise=1 td=$&tz
* average supply current over two whole cycles
let t1 = tz + 2*390.625n
meas tran iavg avg i(Vdd) from=$&tz to=$&t1

let t_p1d_ns = (tp1d - tz)*1e9
let t_nov12_ns = (tp2r - tz)*1e9
let t_nov21_ns = (tp1r - tp2f)*1e9
let t_lat_rise_ns = (tlr - tz)*1e9
let t_lat_fall_ns = (tlf - tz)*1e9
let t_p2r_ns = (tqr - tz)*1e9
let t_p2r_end_ns = (tp1r - tqf)*1e9
let gap_p1d_p2_ns = (tp2r - tp1d)*1e9
let gap_p2d_p1_ns = (tp1r - tp2d)*1e9
let t_p1_high_ns = (tp1r - tz)*1e9
let t_p1_high_ns = 390.625 - t_p1_high_ns
let t_p2_high_ns = (tp2f - tp2r)*1e9
let idd_ua = -iavg*1e6
* worst skew of a complement against its phase, both edges
let sk = vector(10)
let sk[0] = abs(tp1br - tz)
let sk[1] = abs(tp1dbr - tp1d)
let sk[2] = abs(tp2bf - tp2r)
let sk[3] = abs(tp2dbf - tp2r)
let sk[4] = abs(tp2rbf - tqr)
let sk[5] = abs(tp1bf - tp1r)
let sk[6] = abs(tp1dbf - tp1dr)
let sk[7] = abs(tp2br - tp2f)
let sk[8] = abs(tp2dbr - tp2d)
let sk[9] = abs(tp2rbr - tqf)
let skew_max_ns = vecmax(sk)*1e9

* worst 10-90 % edge of every output, both directions
let ed = vector(22)
let k = 0
foreach n p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat
  meas tran er trig v($n) val=$&v10 rise=1 td=$&tzm targ v($n) val=$&v90 rise=1 td=$&tzm
  meas tran ef trig v($n) val=$&v90 fall=1 td=$&tzm targ v($n) val=$&v10 fall=1 td=$&tzm
  let ed[k] = er
  let ed[k+1] = ef
  let k = k + 2
end
let edge_max_ns = vecmax(ed)*1e9

echo t_p1d_ns = $&t_p1d_ns
echo t_nov12_ns = $&t_nov12_ns
echo t_nov21_ns = $&t_nov21_ns
echo t_lat_rise_ns = $&t_lat_rise_ns
echo t_lat_fall_ns = $&t_lat_fall_ns
echo t_p2r_ns = $&t_p2r_ns
echo t_p2r_end_ns = $&t_p2r_end_ns
echo gap_p1d_p2_ns = $&gap_p1d_p2_ns
echo gap_p2d_p1_ns = $&gap_p2d_p1_ns
echo t_p1_high_ns = $&t_p1_high_ns
echo t_p2_high_ns = $&t_p2_high_ns
echo skew_max_ns = $&skew_max_ns
echo edge_max_ns = $&edge_max_ns
echo idd_ua = $&idd_ua
.endc
.end
