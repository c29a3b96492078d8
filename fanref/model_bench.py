"""Model benches: block runs at the run's corner, their parameter file, and the model in Icarus."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, dnl, environment, lock, logic, measure, mismatch, noise, rawfile, settling

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["model/fanref_model.sv", "rtl/fanref_ctrl.sv"]
EDGE_DECK = Path("benches/model_edges.sp")
LOCK_DECK = Path("benches/lock.sp")

# the edge deck's own times: rising edge at 10 us, falling edge at 45 us, 35 us of each kept
RISE_START = 10e-6
FALL_START = 45e-6
EDGE_SPAN = 35e-6
EDGE_STEP = 0.25e-6
EDGE_SIZE = 0.2

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# The guard's 3-sigma low (mV, wide range) at each corner, from the mismatch bench's 50 guard_mv
# samples in the CI run of 0a4f726 (comparator of commit 3409481, staircase stopped at its first
# "not below"). Benches share no results, so model_dips takes these recorded figures for its second
# sweep, and they must be renewed with the comparator or its deck.
GUARD_LOW_MV = {"tt": 0.587, "ss_cold": 0.512, "ff_hot": 0.589}


class ModelError(Exception):
    pass


def dac_path(folder, header, netlist, vdd, wide):
    """Trip points and divider from the comparator run, then the DAC levels around the lock code."""
    comparator = mismatch.comparator_trips(folder, header, netlist, vdd)
    target = comparator["vdiv"] + comparator["trip"]
    output = mismatch.run(folder, "dac", mismatch.dac_deck(folder, header, netlist, vdd, wide, target))
    codes, high, low_code, low = mismatch.dac_levels(output, comparator, mismatch.RANGES[wide][0])
    vp = float(mismatch.REFERENCE.findall(output)[0][0])
    order = np.argsort(codes)
    codes, high = codes[order], high[order]
    nominal_gain = mismatch.RANGES[wide][1]
    if len(codes) >= 2:
        lsb = (high[-1] - high[0]) / (codes[-1] - codes[0])
    else:
        lsb = vp * nominal_gain / 256
    return {
        "comparator": comparator,
        "codes": codes,
        "high": high,
        "low_code": int(low_code),
        "low": float(low),
        "lows": {int(low_code): float(low)},
        "vp": vp,
        "gain": float(lsb * 256 / vp),
    }


def edge_tables(folder, header, netlist, ratio, tau_div, vdd, wide, code):
    """Vref and vdiv after each edge of a 200 mV, 5 us dip, edge copy less twin.

    The vdiv tables hold what is left once the model's own ratio times the lagged supply is taken off.
    """
    decks.run(EDGE_DECK, folder, header, netlist, ROOT, {"code": int(code)})
    plot = rawfile.read_plot(Path(folder) / "edges.raw", "Transient")
    time = np.real(plot["time"])
    nominal = mismatch.RANGES[wide][0]
    for copy in ("edge", "twin"):
        if measure.false_operating_point(np.real(plot[f"v(vp_{copy})"][0]), np.real(plot[f"v(vp_tap_{copy})"][0]), nominal):
            raise ModelError(f"the {copy} copy started off its tap, vp {np.real(plot[f'v(vp_{copy})'][0]):.4f} V")
    if abs(np.real(plot["v(supply_twin)"][0]) - vdd) > 1e-6:
        raise ModelError("the edge run's supply is not the point's peak")
    if time[-1] < FALL_START + EDGE_SPAN:
        raise ModelError("the edge run stopped early")
    vref = np.real(plot["v(vref_edge)"] - plot["v(vref_twin)"])
    supply = np.real(plot["v(supply_edge)"] - plot["v(supply_twin)"])
    lagged = np.interp(time - tau_div, time, supply)
    vdiv = np.real(plot["v(vdiv_edge)"] - plot["v(vdiv_twin)"]) - ratio * lagged
    after = np.arange(int(round(EDGE_SPAN / EDGE_STEP))) * EDGE_STEP
    return {
        "vref_rise": np.interp(RISE_START + after, time, vref),
        "vref_fall": np.interp(FALL_START + after, time, vref),
        "vdiv_rise": np.interp(RISE_START + after, time, vdiv),
        "vdiv_fall": np.interp(FALL_START + after, time, vdiv),
    }


def parameters(folder, header, netlist, vdd, wide, edges, path=None):
    """Every block figure of the model at this corner, as name to value or table.

    path, from dac_path, may carry more DAC levels than the lock code's.
    """
    path = path or dac_path(folder, header, netlist, vdd, wide)
    comparator = path["comparator"]
    code = path["low_code"]
    ratio = comparator["vdiv"] / vdd
    estimate = noise.decision_noise(folder, header, netlist, ROOT, vdd, wide)
    noise.write_spectrum(Path(folder) / "decision_noise.txt", estimate.frequency, estimate.referred)
    tau_div = settling.divider_time_constant(folder, header, netlist, ROOT, vdd, wide, code)
    tau_dac = settling.dac_time_constant(folder, header, netlist, ROOT, vdd, wide, code)
    values = {
        "vp": path["vp"],
        "gain": path["gain"],
        "level_high": dict(zip(path["codes"].tolist(), path["high"].tolist())),
        "level_low": dict(path["lows"]),
        "tau_dac": tau_dac,
        # the strobe comes half a clock after the code changes
        "delay_dac": settling.dac_delay(folder, tau_dac, mismatch.PERIOD / 2),
        "ratio": ratio,
        "tau_div": tau_div,
        "trip": comparator["trip"],
        "guard_trip": comparator["guard_trip"],
        **noise.model_values(estimate.frequency, estimate.referred),
    }
    if edges:
        values |= {"edge_step": EDGE_STEP, "edge_size": EDGE_SIZE}
        values |= edge_tables(folder, header, netlist, ratio, tau_div, vdd, wide, code)
    return values, noise_printout(estimate.figures)


def noise_printout(figures):
    """The noise estimate's parts beside a model bench's own figures."""
    return {name: figures[name] for name in ("noise_estimate_uv", "flicker_estimate_uv", "white_estimate_uv")}


def parameter_text(values, comments=("block runs at this corner (fanref.model_bench)",)):
    """The model's parameter file: one "name index value" line each."""
    lines = [f"# {comment}" for comment in comments]
    for name, value in values.items():
        if isinstance(value, dict):
            lines += [f"{name} {index} {level!r}" for index, level in sorted(value.items())]
        elif isinstance(value, np.ndarray):
            lines += [f"{name} {index} {float(level)!r}" for index, level in enumerate(value)]
        else:
            lines.append(f"{name} 0 {float(value)!r}")
    return "\n".join(lines) + "\n"


