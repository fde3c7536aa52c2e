* cell with fingers, extracted by hand
.subckt cell vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.4 as=0.3 ps=2.6 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.7 ps=5.4 w=2 l=0.5
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=1
X4 a vdd b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X5 a g b vdd sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X6 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.2 w=2 l=0.5
X7 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.5 ps=4.2 w=3 l=0.5
X8 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 vdd g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.2 pd=1.8 as=0.4
+ ps=3.6 w=1 l=0.35
X11 a g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=3.6 as=0.2 ps=1.8 w=1 l=0.35
R0 a b sky130_fd_pr__res_generic_m1 w=0.5 l=4
C0 a b 1.5e-15
C1 g vss 2e-16
C2 a vss 3.1e-16
.ends cell
