"""DAC levels of one mismatch sample from its carry steps, and the check of that and of superposition against every code."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import dac, mismatch
from .measure import MeasureError, false_operating_point, print_figures

BITS = 8
CODES = 256
TABLE = "levels.txt"


class DnlError(Exception):
    pass


def superposition_codes():
    """Code 0 and each bit alone."""
    return [0] + [1 << bit for bit in range(BITS)]


def carry_codes():
    """Code 0, both sides of the first carry into each bit, and code 255."""
    codes = [0, 1]
    for bit in range(1, BITS):
        codes += [(1 << bit) - 1, 1 << bit]
    return sorted(set(codes)) + [CODES - 1]


def carry_levels(levels):
    """Level of every code from the first step into each bit, scaled to the measured span.

    Superposition of single bits misses about 20 uV for every further bit set (tt, narrow), up to
    0.15 LSB of DNL at code 128, so each step is instead taken as the measured step of its carry.
    Summed steps drift by up to 2.7 mV at code 255, so the sum is scaled to the measured code 255,
    which leaves the DNL as it was.
    """
    missing = [code for code in carry_codes() if code not in levels]
    if missing:
        raise DnlError("no level for code " + ", ".join(str(code) for code in missing))
    steps = [levels[1] - levels[0]] + [levels[1 << bit] - levels[(1 << bit) - 1] for bit in range(1, BITS)]
    carries = [(code & -code).bit_length() - 1 for code in range(1, CODES)]
    summed = np.concatenate(([0.0], np.cumsum([steps[bit] for bit in carries])))
    if not summed[-1] > 0:
        raise DnlError("the carry steps do not rise from code 0 to code 255")
    return levels[0] + summed * (levels[CODES - 1] - levels[0]) / summed[-1]


def dac_deck(header, netlist, vdd, wide, codes, table=TABLE):
    """Operating points of the reference path with search high, one for each code in turn.

    The path is loaded as in the mismatch bench's DAC deck. Every point is written to the table
    with full precision, because echo keeps only six digits.
    """
    sources = "\n".join(f"Vcode{bit} code{bit}_src 0 0\nRcode{bit} code{bit}_src code{bit} 1k" for bit in range(BITS))
    steps, previous = [], 0
    for code in codes:
        changed = [bit for bit in range(BITS) if (code ^ previous) >> bit & 1]
        steps += [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in changed]
        steps += [
            "op",
            f"let code = {code}",
            f"wrdata {table} code v(vref) v(vp) v(vp_tap)",
            'echo "reference $&v(vp) $&v(vp_tap)"',
        ]
        previous = code
    control = "\n".join(steps)
    return f"""* DAC path of one mismatch sample
.include {header}
.include {netlist}
.options reltol=1e-4

Vdd vdd 0 {{vdd}}

* controller outputs through their drivers' resistance
{sources}
Vsearch_dac search_dac_src 0 {{vdd}}
Rsearch_dac search_dac_src search_dac 1k
Vwide wide_src 0 {{wide*vdd}}
Rwide wide_src wide_q 1k

.include {mismatch.ROOT / "benches" / "reference_path.inc"}
.control
set appendwrite
{control}
.endc
.end
"""


def read_levels(text, codes, nominal):
    """Vref at each point in run order and vp at the first, after checking vp against its tap at every point.

    Each row holds the code, Vref, vp and the tap, each after a copy of the op's scale.
    """
    rows = []
    for number, line in enumerate(text.strip().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise DnlError(f"row {number} of the level table could not be read") from None
        if len(values) != 8 or not np.all(np.isfinite(values)):
            raise DnlError(f"row {number} of the level table does not hold four measured values")
        rows.append(values[1::2])
    if len(rows) != len(codes):
        raise DnlError(f"the level table has {len(rows)} operating points, not {len(codes)}")
    table = np.array(rows)
    if np.any(table[:, 0] != np.asarray(codes)):
        raise DnlError("the level table's codes are not those the deck set")
    vref, vp, tap = table[:, 1], table[:, 2], table[:, 3]
    bad = np.flatnonzero(false_operating_point(vp, tap, nominal))
    if len(bad):
        point = bad[0]
        raise DnlError(f"code {codes[point]} settled with vp at {vp[point]:.4f} V and the tap at {tap[point]:.4f} V, a false state")
    return vref, float(vp[0])


def superpose(levels):
    """Level of every code: the level of code 0 plus the weight of each bit set, a weight being its own level less code 0's."""
    needed = superposition_codes()
    missing = [code for code in needed if code not in levels]
    if missing:
        raise DnlError("no level for code " + ", ".join(str(code) for code in missing))
    weights = np.array([levels[1 << bit] - levels[0] for bit in range(BITS)])
    codes = np.arange(CODES)
    set_bits = (codes[:, None] >> np.arange(BITS)) & 1
    return levels[0] + set_bits @ weights


