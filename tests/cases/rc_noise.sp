RC of known kT/C noise (test case for fanref.noise)
* generated rawfile: run `python3 tests/cases/make_cases.py` from the project root
* 500 kOhm with 5 pF at 27 C: sqrt(kT/C) = 28.78 uV rms, pole at 63.7 kHz
vsource top 0 dc 0.9 ac 1
rtop top out 500k
cout out 0 5p
.control
unset sqrnoise
noise v(out) vsource dec 20 20 1g
setplot noise1
write rc_noise.raw onoise_spectrum
.endc
.end
