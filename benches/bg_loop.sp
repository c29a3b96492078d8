bg_loop: bandgap amplifier loop gain by Tian's probe

* the bandgap's inner subcircuit, with the loop open at its two ports
.include ../cells/fanref_bandgap.spice

Vdd vdd 0 {vdd}
Rwide vdd wide_q 1k
Vsettling settling 0 0

* loop broken between the amplifier output and the sink gates
Xcore vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp amplifier_out drive fanref_bandgap_core
Vprobe amplifier_out drive dc 0 ac 0
Iprobe 0 amplifier_out dc 0 ac 0

* buffer and bias loads as in the reference path
Xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
Xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
Cwire_tap vp_tap 0 20f
Cwire_vp vp 0 50f
XRladder vp 0 0 sky130_fd_pr__res_high_po w=1.41 l=173
XMiv ibias_iv ibias_iv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save amplifier_out vprobe#branch

* voltage injection, then current injection
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let loop = -1/(1 - 1/(2*(ac1.vprobe#branch*v(amplifier_out) - ac1.v(amplifier_out)*vprobe#branch) + ac1.v(amplifier_out) + vprobe#branch))

let gain_db = db(loop)
let phase_deg = cph(loop)*180/pi
let dc_gain = gain_db[0]
echo "dc_gain_db = $&dc_gain"
meas ac unity when gain_db=0 fall=1
meas ac phase_unity find phase_deg at=$&unity
let margin = 180 + phase_unity
let unity_khz = unity/1e3
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
