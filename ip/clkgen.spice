* clkgen: two-phase non-overlapping clock generator with delayed phases
* for ullshaper (sky130A, 1.62..1.98 V, -40..85 C, clk = 2.56 MHz).
*
* Times from the falling edge of p1 (t = 0), which follows clk falling:
*   p1d, p2d  fall ~2 ns after p1, p2 (bottom-plate sampling)
*   p2        rises only once p1d is low; p1 rises only once p2d is low:
*             the non-overlap is a loop through the loaded output nets, so
*             the edge order holds at every corner
*   lat       rises ~2 ns after p1d is low (~4 ns), falls ~8 ns (RC tap q)
*   p2r       rises ~15 ns (RC tap a), falls with p2 (AND with the p2 core)
* tt: p1d +2.1, p2 +3.1, lat 4.3..8.3, p2r 14.9 ns; 32 uA with the bench
* loads (mostly their C V f). The RC taps move from 11 ns (ff_hot) to
* 19 ns (ss_hot) and 25 ns (ss_cold: cold poly is high-ohmic).
* Complements leave through a transmission gate where the true phase leaves
* through an inverter (and the other way round), so both see the same number
* of stages and delay and cross together.
* Delays are poly resistors into MIM capacitors sensed by inverters: they
* track R and C, and move longer at the slow corner, where the comparator
* needs them longer.

* ---------------------------------------------------------------- leaf gates
* Every MOS: nf=1, ad = as = 0.29*w, pd = ps = 2*(w+0.29).
.subckt clkgen_inv a y vdd vss wn=0.42 wp=1 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_inv

* y = not (a or b); series PMOS twice as wide
.subckt clkgen_nor2 a b y vdd vss wn=0.42 wp=2
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nor2

* y = not (a and b)
.subckt clkgen_nand2 a b y vdd vss wn=0.84 wp=1
XMNA y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* always-on transmission gate: one inverter's delay without the inversion
.subckt clkgen_tg a y vdd vss wn=0.42 wp=0.84
XMN a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_tg

* ---------------------------------------------------------------- the cell
.subckt clkgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db p2r p2rb lat

* clock input: small first stage, the pin sees ~3 fF
XIIN1 clk ckb vdd vss clkgen_inv wn=0.64 wp=1.5
XIIN2 ckb ck vdd vss clkgen_inv wn=0.84 wp=2

* core: p1 needs clk high and p2d low; p2 needs clk low and p1d low.
* Sensing the loaded p1d/p2d pins closes the non-overlap loop outside the
* drivers.
* The pins are read through two slow inverters (L = 0.5): ~0.4 ns more
* between p1d low and p2 rising (and p2d low and p1 rising), so the
* non-overlap is ~3 ns at tt and the gap at VDD/2 ~1 ns (0.7 ns at ff_hot).
* s1 also starts lat, so lat follows p1d by the same margin.
XIS1A p1d s1a vdd vss clkgen_inv wn=0.42 wp=1 l=0.5
XIS1B s1a s1 vdd vss clkgen_inv wn=0.42 wp=1 l=0.5
XIS2A p2d s2a vdd vss clkgen_inv wn=0.42 wp=1 l=0.5
XIS2B s2a s2 vdd vss clkgen_inv wn=0.42 wp=1 l=0.5
XNC1 ckb s2 n1 vdd vss clkgen_nor2 wn=0.84 wp=3.4
XNC2 ck s1 n2 vdd vss clkgen_nor2 wn=0.84 wp=3.4

* ---- phase 1 ----
* p1 (0.3 pF) and p1b: 2-stage taper after TG / INV, F stage 3/7 um for
* <= 1 ns edges into 0.3 pF at ss_cold
XT1 n1 p1t vdd vss clkgen_tg wn=0.84 wp=1.68
XI1P p1t p1x vdd vss clkgen_inv wn=0.84 wp=2
XI1F p1x p1 vdd vss clkgen_inv wn=3 wp=7
XI1BI n1 p1bt vdd vss clkgen_inv wn=0.64 wp=1.5
XI1BP p1bt p1bx vdd vss clkgen_inv wn=0.84 wp=2
XI1BF p1bx p1b vdd vss clkgen_inv wn=3 wp=7

* p1 falling-edge delay, ~1.5 ns (2.1 ns p1 to p1d with the gates):
* 40 um of 0.35 um high-R poly (~40 k) into a 5x5 um MIM (~55 fF)
XI1DA n1 d1a vdd vss clkgen_inv wn=0.42 wp=1
XR1D d1a d1r vss sky130_fd_pr__res_high_po w=0.35 l=40
XC1D d1r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XI1DB d1r d1b vdd vss clkgen_inv wn=0.42 wp=1
XI1DC d1b d1c vdd vss clkgen_inv wn=0.42 wp=1
XI1DD d1c n1d vdd vss clkgen_inv wn=0.42 wp=1
* m1 high when p1d must be low: p1d = n1 or n1 delayed
XNM1 n1 n1d m1 vdd vss clkgen_nor2 wn=0.84 wp=3.4

* p1d (0.6 pF) and p1db: F stage 6/14 um
XI1DI m1 p1dt vdd vss clkgen_inv wn=0.84 wp=2
XI1DP p1dt p1dx vdd vss clkgen_inv wn=1.5 wp=3.5
XI1DF p1dx p1d vdd vss clkgen_inv wn=6 wp=14
XT1D m1 p1dbt vdd vss clkgen_tg wn=0.84 wp=1.68
XI1DBP p1dbt p1dbx vdd vss clkgen_inv wn=1.5 wp=3.5
XI1DBF p1dbx p1db vdd vss clkgen_inv wn=6 wp=14

