* Bandgap, buffer and DAC core into the driver's load, with the comparator's bias as its load
Xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
Xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
Xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
Vsettling settling 0 0
Xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search_dac wide_q vref fanref_dac_core
Cvref vref 0 100p

* the comparator's bias input, as the bandgap sees it
XMbias_load bias_load bias_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vbias_load bias_load ibias_cmp 0
