Fanref vp buffer loop gain by Tian's probe, ladder and I/V amplifier as load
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

* bandgap as the tap source and the bias sinks
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xmcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwire_tap vp_tap 0 20f

* buffer with its loop broken at the inverting input
xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
xamplifier vdd 0 vp_filtered minus ibias_buf vp fanref_vp_buffer_amplifier
vprobe vp minus dc 0 ac 0
iprobe 0 vp dc 0 ac 0
cwire_vp vp 0 50f

* DAC core with the I/V amplifier into 100 pF
xdac vdd 0 vp ibias_iv code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref fanref_dac_core
cload vref 0 100p

.control
save vp vprobe#branch vref vp_tap
op
let offset_mv = (v(vp) - v(vp_tap))*1000
echo "vp_dc = $&v(vp)"
echo "vref_dc = $&v(vref)"
echo "buffer_offset_mv = $&offset_mv"

* voltage injection, then current injection
alter vprobe acmag = 1
ac dec 40 1 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g

let loop = -1/(1 - 1/(2*(ac1.vprobe#branch*ac2.v(vp) - ac1.v(vp)*ac2.vprobe#branch) + ac1.v(vp) + ac2.vprobe#branch))
let gain_db = db(loop)
let phase_deg = cph(loop)*180/pi
let dc_gain_db = gain_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=$&unity
let unity_khz = unity/1e3
let margin = 180 + phase_unity
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
