* Banba current-mode bandgap with tapped output string and bias sinks
.subckt fanref_bandgap vdd vss wide_q vp_tap ibias_buf ibias_iv ibias_cmp
xcore vdd vss wide_q vp_tap ibias_buf ibias_iv ibias_cmp drive drive fanref_bandgap_core
.ends

* The amplifier output and the sink gates meet in the wrapper above, so that
* a testbench can break the loop there.
.subckt fanref_bandgap_core vdd vss wide_q vp_tap ibias_buf ibias_iv ibias_cmp amplifier_out drive

* core mirror
XM1 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ master, 2 uA
XM2 mirror_a gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, strong inversion for 0.4 % sigma
XM3 mirror_b gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, strong inversion for 0.4 % sigma
XM4 core_a cascode mirror_a vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt keeps the cascode in saturation at 1.62 V
XM5 core_b cascode mirror_b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt keeps the cascode in saturation at 1.62 V

* cascode bias
* The resistor sets the mirror's drain-source voltage to about 0.45 V, and it
* tracks the core current, so the cascodes stay out of triode at every corner.
* Its body sits on vdd, so that its 0.3 pF of poly-to-well capacitance does not
* hold the cascode gate back on a supply edge.
XR1 vdd cascode_source vdd sky130_fd_pr__res_high_po w=1.41 l=2000 $ 450 k at 1 uA
XM6 cascode cascode cascode_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half a cascode at half the current
XM7 cascode drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit, 1 uA

* core, 1 and 48 small emitters
* The 0.68 um emitter makes about a tenth of the 3.4 um one's flicker voltage at
* these base currents, a figure that rests on the kit's af of 1.61 alone. The
* ratio of 48 doubles delta V_BE, which halves the gain from the amplifier's
* input to the tap.
XQ1 vss vss core_a sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ9 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ10 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ11 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ12 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ13 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ14 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ15 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ16 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ17 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ18 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ19 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ20 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ21 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ22 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ23 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ24 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ25 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ26 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ27 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ28 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ29 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ30 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ31 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ32 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ33 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ34 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ35 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ36 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ37 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ38 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ39 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ40 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ41 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ42 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ43 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ44 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ45 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ46 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ47 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ48 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ49 vss vss emitter_b sky130_fd_pr__pnp_05v5_W0p68L0p68
XR2 core_b emitter_b vss sky130_fd_pr__res_high_po w=1.41 l=590 $ 134 k, 0.75 uA PTAT, puts the bow of vp near 35 C

* split V_BE resistors, amplifier taps at 0.8 V_BE
* The higher tap lowers the gain from the input noise to the tap and leaves the
* pair room above the stacked mirror when hot; ss, -20 C still leaves the tail 0.23 V.
XR3 core_a tap_a vss sky130_fd_pr__res_high_po w=1.41 l=567 $ 128 k
XR4 tap_a vss vss sky130_fd_pr__res_high_po w=1.41 l=2269 $ 512 k
XR5 core_b tap_b vss sky130_fd_pr__res_high_po w=1.41 l=567 $ 128 k
XR6 tap_b vss vss sky130_fd_pr__res_high_po w=1.41 l=2269 $ 512 k

