Fanref Vref and vdiv responses to both edges of a supply dip, frozen analog path
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.include ../cells/fanref_iv_amp.spice
.include ../cells/fanref_dac_core.spice
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.98 wide=1 code=200
.param period=3.5714u
.param vp_nominal={wide ? 0.600 : 0.760}

* parameter domains
.csparam wide_given={wide}
.csparam code_given={code}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
if abs(code_given - floor(code_given + 0.5)) gt 1e-9 or code_given lt -0.5 or code_given gt 255.5
  echo "code = $&code_given is outside its domain, a whole number from 0 to 255"
  quit 1
end
.endc

* As in dip_edges, each response is the disturbed copy less its twin, and both
* share every time step.
* The 1 TOhm shunts help the operating point converge and hang equally on both copies.
.options reltol=1e-4 abstol=1e-14 vntol=1e-9 rshunt=1e12
.param rise_start=10u
.param fall_start=45u
.param edge=5u

* The vp buffer's operating point fails without a hint, and a failed operating
* point becomes a transient one whose start-up is still ringing at the edge or
* has settled away from the tap. The buffer's inner nodes need a hint too.
.nodeset v(vp_tap_edge)={vp_nominal} v(vp_tap_twin)={vp_nominal} v(vp_edge)={vp_nominal} v(vp_twin)={vp_nominal}
.nodeset v(vp_filtered_edge)={vp_nominal} v(vp_filtered_twin)={vp_nominal}
.nodeset v(xbuffer_edge.xamplifier.first)={vdd - 0.9} v(xbuffer_twin.xamplifier.first)={vdd - 0.7}
.nodeset v(xbuffer_edge.xamplifier.first_source)=0.6 v(xbuffer_twin.xamplifier.first_source)=0.6
.nodeset v(xbuffer_edge.xamplifier.mirror_source)=0.6 v(xbuffer_twin.xamplifier.mirror_source)=0.6

* disturbed copy: operating point at the dip's bottom, a rising edge to the peak, then a falling one
vsupply_edge supply_edge 0 pwl 0 {vdd - 0.2} {rise_start} {vdd - 0.2} {rise_start + edge} {vdd}
+ {fall_start} {vdd} {fall_start + edge} {vdd - 0.2}
rsupply_edge supply_edge vdd_edge 0.5
* twin at the peak all along
vsupply_twin supply_twin 0 {vdd}
rsupply_twin supply_twin vdd_twin 0.5

* controller outputs through their output resistance
vcode7 code7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vsearch search 0 {vdd}
vwide wide 0 {wide*vdd}
* The filter is shorted for the operating points and opens 1 us into the
* transient, as after the settle wait, so its high-impedance node starts at the
* tap. With the filter open the operating point did not find it at every corner.
vsettling settling 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
vclock clock_source 0 pulse 0 {vdd} 0 2n 2n {period/2-2n} {period}

* disturbed copy
rcode7_edge code7 code7_edge 1k
rcode6_edge code6 code6_edge 1k
rcode5_edge code5 code5_edge 1k
rcode4_edge code4 code4_edge 1k
rcode3_edge code3 code3_edge 1k
rcode2_edge code2 code2_edge 1k
rcode1_edge code1 code1_edge 1k
rcode0_edge code0 code0_edge 1k
rsearch_edge search search_edge 1k
rguard_edge search guard_edge 1k
rwide_edge wide wide_q_edge 1k
rclock_edge clock_source clk_edge 200
xbandgap_edge vdd_edge 0 wide_q_edge vp_tap_edge ibias_buf_edge ibias_iv_edge ibias_cmp_edge fanref_bandgap
xfilter_edge vdd_edge 0 vp_tap_edge settling vp_filtered_edge fanref_tap_filter
xbuffer_edge vdd_edge 0 vp_filtered_edge ibias_buf_edge vp_edge fanref_vp_buffer
xdac_edge vdd_edge 0 vp_edge ibias_iv_edge code7_edge code6_edge code5_edge code4_edge code3_edge code2_edge code1_edge code0_edge
+ search_edge wide_q_edge vref_edge fanref_dac_core
xdivider_edge vdd_edge 0 search_edge vdiv_edge fanref_divider
xcomparator_edge vdd_edge 0 vdiv_edge vref_edge clk_edge search_edge guard_edge ibias_cmp_edge below_edge fanref_comparator
cload_edge vref_edge 0 100p
cwire_vdiv_edge vdiv_edge 0 20f
cwire_below_edge below_edge 0 10f

* undisturbed twin
rcode7_twin code7 code7_twin 1k
rcode6_twin code6 code6_twin 1k
rcode5_twin code5 code5_twin 1k
rcode4_twin code4 code4_twin 1k
rcode3_twin code3 code3_twin 1k
rcode2_twin code2 code2_twin 1k
rcode1_twin code1 code1_twin 1k
rcode0_twin code0 code0_twin 1k
rsearch_twin search search_twin 1k
rguard_twin search guard_twin 1k
rwide_twin wide wide_q_twin 1k
rclock_twin clock_source clk_twin 200
xbandgap_twin vdd_twin 0 wide_q_twin vp_tap_twin ibias_buf_twin ibias_iv_twin ibias_cmp_twin fanref_bandgap
xfilter_twin vdd_twin 0 vp_tap_twin settling vp_filtered_twin fanref_tap_filter
xbuffer_twin vdd_twin 0 vp_filtered_twin ibias_buf_twin vp_twin fanref_vp_buffer
xdac_twin vdd_twin 0 vp_twin ibias_iv_twin code7_twin code6_twin code5_twin code4_twin code3_twin code2_twin code1_twin code0_twin
+ search_twin wide_q_twin vref_twin fanref_dac_core
xdivider_twin vdd_twin 0 search_twin vdiv_twin fanref_divider
xcomparator_twin vdd_twin 0 vdiv_twin vref_twin clk_twin search_twin guard_twin ibias_cmp_twin below_twin fanref_comparator
cload_twin vref_twin 0 100p
cwire_vdiv_twin vdiv_twin 0 20f
cwire_below_twin below_twin 0 10f

.control
save v(vdiv_edge) v(vref_edge) v(vdiv_twin) v(vref_twin) v(vp_edge) v(vp_twin) v(vp_tap_edge) v(vp_tap_twin) v(supply_edge) v(supply_twin)
tran 10n 80u 0 100n
write edges.raw
.endc
.end
