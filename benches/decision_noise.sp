Fanref noise at the comparator's decision: divider, comparator preamplifier and Vref path
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.include ../cells/fanref_iv_amp.spice
.include ../cells/fanref_dac_core.spice
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.8 wide=1 code=154

* code bits
.param bit7={floor(code/128)-2*floor(code/256)}
.param bit6={floor(code/64)-2*floor(code/128)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

vsupply vdd 0 dc {vdd} ac 1

* controller outputs through their output resistance, searching, guard low
vcode7 code7_source 0 {bit7*vdd}
vcode6 code6_source 0 {bit6*vdd}
vcode5 code5_source 0 {bit5*vdd}
vcode4 code4_source 0 {bit4*vdd}
vcode3 code3_source 0 {bit3*vdd}
vcode2 code2_source 0 {bit2*vdd}
vcode1 code1_source 0 {bit1*vdd}
vcode0 code0_source 0 {bit0*vdd}
vsearch search_source 0 {vdd}
vguard guard_source 0 0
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
rguard guard_source guard 1k
rwide wide_source wide_q 1k

* The clock stays high, so the latch sits in reset with its input pair off, as
* in the half period that ends in the decision.
vclock clock_source 0 {vdd}
rclock clock_source clk 200

* search path: Vref and vdiv into the comparator
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
cload vref 0 100p
xdivider vdd 0 search vdiv fanref_divider
xcomparator vdd 0 vdiv vref clk search guard ibias_cmp below fanref_comparator
cwire_vdiv vdiv 0 20f
cwire_below below 0 10f

* comparator copy for its own noise, with its own bandgap for the bias
* Its inputs see the divider's 250 kOhm and 5 pF and Vref's 100 pF through
* noiseless resistors, so only the comparator's devices make noise at its output.
xbandgap_alone vdd 0 wide_q vp_tap_alone ibias_buf_alone ibias_iv_alone ibias_alone fanref_bandgap
xmbuf_load ibias_buf_alone ibias_buf_alone vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmiv_load ibias_iv_alone ibias_iv_alone vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdiv_alone div_source 0 {vdd/2}
rdiv_alone div_source vdiv_alone 250k noisy=0
xcdiv_alone vdiv_alone 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cwire_vdiv_alone vdiv_alone 0 20f
vref_alone_source ref_source 0 dc {vdd/2} ac 1
rref_alone ref_source vref_alone 1k noisy=0
cload_alone vref_alone 0 100p
xcomparator_alone vdd 0 vdiv_alone vref_alone clk search guard ibias_alone below_alone fanref_comparator
cwire_below_alone below_alone 0 10f

.control
* Spectra are read in V/sqrt(Hz).
unset sqrnoise

op
let supply = v(vdd)
let range = v(wide_q)/supply
echo "fig supply = $&supply"
echo "fig range = $&range"
echo "fig vp = $&v(vp)"
echo "fig vp_tap = $&v(vp_tap)"
echo "fig vref = $&v(vref)"
echo "fig vdiv = $&v(vdiv)"
echo "fig strobe = $&v(xcomparator_alone.strobe)"

* The comparator copy is symmetric without mismatch, so it balances with both
* inputs at vdd/2. The spread shows that it does.
let spread = v(xcomparator_alone.second_div) - v(xcomparator_alone.second_ref)
echo "fig spread = $&spread"

noise v(xcomparator_alone.second_div, xcomparator_alone.second_ref) vref_alone_source dec 20 20 1g
setplot noise1
write noise_comparator.raw onoise_spectrum inoise_spectrum
noise v(vdiv) vsupply dec 20 20 1g
setplot noise3
write noise_divider.raw onoise_spectrum
noise v(vref) vsupply dec 20 20 1g
setplot noise5
write noise_vref.raw onoise_spectrum
.endc
.end
