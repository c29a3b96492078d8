Whole circuit deck
.include ../cells/fanref.spice
.param vdd=1.8 wide=1
.param period=3.5714u
vsupply vdd 0 {vdd}
.end
