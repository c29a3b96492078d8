Fanref divider lag from vdd to vdiv, searching, with the comparator as load
.include ../cells/fanref_bandgap.spice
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

vsupply vdd 0 dc {vdd} ac 1

* controller outputs through their output resistance, searching, guard low, clock high
vsearch search_source 0 {vdd}
vguard guard_source 0 0
vwide wide_source 0 {wide*vdd}
vclock clock_source 0 {vdd}
rsearch search_source search 1k
rguard guard_source guard 1k
rwide wide_source wide_q 1k
rclock clock_source clk 200

* the comparator's bias from the bandgap, whose other sinks see their own loads
xbandgap vdd 0 wide_q vp_tap ibias_buf ibias_iv ibias_cmp fanref_bandgap
xmbuf_load ibias_buf ibias_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmiv_load ibias_iv ibias_iv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Vref at vdd/2 through 1 kOhm with its 100 pF
vref_source ref_source 0 {vdd/2}
rref ref_source vref 1k
cload vref 0 100p

xdivider vdd 0 search vdiv fanref_divider
xcomparator vdd 0 vdiv vref clk search guard ibias_cmp below fanref_comparator
cwire_vdiv vdiv 0 20f
cwire_below below 0 10f

.control
op
let supply = v(vdd)
echo "fig supply = $&supply"
echo "fig vdiv = $&v(vdiv)"
ac dec 10 100 10meg
write divider_lag.raw v(vdiv) v(vdd)
.endc
.end
