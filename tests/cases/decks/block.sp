Block deck with two cells
.include ../cells/fanref_divider.spice
.include ../cells/fanref_comparator.spice
.param vdd=1.8 wide=1 code=0 step=2u
.param nominal={wide ? 0.600 : 0.760}
vsupply vdd 0 {vdd}
.end
