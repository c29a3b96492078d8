Fanref comparator decisions with a silent preamplifier, supply below the bandgap's range
.param period=3.5714u

* The supply stands at 1.40 V, where the bandgap has dropped out and its bias
* currents saturate the preamplifier. Code 0 in the narrow range puts Vref
* about 60 mV above vdiv, so every decision must read not below.
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* controller outputs through their output resistance
vlow low 0 0
vhigh high 0 {vdd}
rcode7 low code7 1k
rcode6 low code6 1k
rcode5 low code5 1k
rcode4 low code4 1k
rcode3 low code3 1k
rcode2 low code2 1k
rcode1 low code1 1k
rcode0 low code0 1k
rsearch high search 1k
rguard low guard 1k
rwide low wide_q 1k
rsettling low settling 1k
vclock clock_source 0 pulse 0 {vdd} 0 2n 2n {period/2-2n} {period}
rclock clock_source clk 200

* search path and reference path as in the top level
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
xdivider vdd 0 search vdiv fanref_divider
xcomparator vdd 0 vdiv vref clk search guard ibias_cmp below fanref_comparator
cload vref 0 100p
cwire_vdiv vdiv 0 20f
cwire_below below 0 10f

.control
save v(below) v(vref) v(vdiv) v(xcomparator.second_div) v(xcomparator.second_ref) v(vdd)
tran 10n 40u 0 50n

* The latch decides on each falling clock edge, and the controller reads below
* on the next rising edge.
let period = 3.5714e-6
let count = 0
let strobe = 0
while strobe < 10
  let at = (strobe + 1)*period - 20e-9
  let below_level = -1
  meas tran below_level find v(below) at=$&at
  if below_level < -0.5
    echo "error: strobe $&strobe was not measured"
    quit 1
  end
  if below_level > v(vdd)[0]/2
    let count = count + 1
  end
  let strobe = strobe + 1
end
let margin = (v(vref)[length(v(vref)) - 1] - v(vdiv)[length(v(vdiv)) - 1])*1000
let spread = (v(xcomparator.second_div)[length(v(vdd)) - 1] - v(xcomparator.second_ref)[length(v(vdd)) - 1])*1000
echo "below_count = $&count"
echo "input_margin_mv = $&margin"
echo "preamplifier_spread_mv = $&spread"
.endc
.end
