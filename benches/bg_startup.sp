bg_startup: bandgap tap after a supply ramp

.param ramp={ramp_us*1u}
.param stop={ramp + 300u}
.tran 20n {stop} 0 100n

* supply ramp through a small source resistance
Vsupply supply 0 PWL(0 0 {ramp} {vdd})
Rsupply supply vdd 2

* wide range selected, driven from the supply as the controller's output cell would
Rwide vdd wide_q 1k
Cwide wide_q 0 10f

* The filter stays shorted, as it is until the settle wait after reset
* release ends, so its capacitance loads the tap throughout.
Rsettling vdd settling 1k

* bandgap and buffer, loaded as in the reference path
Xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
Xfilter vdd 0 vp_tap settling vp_filtered fanref_tap_filter
Xbuffer vdd 0 vp_filtered ibias_buf vp fanref_vp_buffer
Cwire_tap vp_tap 0 20f
Cwire_vp vp 0 50f

* ladder at code 0, one unit to vss
XRladder vp 0 0 sky130_fd_pr__res_high_po w=1.41 l=173

* I/V amplifier and comparator bias inputs
XMiv ibias_iv ibias_iv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v(vp_tap)
run

let ramp = tran1.time[length(tran1.time)-1] - 300e-6
let window = ramp + 280e-6
let last = ramp + 300e-6
meas tran final avg v(vp_tap) from=$&window to=$&last

* last sample outside the 1 % band around the final value
let outside = abs(v(vp_tap) - final) gt 0.01*abs(final)
let leaving = vecmax(time*outside)
let settle = (leaving - ramp)*1e6
if settle < 0
  let settle = 0
end
let error = (final - 0.600)/0.600*100
echo "settle_us = $&settle"
echo "tap_error_pct = $&error"
.endc
.end