* ---- phase 2 ----
XT2 n2 p2t vdd vss clkgen_tg wn=0.84 wp=1.68
XI2P p2t p2x vdd vss clkgen_inv wn=0.84 wp=2
XI2F p2x p2 vdd vss clkgen_inv wn=3 wp=7
XI2BI n2 p2bt vdd vss clkgen_inv wn=0.64 wp=1.5
XI2BP p2bt p2bx vdd vss clkgen_inv wn=0.84 wp=2
XI2BF p2bx p2b vdd vss clkgen_inv wn=3 wp=7

XI2DA n2 d2a vdd vss clkgen_inv wn=0.42 wp=1
XR2D d2a d2r vss sky130_fd_pr__res_high_po w=0.35 l=40
XC2D d2r vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XI2DB d2r d2b vdd vss clkgen_inv wn=0.42 wp=1
XI2DC d2b d2c vdd vss clkgen_inv wn=0.42 wp=1
XI2DD d2c n2d vdd vss clkgen_inv wn=0.42 wp=1
XNM2 n2 n2d m2 vdd vss clkgen_nor2 wn=0.84 wp=3.4

* p2d, p2db (0.3 pF)
XI2DI m2 p2dt vdd vss clkgen_inv wn=0.84 wp=2
XI2DP p2dt p2dx vdd vss clkgen_inv wn=0.84 wp=2
XI2DF p2dx p2d vdd vss clkgen_inv wn=3 wp=7
XT2D m2 p2dbt vdd vss clkgen_tg wn=0.84 wp=1.68
XI2DBP p2dbt p2dbx vdd vss clkgen_inv wn=0.84 wp=2
XI2DBF p2dbx p2db vdd vss clkgen_inv wn=3 wp=7

* ---- delay line from p1d falling: tap a (~13 ns) -> p2r, tap q (~7 ns) -> lat
* tap a: ~100 k of high-R poly into a 7x7 um MIM (~105 fF)
XIRD m1 r0 vdd vss clkgen_inv wn=0.84 wp=2
XRA r0 ra vss sky130_fd_pr__res_high_po w=0.35 l=105
XCA ra vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* tap sensors: long, narrow devices keep the crowbar current of the slow
* RC ramps to a few uA
XITA ra ta vdd vss clkgen_inv wn=0.42 wp=0.84 l=0.5
XITA2 ta tab vdd vss clkgen_inv wn=0.42 wp=1
XITA3 tab tas vdd vss clkgen_inv wn=0.42 wp=1

* p2r = p2 core and tap a: falls with p2, rises at tap a
XNR n2 tas p2rn vdd vss clkgen_nand2 wn=0.84 wp=1
XI2RI p2rn p2rt vdd vss clkgen_inv wn=0.84 wp=2
XI2RP p2rt p2rx vdd vss clkgen_inv wn=1.3 wp=3
XI2RF p2rx p2r vdd vss clkgen_inv wn=5 wp=12
XT2R p2rn p2rbt vdd vss clkgen_tg wn=0.84 wp=1.68
XI2RBP p2rbt p2rbx vdd vss clkgen_inv wn=1.3 wp=3
XI2RBF p2rbx p2rb vdd vss clkgen_inv wn=5 wp=12

* lat = p1d low (read through the slow pair, ~1 ns after p1d) and tap q
* not yet reached: a short evaluate window (~3 to ~7 ns). The StrongARM is
* precharged, every node tied to VDD, for the rest of the cycle while the SR
* latch holds the decision; a latched StrongARM left high for 20 ns flipped
* in ngspice's large quiet time steps (see doc/failures.md).
* Tap q: ~50 k of high-R poly into a 7x7 um MIM (~105 fF) from r0.
XRQ r0 rq vss sky130_fd_pr__res_high_po w=0.35 l=50
XCQ rq vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XITQ rq tq vdd vss clkgen_inv wn=0.42 wp=0.84 l=0.5
XITQ2 tq tqb vdd vss clkgen_inv wn=0.42 wp=1
XITQ3 tqb tqs vdd vss clkgen_inv wn=0.42 wp=1
* lat waits ~1 ns more than p2 after p1d falls: the summing networks'
* bottom plates go from the signals to vcm as p1d falls, and their top
* plates settle on the slower of the two vcm switch types (0.4 ns at
* ss_cold, 40 mV differential at the start with a 0.63 V input); 1 ns after
* p1d the comparator saw 7 mV of it. The delay is an RC of high-R poly
* (~20 k) into a 5x5 um MIM (~55 fF), like the taps, so it grows at the slow
* corner where the switches are slow.
XILD1 s1 sd1 vdd vss clkgen_inv wn=0.42 wp=1
XRLD sd1 sdr vss sky130_fd_pr__res_high_po w=0.35 l=20
XCLD sdr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XILD2 sdr s1l vdd vss clkgen_inv wn=0.42 wp=0.84 l=0.5
XNL s1l tqs latn vdd vss clkgen_nor2 wn=0.42 wp=1.68
XILP latn latx vdd vss clkgen_inv wn=0.42 wp=1
XILF latx lat vdd vss clkgen_inv wn=1 wp=2.5

* estimated wire loads
CW1 n1 vss 3f
CW2 n2 vss 3f
CW3 m1 vss 3f
CW4 m2 vss 3f
CW5 p1 vss 10f
CW6 p1b vss 10f
CW7 p1d vss 15f
CW8 p1db vss 15f
CW9 p2 vss 10f
CW10 p2b vss 10f
CW11 p2d vss 10f
CW12 p2db vss 10f
CW13 p2r vss 15f
CW14 p2rb vss 15f
CW15 lat vss 5f
.ends clkgen
