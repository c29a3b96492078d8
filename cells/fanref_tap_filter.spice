* Low-pass filter from the bandgap tap to the vp buffer, shorted while the references settle
.subckt fanref_tap_filter vdd vss vp_tap settling vp_filtered

* switch drivers on vdd
XM1 settling_bar settling vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM2 settling_bar settling vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
* The second inverter pulls down weakly, so the switch turns off slowly and most
* of its channel charge leaves through the low-impedance tap side.
XM3 short settling_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall
XM4 short settling_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* resistor, 5.1 M in ten units
* Its body sits on vss, because the filtered node is a reference to vss.
XR1 vp_tap filter1 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit, 0.51 M
XR2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR4 filter3 filter4 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR5 filter4 filter5 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR6 filter5 filter6 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR7 filter6 filter7 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR8 filter7 filter8 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR9 filter8 filter9 vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit
XR10 filter9 vp_filtered vss sky130_fd_pr__res_high_po w=0.35 l=509 $ unit

* bypass switch and its half-size dummy
* The dummy takes back the charge that the switch leaves on the filtered side.
* In simulation the three junctions on the filtered node carry gmin, about
* 4 uV of offset each across the resistor, which silicon does not have.
XM5 vp_tap short vp_filtered vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few k at ss, -20 C, 1.62 V
XM6 vp_filtered settling_bar vp_filtered vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, half the switch

* capacitor, PMOS in accumulation with the well on vss, about 3.4 pF each
XM7 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.6 kHz with the resistor
XM8 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter
XM9 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter
XM10 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter
XM11 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter
XM12 vss vp_filtered vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ filter
.ends
