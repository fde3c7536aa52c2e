* bias: IBIAS (10 uA forced into pin ibias) to the OTAs' reference currents.
* NMOS mirror; the sinks pull each OTA's reference current out of that OTA's own
* PMOS reference diode (pin ib of ota1 and ota2).
*   ib1 -> ota1 ib: 10 uA     ib2 -> ota2 ib: 2.5 uA     (12.5 uA from vdd in all)
* Unit: nfet_01v8 W = 2, L = 4 at 2.5 uA. L = 4 keeps the copies within about 2 %
* (ib1) and 4 % (ib2) from the diode's 0.7 V to the 0.38..0.95 V that ib sits at over
* the corners (the OTAs' regular-Vt PMOS diodes).
* vdd is unused here: the block draws nothing from the supply itself.
.subckt bias vdd vss ibias ib1 ib2
* input diode, 4 units
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* ota1 reference, 4 units: 10 uA
XMB1 ib1   ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* ota2 reference, 1 unit: 2.5 uA
XMB2 ib2   ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the IBIAS pin sees a 10 Meg source: decouple the mirror gate against coupling
XCd  ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire loads
Cw_ib1 ib1 vss 5f
Cw_ib2 ib2 vss 5f
.ends bias
