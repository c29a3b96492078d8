Fanref Vref settling after a one-code step with search high, into 100 pF and the comparator
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.include ../cells/fanref_iv_amp.spice
.include ../cells/fanref_dac_core.spice
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.8 wide=1 code=154
.param step=5u

* parameter domains
.csparam wide_given={wide}
.csparam code_given={code}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
if abs(code_given - floor(code_given + 0.5)) gt 1e-9 or code_given lt 0.5 or code_given gt 255.5
  echo "code = $&code_given is outside its domain, a whole number from 1 to 255 (the step comes from code-1)"
  quit 1
end
.endc

* bits before and after the step from code-1 to code
.param from={code-1}
.param before7={floor(from/128)-2*floor(from/256)} after7={floor(code/128)-2*floor(code/256)}
.param before6={floor(from/64)-2*floor(from/128)} after6={floor(code/64)-2*floor(code/128)}
.param before5={floor(from/32)-2*floor(from/64)} after5={floor(code/32)-2*floor(code/64)}
.param before4={floor(from/16)-2*floor(from/32)} after4={floor(code/16)-2*floor(code/32)}
.param before3={floor(from/8)-2*floor(from/16)} after3={floor(code/8)-2*floor(code/16)}
.param before2={floor(from/4)-2*floor(from/8)} after2={floor(code/4)-2*floor(code/8)}
.param before1={floor(from/2)-2*floor(from/4)} after1={floor(code/2)-2*floor(code/4)}
.param before0={from-2*floor(from/2)} after0={code-2*floor(code/2)}

* The numerical tolerance must resolve a few percent of one LSB (1.1 mV narrow) on a 1 V node.
.options reltol=1e-6 vntol=1e-9 abstol=1e-14

vsupply vdd 0 {vdd}

* controller outputs through their output resistance, 2 ns edges
vcode7 code7_source 0 pwl(0 {before7*vdd} {step} {before7*vdd} {step+2n} {after7*vdd})
vcode6 code6_source 0 pwl(0 {before6*vdd} {step} {before6*vdd} {step+2n} {after6*vdd})
vcode5 code5_source 0 pwl(0 {before5*vdd} {step} {before5*vdd} {step+2n} {after5*vdd})
vcode4 code4_source 0 pwl(0 {before4*vdd} {step} {before4*vdd} {step+2n} {after4*vdd})
vcode3 code3_source 0 pwl(0 {before3*vdd} {step} {before3*vdd} {step+2n} {after3*vdd})
vcode2 code2_source 0 pwl(0 {before2*vdd} {step} {before2*vdd} {step+2n} {after2*vdd})
vcode1 code1_source 0 pwl(0 {before1*vdd} {step} {before1*vdd} {step+2n} {after1*vdd})
vcode0 code0_source 0 pwl(0 {before0*vdd} {step} {before0*vdd} {step+2n} {after0*vdd})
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

* The clock stays high, so no latch kickback rides on the step.
vclock clock_source 0 {vdd}
rclock clock_source clk 200

xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
cload vref 0 100p
xdivider vdd 0 search vdiv fanref_divider
xcomparator vdd 0 vdiv vref clk search guard ibias_cmp below fanref_comparator
cwire_vdiv vdiv 0 20f
cwire_below below 0 10f

.control
save v(vref) v(vdd) v(wide_q) v(vp) v(vp_tap)
op
let supply = v(vdd)
let range = v(wide_q)/supply
echo "fig supply = $&supply"
echo "fig range = $&range"
echo "fig vp = $&v(vp)"
echo "fig vp_tap = $&v(vp_tap)"
tran 10n 20u 0 50n
write dac_step.raw v(vref)
.endc
.end
