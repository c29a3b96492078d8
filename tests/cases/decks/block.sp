Block deck with two cells
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.8 wide=1 code=0 step=2u
vsupply vdd 0 {vdd}
.end