def worst_step(levels):
    """Largest DNL magnitude in LSB and the code the step ends on; LSB is the mean step from code 0 to 255."""
    try:
        _, steps, _ = dac.linearity(levels)
    except MeasureError as error:
        raise DnlError(str(error)) from None
    index = int(np.argmax(np.abs(steps)))
    return float(abs(steps[index])), index + 1


def run_levels(folder, header, netlist, vdd, wide, codes, name="dac"):
    """Run the deck in folder; its levels in run order and the vp of its first point."""
    folder = Path(folder)
    (folder / TABLE).unlink(missing_ok=True)
    output = mismatch.run(folder, name, dac_deck(header, netlist, vdd, wide, codes))
    mismatch.check_reference(output, mismatch.RANGES[wide][0], len(codes))
    if not (folder / TABLE).exists():
        raise DnlError(f"the {name} deck wrote no level table")
    return read_levels((folder / TABLE).read_text(errors="replace"), codes, mismatch.RANGES[wide][0])


def check(folder, out, mismatch_on):
    """Superposed levels of the bench's nine points against every code, in the draw of a sample folder of the bench."""
    folder, out = Path(folder).resolve(), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.spice").read_text()
    if "MC_MM_SWITCH=1" not in header:
        raise DnlError(f"{folder / 'header.spice'} does not turn mismatch on")
    if not mismatch_on:
        header = header.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    (out / "header.spice").write_text(header)
    params = dict(line[len(".param "):].split("=", 1) for line in header.splitlines() if line.startswith(".param "))
    vdd, wide = float(params["vdd"]), int(round(float(params["wide"])))

    # the superposition points, the bench's carry points, then every code, in one run and so one draw
    nine, carries = superposition_codes(), carry_codes()
    codes = nine + carries + list(range(CODES))
    measured, _ = run_levels(out, "header.spice", folder / "cells.spice", vdd, wide, codes, "check")
    full = measured[len(nine) + len(carries):]
    lsb = (full[-1] - full[0]) / (CODES - 1)
    dnl_full, code_full = worst_step(full)
    _, full_steps, _ = dac.linearity(full)
    results = {"lsb_uv": lsb * 1e6, "dnl_full_lsb": dnl_full, "dnl_full_code": code_full}
    built = {
        "superposed": superpose(dict(zip(nine, measured[: len(nine)]))),
        "carries": carry_levels(dict(zip(carries, measured[len(nine): len(nine) + len(carries)]))),
    }
    for name, levels in built.items():
        difference = levels - full
        worst = int(np.argmax(np.abs(difference)))
        _, steps, _ = dac.linearity(levels)
        largest, largest_code = worst_step(levels)
        results |= {
            f"{name}_level_uv": float(difference[worst] * 1e6),
            f"{name}_level_lsb": float(difference[worst] / lsb),
            f"{name}_level_code": worst,
            f"{name}_dnl_error_lsb": float(np.max(np.abs(steps - full_steps))),
            f"{name}_dnl_lsb": largest,
            f"{name}_dnl_code": largest_code,
        }
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the bench's levels and plain superposition against a run of every code.")
    parser.add_argument("sample", help="a sample folder of the model_dnl bench, for its header and netlist")
    parser.add_argument("out", help="folder for the check's deck, log and table")
    parser.add_argument("--no-mismatch", action="store_true", help="the same corner with mismatch off")
    args = parser.parse_args(argv)
    try:
        results = check(args.sample, args.out, not args.no_mismatch)
    except OSError as error:
        print(f"dnl check: cannot read or write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"dnl check: the sample's header.spice sets no {error}", file=sys.stderr)
        return 1
    except (DnlError, mismatch.MismatchError, MeasureError) as error:
        print(f"dnl check: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
