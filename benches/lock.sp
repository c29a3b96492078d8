Fanref lock on a clean supply, 32-clock window
.include ../cells/fanref.spice
.param vdd=1.8 wide=1
.param period=3.5714u

* parameter domains
.csparam wide_given={wide}
.control
if abs(wide_given) gt 1e-9 and abs(wide_given - 1) gt 1e-9
  echo "wide = $&wide_given is outside its domain, the range pin takes 0 or 1"
  quit 1
end
.endc

* supply ramp through the package
vsupply supply 0 pwl 0 0 20u {vdd}
rsupply supply vdd 0.5

* 280 kHz clock from the system, 2 ns edges
vclock clock_source 0 pulse 0 {vdd} 30u 2n 2n {period/2-2n} {period}
rclock clock_source clk 200

* reset released once the supply has settled
vreset reset_source 0 pwl 0 0 100u 0 100.01u {vdd}
rreset reset_source rst_n 1k

* range pin, short window
vwide wide_source 0 {wide*vdd}
rwide wide_source wide 1k
vlong long_source 0 0
rlong long_source long_win 1k

* driver playing: no re-adjustment
vsilent silent_source 0 0
rsilent silent_source silent 1k

xfanref vdd 0 clk rst_n wide long_win silent vref done clip adjusting code7 code6 code5 code4 code3 code2 code1 code0 fanref

* Class-D driver input
cload vref 0 100p

.control
save v(vdd) v(vref) v(rst_n) v(done) v(clip) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply)
* The run ends 120 us after done, once Vref has settled and been averaged, or at
* 1.3m for a search that never finishes.
stop when v(done) > 0.8
tran 200n 1.3m
let last = time[length(time) - 1]
if last < 1.3m - 1u
  let end_at = last + 120u
  delete all
  stop when time > $&end_at
  resume
end
write lock.raw
.endc
.end
