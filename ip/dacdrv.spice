* dacdrv: DAC switch gate drivers of ullshaper (sky130A, 1.62..1.98 V).
* For each of the four DAC units i:
*   a_i = s_i and p2r          (unit to the positive reference line)
*   b_i = (not s_i) and p2r    (unit to the negative reference line)
*   a_ib, b_ib their complements, for the transmission-gate PMOS.
* The select s_i comes from the DWA logic (dac_bridge, 0/VDD, ~1 ns edges);
* it normally changes while p2r is low. Should it change while p2r is high,
* the legs break before they make: leg a is enabled only while b_ib is high
* and leg b only while a_ib is high, and a_ib / b_ib are the last nodes of
* their legs to settle when a leg turns off (x falls, then xb rises), so a
* leg turns on one NAND3 + inverter after the other is fully off.
* Each output drives one reference switch of int1 on each side it serves (a DAC
* unit's VREFP PMOS or VREFN NMOS); p2c and p2cb drive int1's two Cs1 switches.

* ---------------------------------------------------------------- leaf gates
* Every MOS: nf=1, ad = as = 0.29*w, pd = ps = 2*(w+0.29).
.subckt dacdrv_inv a y vdd vss wn=0.84 wp=1.68
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dacdrv_inv

* y = not (a and b and c); NMOS stack three times the unit width
.subckt dacdrv_nand3 a b c y vdd vss wn=1.26 wp=0.84
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dacdrv_nand3

* one unit: s (select), p2r in; a, ab, b, bb out. p2r is the last input to
* arrive in normal operation, so it drives the NAND3 device next to the
* output; s and the leg feedback, settled earlier, drive the lower devices.
.subckt dacdrv_unit vdd vss s p2r a ab b bb
XIS s sb vdd vss dacdrv_inv wn=0.42 wp=0.84
* leg a: s and p2r and (leg b off)
XNA p2r s bb na vdd vss dacdrv_nand3 wn=1.26 wp=0.84
XIA na a vdd vss dacdrv_inv wn=0.84 wp=2
XIAB a ab vdd vss dacdrv_inv wn=0.84 wp=2
* leg b: (not s) and p2r and (leg a off)
XNB p2r sb ab nb vdd vss dacdrv_nand3 wn=1.26 wp=0.84
XIB nb b vdd vss dacdrv_inv wn=0.84 wp=2
XIBB b bb vdd vss dacdrv_inv wn=0.84 wp=2
* estimated wire loads
CWA a vss 3f
CWAB ab vss 3f
CWB b vss 3f
CWBB bb vss 3f
.ends dacdrv_unit

* ---------------------------------------------------------------- the cell
.subckt dacdrv vdd vss s0 s1 s2 s3 p2r a0 a0b a1 a1b a2 a2b a3 a3b b0 b0b b1 b1b b2 b2b b3 b3b p2c p2cb
XU0 vdd vss s0 p2r a0 a0b b0 b0b dacdrv_unit
XU1 vdd vss s1 p2r a1 a1b b1 b1b dacdrv_unit
XU2 vdd vss s2 p2r a2 a2b b2 b2b dacdrv_unit
XU3 vdd vss s3 p2r a3 a3b b3 b3b dacdrv_unit
* Cs1 leg: p2c = p2r through leg a's NAND3 and inverters, so that int1's input
* charge and its DAC charge start together. p2cb drives the two W 30 PMOS of the
* Cs1 switches (about 0.25 pF): its inverter is ten times leg a's
XNC p2r vdd vdd nc vdd vss dacdrv_nand3 wn=5.04 wp=3.36
XIC nc p2c vdd vss dacdrv_inv wn=3.36 wp=8
XICB p2c p2cb vdd vss dacdrv_inv wn=8 wp=20
CWC p2c vss 12f
CWCB p2cb vss 12f
* estimated wire load: p2r runs along the four units
CWP p2r vss 8f
.ends dacdrv
