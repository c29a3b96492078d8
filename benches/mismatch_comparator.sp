Fanref mismatch sample: comparator trip points with guard low and high, and the divider's level
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.options reltol=1e-4
.include search_path.inc

* staircase centres, moved by the bench toward a trip point that the first run missed
.param shift=0 guard_shift=0
.csparam shift={shift}
.csparam guard_shift={guard_shift}
.csparam period={period}
.csparam settle_clocks={settle_clocks}

.control
op
* check_first is printed by every deck of the sample: equal values mean equal draws
let value = v(xcmp.first_div) - v(xcmp.first_ref)
echo "fig check_first = $&value"
let value = v(vdiv)
set vdiv_dc = $&value
echo "fig vdiv = $vdiv_dc"
let value = v(vdd)
set supply = $&value
echo "fig supply = $supply"
let value = $supply/2
set half = $&value
let value = $vdiv_dc - 8m
set low = $&value
let value = $vdiv_dc + 8m
set high = $&value

* guard low: DC balance of the preamplifier, then the staircase around it
dc vbalance $low $high 0.5m
let spread = v(xcmp.second_div) - v(xcmp.second_ref)
meas dc balance when spread=0
echo "fig balance = $&balance"
let centre = balance + shift
alter vbalance dc = $&centre

* One decision a clock, read 20 ns before the next step. The run stops at the first "not
* below", where the controller would stop stepping, because the later steps decide nothing.
* "stop after 1" starts each run, because a stop on time before it would be read against
* the previous analysis and dropped.
set index = 0
set stepping = 1
delete all
stop after 1
tran 10n 1.267705e-04 0 1e-07
repeat 32
  if $stepping eq 1
    let strobe = (settle_clocks + $index + 1)*period - 20e-9
    set strobe = $&strobe
    delete all
    stop when time > $strobe
    resume
    meas tran decision find v(below) at=$strobe
    echo "fig below$index = $&decision"
    if decision < $half
      set stepping = 0
    else
      let next = $index + 1
      set index = $&next
    end
  end
end

* guard high
alter vguard dc = $supply
dc vbalance $low $high 0.5m
let spread = v(xcmp.second_div) - v(xcmp.second_ref)
meas dc guard_balance when spread=0
echo "fig guard_balance = $&guard_balance"
let centre = guard_balance + guard_shift
alter vbalance dc = $&centre

set index = 0
set stepping = 1
delete all
stop after 1
tran 10n 1.267705e-04 0 1e-07
repeat 32
  if $stepping eq 1
    let strobe = (settle_clocks + $index + 1)*period - 20e-9
    set strobe = $&strobe
    delete all
    stop when time > $strobe
    resume
    meas tran decision find v(below) at=$strobe
    echo "fig guard_below$index = $&decision"
    if decision < $half
      set stepping = 0
    else
      let next = $index + 1
      set index = $&next
    end
  end
end
.endc
.end
