"""Lock under supply dips against the undipped lock (post script of the lock_dips bench)."""

import sys
from pathlib import Path

import numpy as np

from . import environment, lock, measure, rawfile

RAW = "lock_dips.raw"

# A dip is seen once the supply falls this far under its peak after the ramp.
DIP_SEEN = 0.1
RAMP_END = 50e-6


def figures(path):
    plot = rawfile.read_plot(path, "Transient")
    time = np.real(plot["time"])
    vdd = np.real(plot["v(vdd)"])
    level = np.max(vdd) / 2
    settled = time > RAMP_END
    peak = np.max(vdd[settled])
    low = np.flatnonzero(settled & (vdd < peak - DIP_SEEN))
    result = {
        "first_dip_ms": time[low[0]] * 1e3 if len(low) else 0.0,
        "code": lock.code_at(plot, time[-1]),
        "done_at_end": int(np.interp(time[-1], time, np.real(plot["v(done)"])) > level),
    }
    try:
        result["time_ms"] = measure.lock_time(time, np.real(plot["v(rst_n)"]), np.real(plot["v(done)"]), level) * 1e3
    except measure.MeasureError:
        pass
    return result


def summary(folder):
    runs = {}
    for path in sorted(Path(folder).glob(f"*/{RAW}")):
        runs[path.parent.name] = figures(path)
    clean = [name for name, run in runs.items() if not run["first_dip_ms"]]
    if len(clean) != 1 or len(runs) < 2:
        raise SystemExit(f"{folder}: needs one undipped run and at least one dipped run, found {sorted(runs)}")
    reference = runs[clean[0]]
    print(f"undipped: code {reference['code']}, " + describe(reference))
    for name, run in runs.items():
        if name == clean[0]:
            continue
        error = run["code"] - reference["code"]
        print(f"first dip at {run['first_dip_ms']:.2f} ms: code {run['code']} ({error:+d} LSB), " + describe(run))


def describe(run):
    if "time_ms" not in run:
        return "done never rose"
    return f"done {run['time_ms']:.3f} ms after release" + ("" if run["done_at_end"] else ", low again at the end")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "--summary":
            if len(argv) != 2:
                raise environment.SettingError("--summary takes the bench's folder of run folders")
            summary(argv[1])
            return 0
        path = Path(argv[0]) if argv else environment.folder() / RAW
        results = figures(path)
    except (environment.SettingError, measure.MeasureError, rawfile.RawFileError) as error:
        print(f"lock_dips: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
