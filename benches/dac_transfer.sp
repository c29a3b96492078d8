Fanref DAC levels of every code with search high and low
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.param wide=1
.param vp_nominal={wide ? 0.600 : 0.760}

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

vsupply vdd 0 {vdd}
vnominal nominal 0 {vp_nominal}

* code bits from a swept code value, through the controller's output resistance
vcode code_value 0 0
bcode7 code7_source 0 v={vdd}*(floor((v(code_value)+0.25)/128) - 2*floor((v(code_value)+0.25)/256))
bcode6 code6_source 0 v={vdd}*(floor((v(code_value)+0.25)/64) - 2*floor((v(code_value)+0.25)/128))
bcode5 code5_source 0 v={vdd}*(floor((v(code_value)+0.25)/32) - 2*floor((v(code_value)+0.25)/64))
bcode4 code4_source 0 v={vdd}*(floor((v(code_value)+0.25)/16) - 2*floor((v(code_value)+0.25)/32))
bcode3 code3_source 0 v={vdd}*(floor((v(code_value)+0.25)/8) - 2*floor((v(code_value)+0.25)/16))
bcode2 code2_source 0 v={vdd}*(floor((v(code_value)+0.25)/4) - 2*floor((v(code_value)+0.25)/8))
bcode1 code1_source 0 v={vdd}*(floor((v(code_value)+0.25)/2) - 2*floor((v(code_value)+0.25)/4))
bcode0 code0_source 0 v={vdd}*(floor((v(code_value)+0.25)/1) - 2*floor((v(code_value)+0.25)/2))
vsearch search_source 0 {vdd}
vwide wide_source 0 {wide*vdd}
vsettling settling 0 0
rcode7 code7_source code7 1k
rcode6 code6_source code6 1k
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
rsearch search_source search 1k
rwide wide_source wide_q 1k

* reference path as in the top level
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_tap vp_tap 0 20f
cwire_vp vp 0 50f
cload vref 0 100p

.control
* Each sweep starts from the solution of the code before, so a sweep that
* falls into a false state stays there. The post script checks vp at every code.
save v(vref) v(vp) v(vp_tap) v(nominal)
dc vcode 0 255 1
wrdata levels_search_high.txt v(vref) v(vp) v(vp_tap) v(nominal)
alter vsearch dc = 0
dc vcode 0 255 1
wrdata levels_search_low.txt v(vref) v(vp) v(vp_tap) v(nominal)
.endc
.end
