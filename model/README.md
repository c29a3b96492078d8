# Model parameters

`controller_nominal_narrow.txt` and `controller_nominal_wide.txt` hold the nominal design values that
the controller bench loads. `python3 -m fanref.logic nominal` writes them from the DAC transfer
Vref = vp (1 + k (code + search/2) / 256) and the nominal trip point, guard, lags and noise. They are
not block runs: the model benches write their own parameter files from block runs at each corner.
