* cell with fingers, one of them cut short
.subckt cell vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.4 as=0.3 ps=2.6 w=2 l=
C0 a b 1.5e-15
.ends cell
