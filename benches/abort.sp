Fanref re-adjustment cut short by the driver leaving its mute, whole circuit, bench controller with SILENCE_CLOCKS at 32
.include ../cells/fanref.spice
.param vdd=1.62 wide=0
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

* driver mute, set from the control part
vmute mute 0 0
esilent silent_source 0 mute 0 {vdd}
rsilent silent_source silent 1k

xfanref vdd 0 clk rst_n wide long_win silent vref done clip adjusting code7 code6 code5 code4 code3 code2 code1 code0 fanref

* Class-D driver input
cload vref 0 100p

.control
save v(vdd) v(vref) v(rst_n) v(done) v(silent) v(adjusting) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* lock, or 1.0 ms for a search that never finishes
stop when v(done) > 0.8
stop when time > 1.0m
tran 200n 1.3m
let last = length(time) - 1
if v(done)[last] > 0.8
  * the driver mutes 20 us after done
  let mute_at = time[last] + 20u
  delete all
  stop when time > $&mute_at
  resume
  alter vmute dc = 1

  * The code drops 16 clocks after adjusting rises and climbs one code a clock, so
  * the driver leaves its mute half a clock before the 21st edge, four or five codes
  * into the climb.
  delete all
  stop when v(adjusting) > 0.9
  resume
  let last = length(time) - 1
  let unmute_at = time[last] + 20.5*3.5714u
  delete all
  stop when time > $&unmute_at
  resume
  alter vmute dc = 0

  * The run ends 20 us after adjusting falls.
  delete all
  stop when v(adjusting) < 0.9
  resume
  let last = length(time) - 1
  let end_at = time[last] + 20u
  delete all
  stop when time > $&end_at
  resume
end
write abort.raw
.endc
.end
