# Model parameters

`controller_nominal_narrow.txt` and `controller_nominal_wide.txt` hold the nominal design values that
the controller bench loads. `python3 -m fanref.logic nominal` writes them from the DAC transfer
Vref = vp (1 + k (code + search/2) / 256) and the nominal trip point, guard, lags and noise. They are
not block runs: the model benches write their own parameter files from block runs at each corner.

## Decision noise

ngspice devices are silent in a transient, so the model adds the comparator's decision noise itself.
The noise is drawn at every strobe and added to Vref − `vdiv` before the comparison with the trip
point. It is a sum of first-order processes, one a decade, whose rms values `noise_sigma` (V) and
poles `noise_pole` (Hz) come from the parameter file. At a strobe at time t, each process k advances
from its value at the previous strobe t' by

x_k ← a_k x_k + σ_k √(1 − a_k²) n_k, with a_k = exp(−2π p_k (t − t')) and n_k a unit normal draw,

and the noise is the sum of the x_k. The first strobe after `restart` or `set_noise` draws each x_k
from its stationary spread σ_k n_k. All draws come from `$dist_normal` on the seed given to
`set_noise`, so a run repeats exactly. Each process on its own has the spectrum of a single pole
(a Lorentzian), so the sum is correlated from strobe to strobe the way the spectrum says: flicker
noise drifts over many strobes, and white noise above the strobe rate is drawn afresh every time.

The processes come from one `.noise` run of the connected search path (bandgap, buffer, DAC core
into 100 pF, divider, comparator with its latch in reset) at the preamplifier's differential output,
referred to the input by the preamplifier's gain at 20 Hz (`fanref.noise`). The sweep starts at
1 Hz, and the poles sit at 1 Hz, 10 Hz, 100 Hz and so on up to the sweep's last decade. Their powers
are fitted by non-negative least squares to the spectrum's power per log-frequency interval, and
then scaled together so that they hold the spectrum's whole power from 1 Hz. For example, a 1/f
spectrum gives every decade's process the same power, the power of one decade of the spectrum.
A single pole that sits on a decade's foot comes back as that one process, and one between two
feet gives a strobe-to-strobe correlation within a few percent of exp(−2π f T).

| Parameter | Index | Meaning |
|---|---|---|
| `noise_sigma` | k = 0, 1, ... | rms of process k, V at the comparator's input |
| `noise_pole` | k | pole of process k, Hz (10^k Hz from the block runs) |

The model stops on a parameter file without noise processes, or with a process that lacks its
rms or its pole. The controller bench's nominal files hold a single process of 49 µV with its pole
at 1 MHz, which is white at the 280 kHz strobe rate. The bench runs with the noise off.

The noise estimate starts at 1 Hz for the model but at 20 Hz for the printed figures. The
processes below 20 Hz hardly move within one 7.3 ms window, so they act as an offset that changes
from search to search and shifts the noisy lock a little, as a slow drift would on silicon.
