Fanref supply rejection of the locked reference at 217 Hz
.include ../cells/fanref.spice
.param vdd=1.8 wide=1
.param period=3.5714u

* locking copy, as in the lock bench
vsupply supply 0 pwl 0 0 20u {vdd}
rsupply supply vdd 0.5
vclock clock_source 0 pulse 0 {vdd} 30u 2n 2n {period/2-2n} {period}
rclock clock_source clk 200
vreset reset_source 0 pwl 0 0 100u 0 100.01u {vdd}
rreset reset_source rst_n 1k
vwide wide_source 0 {wide*vdd}
rwide wide_source wide 1k
vlong long_source 0 0
rlong long_source long_win 1k
xfanref vdd 0 clk rst_n wide long_win vref done clip code7 code6 code5 code4 code3 code2 code1 code0 fanref
cload vref 0 100p

* frozen copy on the rippled supply
* The code found by the transient is set on these sources before the AC run.
* They drive the DAC core's own drivers, which sit on the rippled supply.
* The copy's supply and range pin are 0 V through the transient and take their
* DC values only in op and ac, so the copy costs nothing while the lock runs.
vripple vdd_ripple 0 dc {vdd} ac 1 pwl(0 0 1m 0)
vfrozen7 frozen7 0 0
vfrozen6 frozen6 0 0
vfrozen5 frozen5 0 0
vfrozen4 frozen4 0 0
vfrozen3 frozen3 0 0
vfrozen2 frozen2 0 0
vfrozen1 frozen1 0 0
vfrozen0 frozen0 0 0
vfrozen_search frozen_search 0 0
vfrozen_wide frozen_wide 0 dc {wide*vdd} pwl(0 0 1m 0)
xbandgap_frozen vdd_ripple 0 frozen_wide vp_tap_frozen ibias_buf_frozen ibias_iv_frozen ibias_cmp_frozen fanref_bandgap
xbuffer_frozen vdd_ripple 0 vp_tap_frozen ibias_buf_frozen vp_frozen fanref_vp_buffer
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
save v(vdd) v(vref) v(rst_n) v(done) v(clip) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
save v(frozen7) v(frozen6) v(frozen5) v(frozen4) v(frozen3) v(frozen2) v(frozen1) v(frozen0)
save v(vdd_ripple) v(vref_frozen) v(vp_tap_frozen) v(vp_frozen) v(plain)
tran 200n 1.3m
write lock.raw
let half = v(vdd)[length(v(vdd)) - 1] / 2
let level7 = (v(code7)[length(v(vdd)) - 1] gt half) * 2 * half
let level6 = (v(code6)[length(v(vdd)) - 1] gt half) * 2 * half
let level5 = (v(code5)[length(v(vdd)) - 1] gt half) * 2 * half
let level4 = (v(code4)[length(v(vdd)) - 1] gt half) * 2 * half
let level3 = (v(code3)[length(v(vdd)) - 1] gt half) * 2 * half
let level2 = (v(code2)[length(v(vdd)) - 1] gt half) * 2 * half
let level1 = (v(code1)[length(v(vdd)) - 1] gt half) * 2 * half
let level0 = (v(code0)[length(v(vdd)) - 1] gt half) * 2 * half
alter vfrozen7 dc = $&level7
alter vfrozen6 dc = $&level6
alter vfrozen5 dc = $&level5
alter vfrozen4 dc = $&level4
alter vfrozen3 dc = $&level3
alter vfrozen2 dc = $&level2
alter vfrozen1 dc = $&level1
alter vfrozen0 dc = $&level0
op
write frozen.raw v(frozen7) v(frozen6) v(frozen5) v(frozen4) v(frozen3) v(frozen2) v(frozen1) v(frozen0) v(vref_frozen)
ac dec 20 10 100k
write psrr.raw
.endc
.end
