Fanref Vref and vdiv after the rising edge of a supply dip, frozen analog path
.param vdd=1.98 wide=1
.param period=3.5714u
.param vp_nominal={wide ? 0.600 : 0.760}

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

* The figure is a difference of two copies that share every time step, so the
* tolerance that sets it is the copies' own: RELTOL 1e-4 with a 100 ns step gave
* the same excursion within 0.01 uV as RELTOL 1e-6 with a 20 ns step (tt and
* ss_cold at 1.98 V) in a third of the time.
* The 1 TOhm shunts help the operating point converge and hang equally on both copies.
.options reltol=1e-4 abstol=1e-14 vntol=1e-9 rshunt=1e12
.param edge_start=10u
.param edge_end=15u

* The vp buffer's operating point fails without a hint, and a failed operating
* point becomes a transient one whose start-up is still ringing at the edge or
* has settled away from the tap. The buffer's inner nodes need a hint too, and so
* does Vref, which code 0 puts at vp: without it the core merged as m copies of
* each finger failed gmin and source stepping at tt, 1.98 V, narrow.
.nodeset v(vp_tap_edge)={vp_nominal} v(vp_tap_twin)={vp_nominal} v(vp_edge)={vp_nominal} v(vp_twin)={vp_nominal}
.nodeset v(vref_edge)={vdd/2} v(vref_twin)={vdd/2}
.nodeset v(vp_filtered_edge)={vp_nominal} v(vp_filtered_twin)={vp_nominal}
.nodeset v(xbuffer_edge.xamplifier.first)={vdd - 0.9} v(xbuffer_twin.xamplifier.first)={vdd - 0.7}
.nodeset v(xbuffer_edge.xamplifier.first_source)=0.6 v(xbuffer_twin.xamplifier.first_source)=0.6
.nodeset v(xbuffer_edge.xamplifier.mirror_source)=0.6 v(xbuffer_twin.xamplifier.mirror_source)=0.6

* disturbed copy: operating point at the dip's bottom, then a 5 us edge to the peak
vsupply_edge supply_edge 0 pwl 0 {vdd - 0.2} {edge_start} {vdd - 0.2} {edge_end} {vdd}
rsupply_edge supply_edge vdd_edge 0.5
* twin at the peak all along
vsupply_twin supply_twin 0 {vdd}
rsupply_twin supply_twin vdd_twin 0.5

* controller outputs through their output resistance, code set in .control
vcode7 code7 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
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
save v(vdiv_edge) v(vref_edge) v(vdiv_twin) v(vref_twin) v(vp_edge) v(vp_twin) v(supply_twin) v(wide)

* lock code for the peak supply
* The twin's own vp and vdiv pick the first code whose search level, with the
* half leg summed, lies above vdiv, as the search would.
op
let supply = v(supply_twin)
let k = 0.375
let nominal = 0.760
if v(wide) > supply/2
  let k = 5/6
  let nominal = 0.600
end

* A failed operating point falls back to a transient one, which has been seen
* to settle the buffer away from its tap. Such a run must not give a figure.
let vp_error = abs(v(vp_twin) - nominal) + abs(v(vp_edge) - nominal)
if vp_error > 0.03
  echo "error: vp is off its tap at the operating point"
  quit 1
end
let code = ceil((v(vdiv_twin)/v(vp_twin) - 1)*256/k - 0.5)
if code < 0
  let code = 0
end
if code > 255
  let code = 255
end
echo "lock_code = $&code"
let bit = floor(code/128)
let level = bit*supply
alter vcode7 dc = $&level
let bit = floor(code/64) - 2*floor(code/128)
let level = bit*supply
alter vcode6 dc = $&level
let bit = floor(code/32) - 2*floor(code/64)
let level = bit*supply
alter vcode5 dc = $&level
let bit = floor(code/16) - 2*floor(code/32)
let level = bit*supply
alter vcode4 dc = $&level
let bit = floor(code/8) - 2*floor(code/16)
let level = bit*supply
alter vcode3 dc = $&level
let bit = floor(code/4) - 2*floor(code/8)
let level = bit*supply
alter vcode2 dc = $&level
let bit = floor(code/2) - 2*floor(code/4)
let level = bit*supply
alter vcode1 dc = $&level
let bit = code - 2*floor(code/2)
let level = bit*supply
alter vcode0 dc = $&level

* edge and twin
* The slowest part, the DAC core's switch-driver rail, leaves under 1 uV of
* margin 85 us after the edge at every corner, so the run stops at 100 us.
tran 10n 100u 0 100n
let nominal = 0.760
if v(wide)[0] > v(supply_twin)[0]/2
  let nominal = 0.600
end
let vp_error = abs(v(vp_twin)[0] - nominal) + abs(v(vp_edge)[0] - nominal)
if vp_error > 0.03
  echo "error: vp is off its tap at the start of the transient"
  quit 1
end
let margin = (v(vdiv_edge) - v(vref_edge)) - (v(vdiv_twin) - v(vref_twin))

* The latch decides on each falling clock edge, so every strobe from the start
* of the edge on is read just before it.
let period = 3.5714e-6
let first = ceil((10e-6 - period/2)/period)
let last = floor((100e-6 - period/2)/period)
let worst = -1
let strobe = first
while strobe <= last
  let at = period/2 + strobe*period - 5e-9
  let value = -10
  meas tran value find margin at=$&at
  if value < -5
    echo "error: strobe $&strobe was not measured"
    quit 1
  end
  if value > worst
    let worst = value
  end
  let strobe = strobe + 1
end

* A negative worst means that no strobe saw Vref pulled below vdiv, so no margin was lost.
let signed_mv = worst*1000
let excursion = signed_mv
if excursion < 0
  let excursion = 0
end
echo "excursion_mv = $&excursion"
echo "excursion_signed_mv = $&signed_mv"
.endc
.end
