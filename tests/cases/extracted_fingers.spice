* four fingers of an output device with shared diffusions, two switch fingers, a narrower switch beside them, a shorted dummy
.subckt fingers vdd vss out bias a b gate
X0 out bias vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.58 ps=4.58 w=2 l=0.5
X1 vss bias out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X2 out bias vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X3 vss bias out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.3 ps=2.3 w=2 l=0.5
X4 a gate b vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.6 as=0.45 ps=2.9 w=1.25 l=0.15
X5 b gate a vss sky130_fd_pr__nfet_01v8_lvt ad=0.25 pd=1.9 as=0.45 ps=2.9 w=1.25 l=0.15
X6 a gate b vss sky130_fd_pr__nfet_01v8_lvt ad=0.15 pd=1.5 as=0.15 ps=1.5 w=0.84 l=0.15
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.5
X8 bias vdd vss sky130_fd_pr__res_high_po_0p35 l=3.5
C0 out vss 2f
.ends
