* fanref I/V amplifier: two-stage Miller, low-Vt PMOS input pair, cascoded output source
.subckt fanref_iv_amp vdd vss inp inn out ibias

* bias from the 2 uA sink
XMbias bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 uA in two units, 0.10 V saturation at ss, -20 C
* Drop across this resistor sets the cascode gate, about 0.25 V below the diode, from the same 2 uA.
* Its body sits on vdd (poly over an n-well on vdd). On vss its 75 fF would draw
* current from the diode on every supply edge, and the 22-fold mirror would
* pass that on to the output stage as a kick that Vref takes a microsecond to lose.
XRcascode bias_p ibias vdd sky130_fd_pr__res_high_po w=1.41 l=540 $ 120 k, 0.24 V

* first stage, 2 uA
XMtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as the diode, 60 mV above saturation at ss, -20 C, 1.62 V, narrow
XMinn first_diode inn tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 100 um2 for 1.5 mV sigma
XMinp first_out inp tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 100 um2 for 1.5 mV sigma
XMload_diode first_diode first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 128 um2, long for low gm and flicker noise
XMload_out first_out first_diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 128 um2, long for low gm and flicker noise

* second stage, 44 uA from a cascoded source
XMsource source bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=176 l=2 nf=44 ad=25.52 as=26.68 pd=188.76 ps=197.4 $ 44 units
XMcascode out ibias source vdd sky130_fd_pr__pfet_01v8 w=88 l=0.5 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ isolates out from vdd
XMdrive out first_out vss vss sky130_fd_pr__nfet_01v8 w=88 l=1 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 $ load current density, 1 mS
XRzero first_out zero vss sky130_fd_pr__res_high_po w=1.41 l=4 $ moves the zero toward 1/gm
XCmiller zero out sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

.ends fanref_iv_amp
