Fanref reference path: DC homotopy from vp and the tap held at 1.21 V

* The tap, the filtered tap and vp are pulled toward 1.21 V by a conductance that the DC sweep
* lowers from 1 S to 1 pS. Each point starts from the one before, so the sweep
* follows the state the path holds at 1.21 V for as long as that state exists.
vctl ctl 0 0
vforce force 0 1.21
bpull_tap force vp_tap i = (v(force) - v(vp_tap)) * pow(10, -12 * v(ctl))
bpull_filtered force vp_filtered i = (v(force) - v(vp_filtered)) * pow(10, -12 * v(ctl))
bpull_vp force vp i = (v(force) - v(vp)) * pow(10, -12 * v(ctl))

* supply and controller outputs at code 44, search high, wide range
vsupply vdd 0 {vdd}
rcode7 0 code7 1k
rcode6 0 code6 1k
rcode5 vdd code5 1k
rcode4 0 code4 1k
rcode3 vdd code3 1k
rcode2 vdd code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k
rsearch vdd search 1k
rwide vdd wide_q 1k
vsettling settling 0 0

* reference path as in the top level, the comparator's bias as its load
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload vref 0 100p

.control
save v(vp) v(vp_tap) v(ctl)
dc vctl 0 1 0.002
let last = length(v(vp)) - 1
let vp_start = v(vp)[0]
let vp_end = v(vp)[last]
let vp_tap_end = v(vp_tap)[last]
let vp_error_pct = (vp_end/0.600 - 1)*100
echo "vp_start = $&vp_start"
echo "vp_end = $&vp_end"
echo "vp_tap_end = $&vp_tap_end"
echo "vp_error_pct = $&vp_error_pct"
.endc
.end
