"""Writes the DNL test inputs in this folder (python3 -m tests.cases.dnl.make_cases from the project root)."""

from pathlib import Path

import numpy as np

from fanref import dnl, logic, model_bench

HERE = Path(__file__).resolve().parent

# narrow range: vp 0.760 V, LSB 1.113 mV, code 0 half an LSB up with search high
VP = 0.760
LSB = 0.760 * 3 / 8 / 256
START = VP + LSB / 2


def table(codes, vref, vp=VP, tap=VP):
    """Rows of code, Vref, vp and tap, each after the op's scale, as wrdata writes them."""
    rows = [f" 1.8e+00  {code:.10e}  1.8e+00  {level:.10e}  1.8e+00  {vp:.10e}  1.8e+00  {tap:.10e} "
            for code, level in zip(codes, vref)]
    return "\n".join(rows) + "\n"


def ladder(off_bit, off_lsb):
    """Level of every code of an ideal ladder whose one bit weighs off_lsb more than it should."""
    codes = np.arange(dnl.CODES)
    return START + LSB * (codes + off_lsb * (codes >> off_bit & 1))


def main():
    codes = dnl.carry_codes()
    levels = ladder(7, 0.3)[codes]
    (HERE / "levels_good.txt").write_text(table(codes, levels))
    garbled = table(codes, levels).splitlines()
    garbled[4] = garbled[4].replace("e-01", "e-0x", 1)
    (HERE / "levels_garbled.txt").write_text("\n".join(garbled) + "\n")
    (HERE / "levels_short.txt").write_text(table(codes[:-1], levels[:-1]))
    false_state = table(codes, levels).splitlines()
    false_state[6] = table([codes[6]], [levels[6]], vp=1.21, tap=1.21).strip()
    (HERE / "levels_false_state.txt").write_text("\n".join(false_state) + "\n")

    comments = ["ideal narrow ladder with bit 7 0.3 LSB heavy (tests/cases/dnl/make_cases.py)"]
    values = model_bench.dnl_parameters(ladder(7, 0.3), VP)
    (HERE / "ladder.params").write_text(model_bench.parameter_text(values, comments))
    del values["level_high"][77]
    comments = ["the same ladder without code 77 (tests/cases/dnl/make_cases.py)"]
    (HERE / "ladder_missing.params").write_text(model_bench.parameter_text(values, comments))


if __name__ == "__main__":
    main()
