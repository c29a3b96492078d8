* ideal blocks for the mismatch decks, with DAC levels vp (1 + gain k (code + search/2) / 256)
.subckt fanref_divider vdd vss search vdiv
r1 vdd vdiv 100k
r2 vdiv vss 100k
.ends

.subckt fanref_comparator vdd vss vdiv ref clk search guard ibias below
efirst_div first_div vss vdiv vss 1
efirst_ref first_ref vss ref vss 1
rbelow below vss 1meg
.ends

.subckt fanref_bandgap vdd vss wide_q vp_tap ibias_buf ibias_iv ibias_cmp
btap vp_tap vss v = v(wide_q) > v(vdd)/2 ? 0.600 : 0.760
rbuf ibias_buf vss 100k
riv ibias_iv vss 100k
rcmp ibias_cmp vss 100k
.ends

.subckt fanref_tap_filter vdd vss vp_tap settling vp_filtered
r1 vp_tap vp_filtered 1k
.ends
.subckt fanref_vp_buffer vdd vss vp_tap ibias vp
efollow vp vss vp_tap vss 1
rbias ibias vss 100k
.ends

.subckt fanref_dac_core vdd vss vp ibias code7 code6 code5 code4 code3 code2 code1 code0 search wide_q vref
bcode code vss v = (128*v(code7) + 64*v(code6) + 32*v(code5) + 16*v(code4)
+ + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0) + v(search)/2) / v(vdd)
bvref vref vss v = v(vp) * (1 + dac_gain * (v(wide_q) > v(vdd)/2 ? 5/6 : 3/8) * v(code) / 256)
rbias ibias vss 100k
.ends
