* Switched VDD/2 divider for the start-up search
.subckt fanref_divider vdd vss search vdiv

* search drivers
XM1 search_bar search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM2 search_bar search vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
XM3 search_on search_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bottom switch
XM4 search_on search_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the bottom switch

* end switches
XM5 top search_bar vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low ohms at ss, -20 C, 1.62 V
XM6 bottom search_on vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches the top switch, long for low leakage hot

* upper half
XR1 top upper1 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ 125 k unit, 3000 um2 a half
XR2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit
XR3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit
XR4 upper3 vdiv vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit

* lower half
XR5 vdiv lower1 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit
XR6 lower1 lower2 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit
XR7 lower2 lower3 vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit
XR8 lower3 bottom vss sky130_fd_pr__res_high_po w=1.41 l=540 $ unit

* kT/C
XC1 vdiv vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF for 29 uV; with the halves in parallel, about 245 k, the lag is 1.4 us (divider_lag at tt)
.ends