* amplifier
* The tail has its own low-Vt diode because a copy of the core mirror leaves
* it in triode at ss, -20 C and 1.62 V, where its supply ripple reaches the tap.
XM8 amp_tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 uA tail, 0.1 V saturation
XM45 tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ tail diode
XM46 tail_bias drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM47 tail_bias drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
* The pair's well sits on its tail. On vdd its gate-to-well capacitance would
* carry every supply edge into the taps, whose source resistances differ.
XM9 amp_mirror tap_a amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 960 um2 for 0.5 mV sigma
XM10 amplifier_out tap_b amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=48 l=20 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 960 um2 for 0.5 mV sigma
* mirror, three in series
* A length of 60 um lowers the mirror's gm against the pair's, and its flicker
* noise at the input goes down with the square of the length.
XM11 amp_mirror amp_mirror mirror_a1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top of the stack
XM54 mirror_a1 amp_mirror mirror_a2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack
XM55 mirror_a2 amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack
XM12 amplifier_out amp_mirror mirror_b1 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ top of the stack
XM56 mirror_b1 amp_mirror mirror_b2 vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack
XM57 mirror_b2 amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack
* compensation
* The resistor puts a zero near the 47 kHz crossover. Without it the loop rings
* after a supply edge and the tap undershoots by 0.25 mV. The ratio of 48 doubled
* the loop's gain, so the capacitance went from 9 to 27 units.
XRdamp amplifier_out damping vss sky130_fd_pr__res_high_po w=1.41 l=80 $ 18 k, zero near the crossover of the larger capacitance
* PMOS in accumulation, well on vss, about 3.4 pF each
XM39 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM40 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM41 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM42 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM43 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM44 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM51 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM52 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM53 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM58 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM59 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM60 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM61 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM62 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM63 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM64 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM65 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM66 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM67 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM68 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM69 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM70 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM71 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM72 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM73 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM74 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole
XM75 vss damping vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ dominant pole

* master sink
* Its drain sits near 0.2 V at ss, -20 C and 1.62 V, and the I/V amplifier leaves
* its sinks 0.14 V. Every sink is wide enough for weak inversion to stay saturated there.
XM13 gate drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM14 gate drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit

* start-up
* While core_a is below an NMOS threshold the weak pull-up holds start high and
* the kick device charges the amplifier output. Once the diodes conduct, the sense device
* takes start low and the kick device is off for good.
* The pull-up is four l=15 devices in series, because the kit's model of a
* w=0.42 l=20 PMOS fails its parameter check at the ss corner.
XM15 start vss pull_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, 0.28 uA at ff, 85 C, 1.98 V
XM38 pull_up vss pull_up2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
XM48 pull_up2 vss pull_up3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
XM49 pull_up3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
XM16 start core_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense, on at 0.45 V
XM17 start_bar start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XM18 start_bar start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XM19 amplifier_out start_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ kick, a few uA into the 27 capacitor units

* output mirror, 4 uA
XM20 mirror_out1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, strong inversion for 0.4 % sigma
XM21 mirror_out2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2, strong inversion for 0.4 % sigma
XM22 tap_narrow cascode mirror_out1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core cascode
XM23 tap_narrow cascode mirror_out2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ core cascode

* output string, 15 and 4 units for 0.600 and 0.760 V
XR7 tap_narrow string1 vss sky130_fd_pr__res_high_po w=1.41 l=44.55 $ unit, 10.5 k
XR8 string1 string2 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR9 string2 string3 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR10 string3 tap_wide vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR11 tap_wide string5 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR12 string5 string6 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR13 string6 string7 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR14 string7 string8 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR15 string8 string9 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR16 string9 string10 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR17 string10 string11 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR18 string11 string12 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR19 string12 string13 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR20 string13 string14 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR21 string14 string15 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR22 string15 string16 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR23 string16 string17 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR24 string17 string18 vss sky130_fd_pr__res_high_po w=1.41 l=44.55
XR25 string18 vss vss sky130_fd_pr__res_high_po w=1.41 l=44.55

* range input buffer
XM24 wide_bar wide_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM25 wide_bar wide_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
XM26 wide_on wide_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM27 wide_on wide_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced

* tap select, no DC current
XM28 tap_wide wide_on vp_tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, on at 0.76 V and 1.62 V
XM29 tap_wide wide_bar vp_tap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps when hot
XM30 tap_narrow wide_bar vp_tap vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt, on at 0.76 V and 1.62 V
XM31 tap_narrow wide_on vp_tap vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps when hot
XC5 vp_tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling to vss
XC6 vp_tap vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decoupling to vss

* bias sinks, 2 uA each
XM32 ibias_buf drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM33 ibias_buf drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM34 ibias_iv drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM35 ibias_iv drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM36 ibias_cmp drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XM37 ibias_cmp drive vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
.ends
