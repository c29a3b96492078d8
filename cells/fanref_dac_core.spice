* fanref DAC core: R-2R current ladder, leg and range switches, I/V amplifier
.subckt fanref_dac_core vdd vss vp ibias code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref

* quiet rail for the switch drivers
* The on switches' gates couple a supply edge straight into the summing node
* (about 0.2 mV at Vref for a 200 mV, 5 us edge). The gates draw no DC current,
* so their drivers run from vdd through 600 k of poly and a MOS capacitor, about
* 15 us. The rail has charged long before the reset is released.
XRrail_a vdd rail_1 vss sky130_fd_pr__res_high_po w=0.69 l=425 $ 200 k, holds its value over corners
XRrail_b rail_1 rail_2 vss sky130_fd_pr__res_high_po w=0.69 l=425 $ in series
XRrail_c rail_2 vdd_switch vss sky130_fd_pr__res_high_po w=0.69 l=425 $ in series
XCrail vss vdd_switch vss vss sky130_fd_pr__nfet_01v8 w=160 l=20 nf=8 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 3200 um2, 25 pF to vss

* input drivers
XMcode7_bar_n code7_bar code7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dump gate
XMcode7_bar_p code7_bar code7 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMcode7_on_n code7_on code7_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sum gate
XMcode7_on_p code7_on code7_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges

XMcode6_bar_n code6_bar code6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dump gate
XMcode6_bar_p code6_bar code6 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMcode6_on_n code6_on code6_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sum gate
XMcode6_on_p code6_on code6_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges

XMcode5_bar_n code5_bar code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dump gate
XMcode5_bar_p code5_bar code5 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMcode5_on_n code5_on code5_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sum gate
XMcode5_on_p code5_on code5_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges

* bits 4 to 0 and search, minimum size
* Their switches are 20 um wide at most (bit 4), so minimum-length inverters
* with a 0.42 um NMOS and a 1 um PMOS turn them over well inside half a clock.
XMcode4_bar_n code4_bar code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode4_bar_p code4_bar code4 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcode4_on_n code4_on code4_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode4_on_p code4_on code4_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMcode3_bar_n code3_bar code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode3_bar_p code3_bar code3 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcode3_on_n code3_on code3_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode3_on_p code3_on code3_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMcode2_bar_n code2_bar code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode2_bar_p code2_bar code2 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcode2_on_n code2_on code2_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode2_on_p code2_on code2_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMcode1_bar_n code1_bar code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode1_bar_p code1_bar code1 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcode1_on_n code1_on code1_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode1_on_p code1_on code1_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMcode0_bar_n code0_bar code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode0_bar_p code0_bar code0 vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcode0_on_n code0_on code0_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcode0_on_p code0_on code0_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMsearch_bar_n search_bar search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsearch_bar_p search_bar search vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsearch_on_n search_on search_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsearch_on_p search_on search_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range select
XMwide_q_bar_n wide_q_bar wide_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dump gate
XMwide_q_bar_p wide_q_bar wide_q vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced edges
XMwide_q_on_n wide_q_on wide_q_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the sum gate
XMwide_q_on_p wide_q_on wide_q_bar vdd_switch vdd_switch sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ balanced edges

* ladder, reference end on vss
XRseries7 vss node6 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries6 node6 node5 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries5 node5 node4 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries4 node4 node3 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries3 node3 node2 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries2 node2 node1 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries1 node1 node0 vss sky130_fd_pr__res_high_po_1p41 l=173
XRseries0 node0 node_half vss sky130_fd_pr__res_high_po_1p41 l=173

