Three resistors of known noise share at one node (test case for fanref.noise)
* generated rawfile: run `python3 tests/cases/make_cases.py` from the project root
* 1, 2 and 4 MOhm in parallel with 5 pF: their powers at the node stand 4 : 2 : 1, sqrt(kT/C) in all
.subckt part top out resistance=1meg
rpart top out {resistance}
.ends
vsource top 0 dc 0 ac 1
xbandgap top out part resistance=1meg
xdivider 0 out part resistance=2meg
xcomparator 0 out part resistance=4meg
cout out 0 5p
.control
unset sqrnoise
noise v(out) vsource dec 20 1 1g 1
setplot previous
write noise_parts.raw
.endc
.end
