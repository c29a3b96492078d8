* two sizes, one of them used twice
.subckt sizes_probe vdd vss in out
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XM2 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ switch
XM3 out vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XR1 out vss vss sky130_fd_pr__res_high_po w=1.41 l=44 $ load
.ends