* legs, two units each
XRleg7_a vss mid7 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg7_b mid7 leg7 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg6_a node6 mid6 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg6_b mid6 leg6 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg5_a node5 mid5 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg5_b mid5 leg5 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg4_a node4 mid4 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg4_b mid4 leg4 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg3_a node3 mid3 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg3_b mid3 leg3 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg2_a node2 mid2 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg2_b mid2 leg2 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg1_a node1 mid1 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg1_b mid1 leg1 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg0_a node0 mid0 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg0_b mid0 leg0 vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg_search_a node_half midsearch vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg_search_b midsearch leg_search vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg_end_a node_half midend vss sky130_fd_pr__res_high_po_1p41 l=173
XRleg_end_b midend leg_end vss sky130_fd_pr__res_high_po_1p41 l=173

* leg switches
* Widths halve from leg to leg, so every switch drops the same voltage and the
* drop only scales the ladder current instead of bending the code steps.
XMsum7 sum code7_on leg7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ 35 ohm at ss, -20 C, 1.62 V
XMdump7 vp code7_bar leg7 vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ matches the sum side
XMsum6 sum code6_on leg6 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ half the width above
XMdump6 vp code6_bar leg6 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matches the sum side
XMsum5 sum code5_on leg5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ half the width above
XMdump5 vp code5_bar leg5 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matches the sum side
XMsum4 sum code4_on leg4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ half the width above
XMdump4 vp code4_bar leg4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ matches the sum side
XMsum3 sum code3_on leg3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half the width above
XMdump3 vp code3_bar leg3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the sum side
XMsum2 sum code2_on leg2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half the width above
XMdump2 vp code2_bar leg2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the sum side
XMsum1 sum code1_on leg1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half the width above
XMdump1 vp code1_bar leg1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the sum side
XMsum0 sum code0_on leg0 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half the width above
XMdump0 vp code0_bar leg0 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches the sum side
XMsum_search sum search_on leg_search vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ same drop as the others
XMdump_search vp search_bar leg_search vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ matches the sum side
XMend vp vdd_switch leg_end vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ always on, matches the search leg

* feedback resistors, k = 5/6 wide and 3/8 narrow
XRwide_1 top_wide wide_mid vss sky130_fd_pr__res_high_po_1p41 l=173
XRwide_2 top_wide wide_mid vss sky130_fd_pr__res_high_po_1p41 l=173
XRwide_3 wide_mid sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRwide_4 wide_mid sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRwide_5 wide_mid sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRnarrow_1 top_narrow sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRnarrow_2 top_narrow sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRnarrow_3 top_narrow narrow_mid vss sky130_fd_pr__res_high_po_1p41 l=173
XRnarrow_4 narrow_mid sum vss sky130_fd_pr__res_high_po_1p41 l=173
XRnarrow_5 narrow_mid sum vss sky130_fd_pr__res_high_po_1p41 l=173
XCwide top_wide sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.9 of the summing node
XCnarrow top_narrow sum sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.9 of the summing node

* range switches
* The force switch sits inside the loop and the sense switch carries no DC
* current, so neither appears in vref. The PMOS wells sit on out and vref,
* never on the top node, whose idle copy floats near vp and would forward-bias them.
XMforce_wide_n out wide_q_on top_wide vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 230 ohm worst with the PMOS
XMforce_wide_p out wide_q_bar top_wide out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ well on the driven side
XMsense_wide_n vref wide_q_on top_wide vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 470 ohm worst with the PMOS
XMsense_wide_p vref wide_q_bar top_wide vref sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ well on the output side
XMforce_narrow_n out wide_q_bar top_narrow vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 230 ohm worst with the PMOS
XMforce_narrow_p out wide_q_on top_narrow out sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ well on the driven side
XMsense_narrow_n vref wide_q_bar top_narrow vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 470 ohm worst with the PMOS
XMsense_narrow_p vref wide_q_on top_narrow vref sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ well on the output side

* amplifier
* The series resistor is the break point of the loop-gain probe in the iv_loop testbench.
XRgate sum sum_gate vss sky130_fd_pr__res_high_po_1p41 l=8 $ 2 k, under the pair's noise
Xamp vdd vss vp sum_gate out ibias fanref_iv_amp

.ends fanref_dac_core
