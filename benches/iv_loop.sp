Fanref I/V amplifier loop gain into 100 pF by Tian's probe
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_tap_filter.spice
.param wide=1 code=0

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

* code bits
.param bit7={floor(code/128)}
.param bit6={floor(code/64) - 2*floor(code/128)}
.param bit5={floor(code/32) - 2*floor(code/64)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit0={code - 2*floor(code/2)}

vsupply vdd 0 {vdd}

* vp and the bias from the bandgap and buffer, so that the loop sees the
* buffer's output impedance
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias ibias_cmp fanref_bandgap
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_tap vp_tap 0 20f
cwire_vp vp 0 50f

* controller outputs through their output resistance
vcode7 code7_source 0 {bit7*vdd}
vcode6 code6_source 0 {bit6*vdd}
vcode5 code5_source 0 {bit5*vdd}
vcode4 code4_source 0 {bit4*vdd}
vcode3 code3_source 0 {bit3*vdd}
vcode2 code2_source 0 {bit2*vdd}
vcode1 code1_source 0 {bit1*vdd}
vcode0 code0_source 0 {bit0*vdd}
vsearch search_source 0 0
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

xdac vdd 0 vp ibias code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
cload vref 0 100p

* Tian's probe at the gate resistor between the summing node and the amplifier
* The series voltage source is made as its Norton twin, a current through the
* resistor, so the loop is never cut. Its value is read from a copy of the resistor.
iprobe_voltage xdac.sum xdac.sum_gate dc 0 ac 1m
iprobe_current 0 xdac.sum_gate dc 0 ac 0
vcopy copy 0 1
xcopy copy 0 0 sky130_fd_pr__res_high_po_1p41 l=8

.control
save v(vref) v(vp) v(xdac.sum) v(xdac.sum_gate) i(vcopy)
op
let gate_ohm = -1/i(vcopy)
let offset_mv = (v(xdac.sum) - v(vp))*1000
echo vref_dc = $&v(vref)
echo vp_dc = $&v(vp)
echo summing_offset_mv = $&offset_mv

* voltage injection
ac dec 40 10 100meg
* current injection
alter iprobe_voltage acmag = 0
alter iprobe_current acmag = 1m
ac dec 40 10 100meg

let vi = 1m*op1.gate_ohm
let tv = -(ac1.v(xdac.sum_gate) - vi)/ac1.v(xdac.sum_gate)
let ix = (ac2.v(xdac.sum_gate) - ac2.v(xdac.sum))/op1.gate_ohm
let ti = ix/(1m - ix)
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
meas ac dc_gain_db find loop_db at=10
let phase_margin_deg = 180 + phase_at_unity
let unity_khz = unity_hz/1000
echo unity_khz = $&unity_khz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
