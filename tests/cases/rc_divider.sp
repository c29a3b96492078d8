RC divider of known supply rejection (test case for fanref.measure)
* generated rawfiles: run `python3 tests/cases/make_cases.py` from the project root
vsupply supply 0 dc 1.8 ac 1
rtop supply mid 200k
rbottom mid 0 200k
cmid mid 0 100p
.control
ac dec 20 10 1meg
write rc_divider.raw v(supply) v(mid)
set filetype=ascii
write rc_divider_ascii.raw v(supply) v(mid)
.endc
.end
