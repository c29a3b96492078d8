"""DAC levels, INL and DNL (post script of the dac_transfer bench)."""

import sys
from pathlib import Path

import numpy as np

from . import environment
from .measure import MeasureError, false_operating_point

CODES = 256


def parse_levels(text):
    """Vref of every code from the deck's wrdata table, after checking vp at each code.

    Each line holds the swept code and Vref, vp, the tap and the nominal tap, each after its own copy of the code.
    """
    rows = []
    for number, line in enumerate(text.strip().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"line {number} of the level table could not be read") from None
        if len(values) != 8:
            raise MeasureError(f"line {number} of the level table has {len(values)} fields, not 8")
        rows.append(values)
    table = np.array(rows)
    if table.shape[0] != CODES:
        raise MeasureError(f"the level table has {table.shape[0]} codes, not {CODES}")
    if np.any(table[:, 0] != np.arange(CODES)):
        raise MeasureError("the level table does not run through codes 0 to 255 in order")
    vref, vp, tap, nominal = table[:, 1], table[:, 3], table[:, 5], table[:, 7]
    bad = np.flatnonzero(false_operating_point(vp, tap, nominal))
    if len(bad):
        code = bad[0]
        raise MeasureError(f"code {code} settled with vp at {vp[code]:.4f} V and the tap at {tap[code]:.4f} V, a false operating point")
    return vref


def linearity(levels):
    """DNL and INL in LSB against the line through the end codes."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasureError(f"linearity needs {CODES} levels")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError("the DAC does not rise from code 0 to code 255")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - (levels[0] + lsb * np.arange(CODES))) / lsb
    return lsb, dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def figures(high_text, low_text):
    levels = {1: parse_levels(high_text), 0: parse_levels(low_text)}
    results = {}
    for search, suffix in ((0, ""), (1, "_search")):
        lsb, dnl, inl = linearity(levels[search])
        results[f"lsb{suffix}_mv"] = lsb * 1e3
        results[f"dnl{suffix}_lsb"] = worst(dnl)
        results[f"inl{suffix}_lsb"] = worst(inl)
    # The half leg adds half an LSB to every code while the search runs.
    results["half_leg_lsb"] = float(np.mean(levels[1] - levels[0]) / (results["lsb_mv"] * 1e-3))
    results["level_0_v"] = float(levels[0][0])
    results["level_255_v"] = float(levels[0][-1])
    return results, levels


def write_levels(path, levels):
    with open(path, "w") as table:
        table.write("code,vref_search_high_v,vref_search_low_v\n")
        for code in range(CODES):
            table.write(f"{code},{levels[1][code]:.9f},{levels[0][code]:.9f}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0]) if argv else environment.folder()
        results, levels = figures(
            (folder / "levels_search_high.txt").read_text(errors="replace"),
            (folder / "levels_search_low.txt").read_text(errors="replace"),
        )
        write_levels(folder / "levels.csv", levels)
    except OSError as error:
        print(f"dac: cannot read or write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except (environment.SettingError, MeasureError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