def run_model(folder, bench, plusargs):
    """Compile the model with a bench from benches/ and run it; its figures as printed."""
    sources = [ROOT / "benches" / f"{bench}.sv"] + [ROOT / source for source in MODEL]
    stdout = logic.icarus(folder, bench, sources, plusargs, ModelError)
    figures = {}
    for name, value in FIGURE.findall(stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{name} printed as {value!r}") from None
    return figures


def _needed(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("the model printed no " + ", ".join(missing))
    return figures


def guard_low(corner):
    """The guard's 3-sigma low at a corner in V, from GUARD_LOW_MV."""
    if corner not in GUARD_LOW_MV:
        raise ModelError(f"no 3-sigma low guard is recorded for corner {corner}")
    return GUARD_LOW_MV[corner] * 1e-3


def model_dips(folder, header, netlist, vdd, wide, corner):
    values, noise_figures = parameters(folder, header, netlist, vdd, wide, edges=True)
    (Path(folder) / "model.params").write_text(parameter_text(values))
    names = ["code_error_lsb", "lock_time_ms", "not_done", "runs", "guard_used_mv"]
    common = ["+params=model.params", f"+vdd={vdd}", f"+wide={wide}"]
    own = _needed(run_model(folder, "model_dips", common + ["+trace=trace.txt"]), names)
    low = _needed(run_model(Path(folder) / "guard_low", "model_dips",
                            [f"+params={Path(folder).resolve() / 'model.params'}", *common[1:],
                             f"+guard_mv={guard_low(corner) * 1e3}"]), names)
    return {
        "code_error_lsb": max(own["code_error_lsb"], low["code_error_lsb"]),
        "lock_time_ms": max(own["lock_time_ms"], low["lock_time_ms"]),
        "not_done": own["not_done"] + low["not_done"],
        "runs": own["runs"] + low["runs"],
        "guard_mv": own["guard_used_mv"],
        "own_guard_code_error_lsb": own["code_error_lsb"],
        "own_guard_lock_time_ms": own["lock_time_ms"],
        "low_guard_mv": low["guard_used_mv"],
        "low_guard_code_error_lsb": low["code_error_lsb"],
        "low_guard_lock_time_ms": low["lock_time_ms"],
        **noise_figures,
    }


def model_lock(folder, header, netlist, vdd, wide, corner):
    values, noise_figures = parameters(folder, header, netlist, vdd, wide, edges=False)
    (Path(folder) / "model.params").write_text(parameter_text(values))
    figures = run_model(folder, "model_lock", ["+params=model.params", f"+vdd={vdd}", f"+wide={wide}"])
    _needed(figures, ["lock_noisy_mv", "lock_noisy_mean_mv", "lowest_code", "highest_code"])
    return {**figures, **noise_figures}


def model_agreement(folder, header, netlist, vdd, wide, corner):
    values, noise_figures = parameters(folder, header, netlist, vdd, wide, edges=False)
    (Path(folder) / "model.params").write_text(parameter_text(values))
    figures = run_model(folder, "model_agreement", ["+params=model.params", f"+vdd={vdd}", f"+wide={wide}"])
    _needed(figures, ["model_code", "model_vref_v", "noisy_code", "noisy_vref_v", "step_margin_mv", "stop_margin_mv"])

    decks.run(LOCK_DECK, folder, header, netlist, ROOT)
    locked = lock.figures(Path(folder) / "lock.raw")
    if not locked.get("locked") or "vref_v" not in locked:
        raise ModelError("the transistor lock did not settle inside its run")
    return {
        "vref_diff_mv": (figures["model_vref_v"] - locked["vref_v"]) * 1e3,
        "noisy_vref_diff_mv": (figures["noisy_vref_v"] - locked["vref_v"]) * 1e3,
        "model_code": int(figures["model_code"]),
        "noisy_code": int(figures["noisy_code"]),
        "transistor_code": int(locked["code"]),
        "step_margin_mv": figures["step_margin_mv"],
        "stop_margin_mv": figures["stop_margin_mv"],
        **noise_figures,
    }


# The re-adjustment's moves: the supply's peak from the lock supply, and the temperature from the
# first to the second of TEMPERATURES at the lock supply
SUPPLY_MOVES = {"up40": 0.04, "down40": -0.04, "down120": -0.12}
TEMPERATURES = (-20.0, 85.0)
HEADER_VDD = re.compile(r"^\.param vdd=(\S+)$", re.M)
HEADER_TEMP = re.compile(r"^\.temp (\S+)$", re.M)
RUN_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


def header_copy(header, folder, name, vdd=None, temp=None):
    """A copy of signoff's header with another supply or temperature, each line replaced exactly once."""
    text = Path(header).read_text()
    for pattern, value, line in ((HEADER_VDD, vdd, ".param vdd={}"), (HEADER_TEMP, temp, ".temp {}")):
        if value is None:
            continue
        count = len(pattern.findall(text))
        if count != 1:
            raise ModelError(f"{header} has {count} lines of the form {line.format('X')}, not one")
        text = pattern.sub(line.format(f"{value:g}"), text)
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def header_temperature(header):
    found = HEADER_TEMP.findall(Path(header).read_text())
    if len(found) != 1:
        raise ModelError(f"{header} has {len(found)} .temp lines, not one")
    return float(found[0])


def levels_at(folder, name, header, netlist, vdd, wide, target, temp):
    """DAC levels with search high around the code that a search to target ends at, and search low there.

    The run is checked for its supply and temperature, and for a bracket of the lock code.
    """
    output = mismatch.run(folder, name, mismatch.dac_deck(folder, header, netlist, vdd, wide, target))
    supply = decks.echoed(output, ["supply"], ModelError)["supply"]
    if abs(supply - vdd) > 1e-6:
        raise ModelError(f"the DAC run {name} ran at {supply} V, not {vdd} V")
    temperatures = {float(value) for value in RUN_TEMP.findall(output)}
    if temperatures != {float(temp)}:
        raise ModelError(f"the DAC run {name} ran at {sorted(temperatures)} C, not {temp:g} C")
    codes, high, low_code, low = mismatch.dac_levels(output, None, mismatch.RANGES[wide][0])
    vp = float(mismatch.REFERENCE.findall(output)[0][0])
    code = mismatch.lock_code(codes, high, target)
    if code != low_code:
        raise ModelError(f"{name} took search low at code {low_code}, but its lock code is {code}")
    return {"codes": codes, "high": high, "lows": {low_code: low}, "vp": vp, "lock_code": code}


def merged_levels(tables):
    """Codes, levels with search high and search low of several DAC runs; a code measured twice keeps its first level."""
    high, lows = {}, {}
    for table in tables:
        for code, level in zip(table["codes"].tolist(), table["high"].tolist()):
            high.setdefault(int(code), float(level))
        for code, level in table["lows"].items():
            lows.setdefault(int(code), float(level))
    codes = np.array(sorted(high))
    return codes, np.array([high[code] for code in codes]), lows


def span_gain(codes, high, vp):
    """k = Rf/R from the two codes furthest apart."""
    if len(codes) < 2:
        raise ModelError("the gain needs levels of at least two codes")
    return float((high[-1] - high[0]) / (codes[-1] - codes[0]) * 256 / vp)


def readjust_tables(folder, header, netlist, vdd, wide):
    """The DAC path at the lock supply, with levels around the lock code of every moved supply.

    The levels of all supplies go into one table, each from a run at its own supply, because the
    levels that decide where a re-adjustment ends are those around its own lock code.
    """
    path = dac_path(folder, header, netlist, vdd, wide)
    comparator = path["comparator"]
    ratio = comparator["vdiv"] / vdd
    temp = header_temperature(header)
    tables = [{"codes": path["codes"], "high": path["high"], "lows": path["lows"], "lock_code": path["low_code"]}]
    codes = {"lock": path["low_code"]}
    for name, move in SUPPLY_MOVES.items():
        supply = vdd + move
        moved = header_copy(header, folder, f"header_{name}", vdd=supply)
        table = levels_at(folder, f"dac_{name}", moved, netlist, supply, wide, ratio * supply + comparator["trip"], temp)
        tables.append(table)
        codes[name] = table["lock_code"]
    merged_codes, merged_high, merged_lows = merged_levels(tables)
    merged = path | {"codes": merged_codes, "high": merged_high, "lows": merged_lows,
                     "gain": span_gain(merged_codes, merged_high, path["vp"])}
    return merged, codes, temp


def temperature_values(folder, header, netlist, vdd, wide, values, path, temp):
    """Parameter sets at each of TEMPERATURES: DAC levels and vp from runs at that temperature, the rest as at the corner.

    The run at the corner's own temperature is reused. k is a ratio of the ladder's own resistors,
    so the corner's gain stands at both temperatures.
    """
    comparator = path["comparator"]
    target = comparator["vdiv"] + comparator["trip"]
    sets, codes = [], []
    for other in TEMPERATURES:
        if other == temp:
            sets.append(values)
            codes.append(path["low_code"])
            continue
        name = f"t{other:g}".replace("-", "m")
        moved = header_copy(header, folder, f"header_{name}", temp=other)
        table = levels_at(folder, f"dac_{name}", moved, netlist, vdd, wide, target, other)
        sets.append(values | {"vp": table["vp"], "level_high": dict(zip(table["codes"].tolist(), table["high"].tolist())),
                              "level_low": dict(table["lows"])})
        codes.append(table["lock_code"])
    return sets, codes


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def model_readjust(folder, header, netlist, vdd, wide, corner):
    folder = Path(folder)
    path, codes, temp = readjust_tables(folder, header, netlist, vdd, wide)
    # The edge tables come from the lock point and serve every move: the frozen path's response to
    # a dip edge hardly changes over the codes and supplies that the moves reach.
    values, noise_figures = parameters(folder, header, netlist, vdd, wide, edges=True, path=path)
    (folder / "model.params").write_text(parameter_text(values))
    (cold, hot), temperature_codes = temperature_values(folder, header, netlist, vdd, wide, values, path, temp)
    for name, chosen, other in (("cold", cold, TEMPERATURES[0]), ("hot", hot, TEMPERATURES[1])):
        comment = f"block runs at this corner, DAC levels and vp at {other:g} C (fanref.model_bench)"
        (folder / f"model_{name}.params").write_text(parameter_text(chosen, (comment,)))

    names = ["readjust_error_mv", "abort_worst_lsb"]
    names += [f"{case}_{unit}" for case in [*SUPPLY_MOVES, "temperature"] for unit in ("error_mv", "ms")]
    names += [f"abort_{state}_lsb" for state in ("wait", "drop", "climb", "window")]
    figures = _needed(run_model(folder, "model_readjust", ["+params=model.params", "+cold=model_cold.params",
                                                           "+hot=model_hot.params", f"+vdd={vdd}", f"+wide={wide}",
                                                           "+trace=trace.txt"]), names)
    return {
        **{name: figures[name] for name in names},
        **{f"{name}_code": code for name, code in codes.items()},
        "cold_code": temperature_codes[0],
        "hot_code": temperature_codes[1],
        **noise_figures,
        "cpu_s": cpu_seconds(),
    }


def dnl_parameters(levels, vp):
    """Parameter file values from the level of every code with search high.

    Only the levels enter the DNL. vp is the run's own and gain follows from the end codes, and the
    comparator, lags and noise are the controller bench's nominal values.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (dnl.CODES,) or not np.all(np.isfinite(levels)):
        raise ModelError(f"the DNL needs a level for each of the {dnl.CODES} codes")
    gain = (levels[-1] - levels[0]) / (dnl.CODES - 1) * 256 / vp
    return {"vp": vp, "gain": float(gain), "level_high": dict(enumerate(levels.tolist())), **logic.NOMINAL}


DNL_COMMENTS = (
    "DAC levels of one mismatch sample with search high, from the carry steps into each bit and codes 0 and 255 (fanref.model_bench)",
    "vp from the run, gain from codes 0 and 255; " + ", ".join(logic.NOMINAL) + " are nominal design values that the DNL does not use",
)


def model_dnl(folder, header, netlist, vdd, wide, corner):
    codes = dnl.carry_codes()
    measured, vp = dnl.run_levels(folder, header, netlist, vdd, wide, codes)
    levels = dnl.carry_levels(dict(zip(codes, measured.tolist())))
    (Path(folder) / "model.params").write_text(parameter_text(dnl_parameters(levels, vp), DNL_COMMENTS))
    figures = _needed(run_model(folder, "model_dnl", ["+params=model.params"]), ["dnl_lsb", "dnl_signed_lsb", "dnl_code", "lsb_uv"])

    # the model must read back the DNL of the levels it was given
    expected, code = dnl.worst_step(levels)
    if abs(figures["dnl_lsb"] - expected) > 1e-5 or int(figures["dnl_code"]) != code:
        raise ModelError(f"the model's DNL {figures['dnl_lsb']} LSB at code {int(figures['dnl_code'])} differs from "
                         f"its levels' {expected:.6f} LSB at code {code}")
    return {
        "dnl_lsb": figures["dnl_lsb"],
        "dnl_signed_lsb": figures["dnl_signed_lsb"],
        "dnl_code": int(figures["dnl_code"]),
        "lsb_uv": figures["lsb_uv"],
        "vp_v": vp,
    }


BENCHES = {"model_dips": model_dips, "model_agreement": model_agreement, "model_dnl": model_dnl, "model_lock": model_lock,
           "model_readjust": model_readjust}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        folder = environment.folder()
        vdd = environment.number("SIGNOFF_VDD")
        wide = environment.range_pin()
        header, netlist = environment.text("SIGNOFF_HEADER"), environment.text("SIGNOFF_NETLIST")
        results = BENCHES[args.bench](folder, header, netlist, vdd, wide, os.environ.get("SIGNOFF_CORNER", ""))
    except (environment.SettingError, ModelError, dnl.DnlError, decks.DeckError, mismatch.MismatchError,
            measure.MeasureError, noise.NoiseError, settling.SettlingError, rawfile.RawFileError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
