Fanref supply rejection of the locked reference at 217 Hz, frozen path
* The psrr command runs the lock bench first and sets code to the code it found.
.include ../cells/fanref.spice
.param vdd=1.8 wide=1 code=0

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

* The frozen copy holds the locked code on its DAC core's own drivers, which
* sit on the rippled supply; the comparator and divider stay as loads, powered
* down as after done (search low, clock idle).
vripple vdd_ripple 0 dc {vdd} ac 1
vfrozen7 frozen7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vfrozen6 frozen6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vfrozen5 frozen5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vfrozen4 frozen4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vfrozen3 frozen3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vfrozen2 frozen2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vfrozen1 frozen1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vfrozen0 frozen0 0 {vdd*(code - 2*floor(code/2))}
vfrozen_search frozen_search 0 0
vfrozen_wide frozen_wide 0 {wide*vdd}
vfrozen_settling frozen_settling 0 0
xbandgap_frozen vdd_ripple 0 frozen_wide vp_tap_frozen ibias_buf_frozen ibias_iv_frozen ibias_cmp_frozen fanref_bandgap
xfilter_frozen vdd_ripple 0 vp_tap_frozen frozen_settling vp_filtered_frozen fanref_tap_filter
xbuffer_frozen vdd_ripple 0 vp_filtered_frozen ibias_buf_frozen vp_frozen fanref_vp_buffer
xdac_frozen vdd_ripple 0 vp_frozen ibias_iv_frozen frozen7 frozen6 frozen5 frozen4 frozen3 frozen2 frozen1 frozen0
+ frozen_search frozen_wide vref_frozen fanref_dac_core
xcomparator_load vdd_ripple 0 vdiv_frozen vref_frozen clk_idle frozen_search frozen_search ibias_cmp_frozen below_idle fanref_comparator
xdivider_idle vdd_ripple 0 frozen_search vdiv_frozen fanref_divider
vclock_idle clk_idle 0 0
cload_frozen vref_frozen 0 100p

* plain divider for comparison, 2 x 200 kOhm with 100 pF
xplain_top vdd_ripple plain 0 sky130_fd_pr__res_high_po w=1.41 l=866
xplain_bottom plain 0 0 sky130_fd_pr__res_high_po w=1.41 l=866
cplain plain 0 100p

.control
unset sqrnoise
op
write frozen.raw v(frozen7) v(frozen6) v(frozen5) v(frozen4) v(frozen3) v(frozen2) v(frozen1) v(frozen0) v(vref_frozen) v(vp_frozen) v(vp_tap_frozen)
ac dec 20 10 100k
write psrr.raw

* Vref's noise as the driver hears it after lock, in V/sqrt(Hz)
noise v(vref_frozen) vripple dec 20 10 100k
setplot noise1
write vref_noise.raw onoise_spectrum

* Vref of the frozen copy over the temperature range, code held
dc temp -20 85 15
write temperature.raw v(vref_frozen) v(vp_frozen) v(vdd_ripple)
.endc
.end
