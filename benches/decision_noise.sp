Fanref decision noise: the connected search path at the preamplifier's differential output
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.include ../cells/fanref_iv_amp.spice
.include ../cells/fanref_dac_core.spice
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.8 wide=1

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

vsupply vdd 0 {vdd}

* controller outputs through their output resistance, searching, guard low
* The code sources start at 0 V and are set by the control block.
vcode7 code7_source 0 0
vcode6 code6_source 0 0
vcode5 code5_source 0 0
vcode4 code4_source 0 0
vcode3 code3_source 0 0
vcode2 code2_source 0 0
vcode1 code1_source 0 0
vcode0 code0_source 0 0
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

* search path
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
cload vref 0 100p
xdivider vdd 0 search vdiv fanref_divider
cwire_vdiv vdiv 0 20f
xcomparator vdd 0 vdiv vref_input clk search guard ibias_cmp below fanref_comparator
cwire_below below 0 10f

* A 0 V source in the wire from Vref to the comparator carries the AC input, so that
* inoise is the output referred to the comparator's input.
vprobe vref vref_input dc 0 ac 1

.control
* Spectra are read in V/sqrt(Hz).
unset sqrnoise

* decision code
* The code whose level with search high lies nearest vdiv, within half an LSB, as at
* the decisions of the quiet window, from vp at code 0 and the range's nominal k and
* then a step at a time on the measured levels. The preamplifier then sits near
* balance even in the wide range. Vectors live in the plot of one op, so shell
* variables carry them across each op.
op
let supply = v(vdd)
let range = v(wide_q)/supply
let k = range*5/6 + (1 - range)*3/8
let lsb = v(vp)*k/256
let code = floor((v(vdiv)/v(vp) - 1)/k*256)
if code lt 0
  let code = 0
end
if code gt 255
  let code = 255
end
set supply = "$&supply"
set range = "$&range"
set lsb = "$&lsb"
set code = "$&code"
set settled = 0
set pass = 0
while ($settled eq 0) and ($pass lt 4)
  let rest = $code
  let weight = 128
  let bit = 7
  while bit ge 0
    let on = floor(rest/weight)
    let rest = rest - on*weight
    let level = on*$supply
    alter vcode$&bit dc = $&level
    let weight = weight/2
    let bit = bit - 1
  end
  op
  let code = $code
  let pass = $pass + 1
  let settled = 1
  let above = v(vref) - v(vdiv)
  if (above lt -$lsb/2) and (code lt 255)
    let code = code + 1
    let settled = 0
  end
  if (above gt $lsb/2) and (code gt 0)
    let code = code - 1
    let settled = 0
  end
  set applied = "$code"
  set code = "$&code"
  set pass = "$&pass"
  set settled = "$&settled"
end

echo "fig settled = $settled"
echo "fig code = $applied"
echo "fig supply = $supply"
echo "fig range = $range"
echo "fig lsb = $lsb"
echo "fig vp = $&v(vp)"
echo "fig vp_tap = $&v(vp_tap)"
echo "fig vref = $&v(vref)"
echo "fig vdiv = $&v(vdiv)"
echo "fig strobe = $&v(xcomparator.strobe)"
let spread = v(xcomparator.second_div) - v(xcomparator.second_ref)
echo "fig spread = $&spread"

* One summary a point gives every device's own density beside the total.
noise v(xcomparator.second_div, xcomparator.second_ref) vprobe dec 20 1 1g 1
setplot previous
write decision_noise.raw
.endc
.end
