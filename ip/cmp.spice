* cmp: StrongARM comparator with a NAND SR latch (ullshaper quantizer)
*
* lat high = evaluate, lat low = precharge. After a decision q = 1 when
* v(inp) > v(inn); the SR latch holds q/qb through the precharge. rstn low
* presets the latch to q = 1, qb = 0 (dominant: rstn forces the q NAND high
* and, through rst, the qb gate low, whatever the comparator does).
*
* Inputs sit at VCM = 0.9 V (the qsum top plates). Decision <= 2 ns at 1 mV
* (ss, 1.62 V, 85 C). No static current: the latch ends with one side at 0
* and the other at VDD, so the supply charge is the node charge only.
*
* Junctions: nf=1 ad=as=0.29*w, pd=ps=2*(w+0.29); nf=4 (finger wf = w/4)
* has 2 drain and 3 source stripes: ad=2*0.29*wf as=3*0.29*wf,
* pd=4*(wf+0.29) ps=6*(wf+0.29).

.subckt cmp vdd vss inp inn lat rstn q qb

* tail: on in evaluate only; W=2 pulls the pair's sources down in < 100 ps
XMT tail lat vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair: lvt for gm at VCM = 0.9 V at ss/1.62 V; W*L = 4 um^2 each.
* Seeded kit mismatch (8 draws, tt) gave 4.9 mV sigma at W*L = 2 and
* 3.7 mV at 4 (about 1.8 mV of it from the latch): inside the 4 mV budget.
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=8.32 ps=12.48
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=8.32 ps=12.48

* cross-coupled latch: small, so that its mismatch is divided by the
* pair's gain and its nodes stay light (fast regeneration, low charge)
XM3 sb rb dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 rb sb dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 rb sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge of all four internal nodes to VDD (lat low); the pair's drains
* too, so that no memory of the last decision is left
XM7 sb lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 rb lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 dp lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 dn lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rst = not rstn (minimum inverter)
XM11 rst rstn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 rst rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* buffers: sb and rb each drive one inverter whose output sits at 0 in
* every precharge, so the StrongARM sees the same load on both sides
* whatever the latch holds (no hysteresis through the latch's gates)
XM13 s1 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM14 s1 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM15 r1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM16 r1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM17 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM18 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
XM19 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM20 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SR latch, q side: q = nand(s2, qb, rstn). s2 falls when inp > inn.
XM21 q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM22 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM23 q rstn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM24 q s2 nq1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 nq1 qb nq2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 nq2 rstn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, qb side: qb = not(q and (r2 or rst)), a nand(r2, q) whose r2
* input is overridden by rst, so the preset leaves qb = 0, never q = qb = 1
XM27 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM28 qb r2 pq1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM29 pq1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM30 qb r2 nqb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 qb rst nqb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 nqb1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
C1 sb vss 1.5f
C2 rb vss 1.5f
C3 dp vss 1f
C4 dn vss 1f
C5 tail vss 1f
C6 q vss 2f
C7 qb vss 2f
C8 s2 vss 1f
C9 r2 vss 1f

.ends cmp
