* Search comparator: PMOS preamplifier with a switched guard, StrongARM latch on the falling clock edge, SR latch
.subckt fanref_comparator vdd vss vdiv vref clk search guard ibias below

* clock, search and guard drivers
XM1 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM2 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
XM3 search_bar search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM4 search_bar search vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
XM5 search_on search_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM6 search_on search_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced
XM51 guard_bar guard vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM52 guard_bar guard vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, balanced

* strobe, low while clk is low and searching
XM7 strobe clk_bar strobe_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair, drives five gates
XM8 strobe_stack search_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
XM9 strobe clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset edge
XM10 strobe search_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds reset when off

* bias from ibias
XM11 ibias search_bar bias bias sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the bias path when off, low Vt with its own well for drive at ss
XM12 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA diode, low Vt to leave the sink headroom
XM13 bias search_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-up when off

* bias dump when off
* The bandgap's sink keeps its current and its drain voltage when the comparator powers
* down. Cut off, the sink fell into triode, and its gate-drain charge kicked the bandgap's
* shared sink gate, which pulled vp 44 mV low for about 6 us after done.
XM55 ibias search_on bias_dump bias_dump sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closes when off, as XM11
XM56 bias_dump bias_dump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the XM12 diode

* first stage, 4 uA
XM14 tail1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XM15 tail1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XM16 first_div vdiv tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32 $ 150 um2 for 1.25 mV sigma
XM17 first_ref vref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=150 l=1 nf=6 ad=21.75 as=29 pd=151.74 ps=202.32 $ 150 um2 for 1.25 mV sigma
XR1 first_div div_foot vss sky130_fd_pr__res_high_po w=0.69 l=530 $ 250 k, 0.5 V drop
XR2 first_ref ref_foot vss sky130_fd_pr__res_high_po w=0.69 l=530 $ 250 k, 0.5 V drop

* guard
* While guard is high XM53 opens and XR5 adds 1.4 % to the vdiv side's load. Referred to the input
* that is 1.4 % of Id/gm of the pair, which weak inversion holds at 50 to 59 mV over corners.
XR5 div_foot vss vss sky130_fd_pr__res_high_po w=0.69 l=5.6 $ 3.5 k for 0.65 mV, so 3 sigma low stays above 0.45 mV
XR6 ref_foot vss vss sky130_fd_pr__res_high_po w=0.69 l=5.6 $ matches XR5
XM53 div_foot guard_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 200 ohm, 6 % of XR5
XM54 ref_foot vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, matches XM53

* second stage, 4 uA
XM18 tail2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XM19 tail2 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XM20 second_div first_div tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 40 um2, 2.4 mV over the first gain
XM21 second_ref first_ref tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 40 um2, 2.4 mV over the first gain
XR3 second_div vss vss sky130_fd_pr__res_high_po w=0.69 l=530 $ 250 k, 0.5 V drop
XR4 second_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=530 $ 250 k, 0.5 V drop
XC1 second_div vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, damps the latch kick
XC2 second_ref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, damps the latch kick

* StrongARM latch, evaluates while strobe is low
* XM24 is made wider than XM23 on purpose. Below about 1.45 V the bandgap drops out, its bias
* currents rise and the preamplifier saturates, so both second-stage outputs sit at vss. The latch
* must then read not below, or a reset released on a slow supply steps the code on noise. Through
* the preamplifier gain the imbalance is about 0.1 mV at the input.
XM22 latch_tail strobe vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch
XM23 arm_below second_ref latch_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6 mV over the preamplifier gain
XM24 arm_above second_div latch_tail vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 10 % wider, so a silent preamplifier reads not below
XM25 out_below out_above arm_below vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XM26 out_above out_below arm_above vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XM27 out_below out_above vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM28 out_above out_below vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM29 arm_below strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM30 arm_above strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM31 out_below strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XM32 out_above strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset

* matched buffers, the set side gated by ready
XM33 set_bar out_below set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked, same gate load as XM35
XM57 set_stack ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked
XM34 set_bar out_below vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the latch
XM58 set_bar ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM35 reset_bar out_above reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XM33
XM69 reset_stack vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, matches XM57
XM36 reset_bar out_above vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the latch

* SR latch, held = 1 after vref < vdiv
XM37 held set_bar held_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked
XM38 held_stack held_bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked
XM39 held set_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM40 held held_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM41 held_bar reset_bar held_bar_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ NAND of three, stacked
XM42 held_bar_stack held held_bar_ready vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ NAND of three, stacked
XM59 held_bar_ready ready vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=2.84 ps=2.84 $ NAND of three, stacked
XM43 held_bar reset_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM44 held_bar held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM60 held_bar ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND

* ready
* Below about 1.45 V the bandgap's bias currents rise about five times, the first-stage
* outputs ride up to the tail, and the second stage is cut off, so the latch decides on
* its own mismatch (29 of 50 samples read below at 1.40 V). Both first-stage outputs
* high marks that state. Ready then holds the SR latch at not below. In a decision at
* least one output sits at or below its balance level of about 0.5 V.
XM61 silent_sense first_div silent_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near 0.85 V against the pull-up
XM62 silent_stack first_ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips near 0.85 V against the pull-up
XM63 silent_sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA pull-up, apart from the bias, which rises in that state
XM64 silent silent_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM65 silent silent_sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XM66 ready silent vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM67 ready silent vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* output, low while powered down
XM45 below_bar held below_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked
XM46 below_stack search_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stacked
XM47 below_bar held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM48 below_bar search_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND
XM49 below below_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wire to the controller
XM50 below below_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wire to the controller
.ends
