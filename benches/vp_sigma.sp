vp_sigma: vp against its nominal tap under mismatch, with its supply rejection at 217 Hz
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.param wide=1

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

* mid code 128, driven as the controller's output cells would
* The high bits ride on the supply in the AC run, like a driver on the rippled vdd.
vsupply vdd 0 dc {vdd} ac 1
vcode7 code7_source 0 dc {vdd} ac 1
vcode_low code_low_source 0 0
vsearch search_source 0 0
vwide wide_source 0 dc {wide*vdd} ac {wide}
vsettling settling 0 0
rcode7 code7_source code7 1k
rcode6 code_low_source code6 1k
rcode5 code_low_source code5 1k
rcode4 code_low_source code4 1k
rcode3 code_low_source code3 1k
rcode2 code_low_source code2 1k
rcode1 code_low_source code1 1k
rcode0 code_low_source code0 1k
rsearch search_source search 1k
rwide wide_source wide_q 1k

* nominal tap for the range
vnominal nominal 0 {0.760 - 0.160*wide}

* bandgap and buffer into the DAC core
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_tap vp_tap 0 20f
cwire_vp vp 0 50f
cload vref 0 100p

.control
save vp vp_tap nominal vref xbandgap.xcore.tap_a xbandgap.xcore.tap_b
op

* A DC solve of this path once settled with vp near 1.21 V. Such a point voids the run.
let buffer_error = abs(v(vp) - v(vp_tap))
let tap_error = abs(v(vp_tap)/v(nominal) - 1)
if (buffer_error > 0.01) | (tap_error > 0.1)
  echo "error: vp settled at $&v(vp) V with the tap at $&v(vp_tap) V, a false operating point"
  quit 1
end

let error = (v(vp) - v(nominal))/v(nominal)*100
let tap_error = (v(vp_tap) - v(nominal))/v(nominal)*100
let buffer_offset = (v(vp) - v(vp_tap))*1000
let amplifier_offset = (v(xbandgap.xcore.tap_a) - v(xbandgap.xcore.tap_b))*1000
echo "vp_error_pct = $&error"
echo "tap_error_pct = $&tap_error"
echo "buffer_offset_mv = $&buffer_offset"
echo "bandgap_offset_mv = $&amplifier_offset"

* supply rejection of the tap, vp and vref
ac lin 1 217 217
let vp_psrr = -db(v(vp))
let tap_psrr = -db(v(vp_tap))
let vref_psrr = -db(v(vref))
echo "vp_psrr_db = $&vp_psrr"
echo "tap_psrr_db = $&tap_psrr"
echo "vref_psrr_db = $&vref_psrr"
.endc
.end
