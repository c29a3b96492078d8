Fanref lock under 217 Hz supply dips, 2048-clock window
.include ../cells/fanref.spice
.param vdd=1.98 wide=0 dip_ms=0.6
.param period=3.5714u

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

* dips of 200 mV at 217 Hz and 12.5 % duty with 5 us edges, from dip_ms on
* A dip_ms of 0 gives the undipped lock that the dipped runs are compared with.
.param depth={dip_ms > 0 ? 0.2 : 0}
.param dip_start={dip_ms > 0 ? dip_ms*1m : 1m}
.param dip_period={1/217}
.param dip_edge=5u
.param dip_flat={0.125*dip_period - dip_edge}

* supply ramp through the package, dips in series
vsupply supply dipped pwl 0 0 20u {vdd}
vdip dipped 0 pulse 0 {-depth} {dip_start} {dip_edge} {dip_edge} {dip_flat} {dip_period}
rsupply supply vdd 0.5

* 280 kHz clock from the system, 2 ns edges
vclock clock_source 0 pulse 0 {vdd} 30u 2n 2n {period/2-2n} {period}
rclock clock_source clk 200

* reset released once the supply has settled
vreset reset_source 0 pwl 0 0 100u 0 100.01u {vdd}
rreset reset_source rst_n 1k

* range pin, long window
vwide wide_source 0 {wide*vdd}
rwide wide_source wide 1k
vlong long_source 0 {vdd}
rlong long_source long_win 1k

* driver playing: no re-adjustment
vsilent silent_source 0 0
rsilent silent_source silent 1k

xfanref vdd 0 clk rst_n wide long_win silent vref done clip adjusting code7 code6 code5 code4 code3 code2 code1 code0 fanref

* Class-D driver input
cload vref 0 100p

.control
save v(vdd) v(vref) v(rst_n) v(done) v(clip) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 10.2m
write lock_dips.raw
.endc
.end
