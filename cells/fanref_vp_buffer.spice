* Unity-gain buffer from the bandgap tap to the ladder reference vp
.subckt fanref_vp_buffer vdd vss vp_tap ibias vp
xamplifier vdd vss vp_tap vp ibias vp fanref_vp_buffer_amplifier
.ends

* The feedback is closed in the wrapper above, so that a testbench can break
* the loop at the inverting input.
* The compensation capacitor returns to the source of a cascode that is
* referred to vss, so the output PMOS gate follows a supply edge without
* recharging it. A Miller capacitor on that gate would need the first stage to
* supply the whole edge's charge, about 7 mV of input error at 40 mV/us.
.subckt fanref_vp_buffer_amplifier vdd vss plus minus ibias out

* bias, 2 uA sink from the bandgap
XM1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA diode, low Vt to leave the sink headroom
XM2 cascode_bias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XM15 cascode_bias cascode_bias bias_n vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode density, so the cascode sources sit near bias_n
XM3 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low saturation voltage
XM4 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 uA tail, saturated at 0.15 V
XM5 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ floor for the output stage, 2 uA of 4
XM11 out bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ floor, 2 uA of 4, keeps the output pole up at code 255

* input pair
XM6 first_source plus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for 0.9 mV sigma, low Vt for 0.6 V inputs
XM7 mirror_source minus tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 80 um2 for 0.9 mV sigma, low Vt for 0.6 V inputs

* cascodes, both sides so that the pair's drains sit equal
XM16 first cascode_bias first_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a quarter of the diode's density, source above bias_n
XM17 mirror cascode_bias mirror_source vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the other side

* load, referred to vdd so that the output stage follows the supply
XM8 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 72 um2, strong inversion keeps its offset share low
XM9 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 72 um2, strong inversion keeps its offset share low

* output stage, sources the ladder current
XM10 out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 0.7 V gate drive at 30 uA, ss and -20 C, leaves the cascodes saturated at 1.62 V

* cascode compensation
XC1 first_source out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ compensation
XC2 first_source out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ compensation
XC3 first_source out sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ compensation
.ends
