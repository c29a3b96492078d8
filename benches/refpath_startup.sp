Fanref reference path start-up: bandgap, buffer and DAC core from a supply ramp
.param ramp_us=10 forced=0
.param ramp={ramp_us*1u}
.param release={ramp + 20u}
.param stop={release + 300u}

* parameter domains
.csparam forced_given={forced}
.control
if abs(forced_given) gt 1e-9 and abs(forced_given - 1) gt 1e-9
  echo "forced = $&forced_given is outside its domain, 0 or 1"
  quit 1
end
.endc

.tran 50n {stop} 0 200n

* supply ramp through a small source resistance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 2

* A DC solve of this path once settled with vp at 1.21 V. With forced=1 the tap
* and vp are held there from the start until 20 us after the ramp, so the path
* must find its way back from that state.
vforce force 0 1.21
vhold hold 0 pwl(0 {forced} {release} {forced} {release + 10n} 0)
shold_tap force vp_tap hold 0 hold_switch
shold_vp force vp hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=10 roff=1e15)

* controller outputs at code 44, search high, wide range, driven from the ramped supply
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

* filter shorted until the settle wait of 16 clocks (57 us) after release ends
vsettle_gate settle_gate 0 pwl(0 1 {release + 57u} 1 {release + 57.01u} 0)
bsettling settling 0 v=v(vdd)*v(settle_gate)

* reference path as in the top level, the comparator's bias as its load
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_tap vp_tap 0 20f
cwire_vp vp 0 50f
cload vref 0 100p

.control
save v(vp) v(vp_tap) v(vref) v(vdd)
run
meas tran vp_peak max v(vp)
let last = length(v(vp)) - 1
let vp_error_pct = (v(vp)[last]/0.600 - 1)*100
let buffer_offset_mv = (v(vp)[last] - v(vp_tap)[last])*1000
echo "vp_error_pct = $&vp_error_pct"
echo "buffer_offset_mv = $&buffer_offset_mv"
let vref_end = v(vref)[last]
echo "vref_end = $&vref_end"
.endc
.end
