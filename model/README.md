# Model parameters

`controller_nominal_narrow.txt` and `controller_nominal_wide.txt` hold the nominal design values that the controller bench loads, written by `fanref.logic.nominal_params` from the DAC transfer Vref = vp (1 + k (code + search/2) / 256). They are not block runs. The files carry no comment line, because `load_params` reads every line as `name index value`.
