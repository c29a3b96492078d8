* two unit switches in parallel, a third on other nets, a shorted dummy and a capacitor
.subckt units vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.3 ps=1.7 w=1.25 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=1.8 as=0.5 ps=1.9 w=1.25 l=0.15
X2 a g vdd vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.2 ps=1.6 w=1.25 l=0.15
X3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0 ps=0 w=0.94 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.3 ps=1.7 w=1.25 l=0.5
C0 a vss 1.5f
.ends
