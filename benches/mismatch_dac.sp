Fanref mismatch sample: DAC levels around the lock code with search high, and the lock code with search low
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.include ../cells/fanref_bandgap.spice
.include ../cells/fanref_tap_filter.spice
.include ../cells/fanref_vp_buffer.spice
.include ../cells/fanref_dac_core.spice
.options reltol=1e-4
.include search_path.inc
.include reference_path.inc

* first code, the lock target (vdiv plus the trip point, from the comparator deck) and the nominal LSB
.param first_code=128 target=0.9 lsb=1.8m
.csparam first_code={first_code}
.csparam target={target}
.csparam lsb={lsb}
.csparam supply_level={vdd}

.control
* Vectors live in the plot of the analysis that made them, so whatever must outlive the
* next op is kept in a variable (set) rather than a vector (let).
set supply = $&supply_level
set code = $&first_code
set below = -1
set above = 256
set rising = 1
set first = 1
set searching = 1

* The first code's level predicts the first code above the target from the nominal LSB. The
* walk then steps one code at a time from the last code measured toward the target, so a
* prediction on either side of the lock code is bracketed from there. below is the highest
* code measured at or under the target, above the lowest code measured over it.
repeat 13
  if $searching eq 1
    let rest = $code
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode0 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode1 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode2 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode3 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode4 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode5 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode6 dc = $&level
    let rest = floor(rest/2)
    let level = (rest - 2*floor(rest/2))*$supply
    alter vcode7 dc = $&level
    let rest = floor(rest/2)
    op
    echo "reference $&v(vp) $&v(vp_tap)"
    if $first eq 1
      let value = v(xcmp.first_div) - v(xcmp.first_ref)
      echo "fig check_first = $&value"
      let value = v(vdiv)
      echo "fig vdiv = $&value"
      echo "fig supply = $supply"
    end
    let value = v(vref)
    echo "level $code $&value"
    if value > target
      set above = $code
      set rising = 0
    else
      set below = $code
      set rising = 1
    end
    if $first eq 1
      let predicted = $code + ceil((target - value)/lsb)
      if predicted < 0
        let predicted = 0
      end
      if predicted > 255
        let predicted = 255
      end
      set predicted = $&predicted
      set first = 0
    end
    if ($above - $below eq 1) | ($above eq 0) | ($below eq 255)
      set searching = 0
    else
      let next = $above - 1
      if $rising eq 1
        let next = $below + 1
      end
      if ($predicted > $below) & ($predicted < $above)
        let next = $predicted
      end
      set code = $&next
    end
  end
end

* search low at the lock code, where the search stops
set code = $above
if $above eq 256
  set code = 255
end
let rest = $code
let level = (rest - 2*floor(rest/2))*$supply
alter vcode0 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode1 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode2 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode3 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode4 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode5 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode6 dc = $&level
let rest = floor(rest/2)
let level = (rest - 2*floor(rest/2))*$supply
alter vcode7 dc = $&level
let rest = floor(rest/2)
alter vsearch_dac dc = 0
op
echo "reference $&v(vp) $&v(vp_tap)"
let value = v(vref)
echo "low $code $&value"
.endc
.end
