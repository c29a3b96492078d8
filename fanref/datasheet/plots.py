"""The datasheet's plots, from the run folders."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402
import numpy as np  # noqa: E402

from .. import lock, measure, rawfile  # noqa: E402
from .reading import (CORNERS, DIP_POINT, RANGE_NAMES, READJUST_POINT, DatasheetError, read_readjust_trace,  # noqa: E402
                      read_trace, run_folders, temperature_sweep)

RIPPLE_HZ = 217.0

# an edge starts where the supply difference has moved 2 mV from its level before it
EDGE_THRESHOLD_MV = 2.0

FIGURE_SIZE = (6.0, 3.5)

FIGURE_DPI = 100

PNG_LIMIT = 100_000


def new_figure(rows=1, height=FIGURE_SIZE[1]):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(FIGURE_SIZE[0], height), dpi=FIGURE_DPI)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path} takes {size} bytes, over {PNG_LIMIT}")


def lock_codes(plot):
    half = np.real(plot["v(vdd)"])[-1] / 2
    return sum((np.real(plot[f"v(code{bit})"]) > half).astype(int) << bit for bit in range(8))


def plot_lock(spec, path):
    figure, (upper, lower) = new_figure(2)
    summary = {}
    for wide in (0, 1):
        raw = Path(spec) / "lock" / f"tt_wide_{wide}" / "lock.raw"
        plot = rawfile.read_plot(raw, "Transient")
        time = np.real(plot["time"]) * 1e3
        name = RANGE_NAMES[wide]
        upper.plot(time, np.real(plot["v(vref)"]), label=f"Vref, {name}")
        upper.plot(time, np.real(plot["v(vdd)"]) / 2, "--", linewidth=0.8, label=f"VDD/2, {name}")
        lower.step(time, lock_codes(plot), where="post", label=name)
        summary[wide] = lock.figures(raw)
        if "error_mv" not in summary[wide]:
            raise DatasheetError(f"{raw}: the run did not lock and settle")
    upper.set_ylabel("V")
    upper.set_ylim(0.55, 1.15)
    upper.legend(fontsize=6, ncol=2)
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    lower.legend(fontsize=6)
    save(figure, path)
    return summary


def plot_psrr(spec, path):
    figure, axis = new_figure()
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    at_ripple = {}
    for (corner, wide), folder in run_folders(spec, "psrr").items():
        plot = rawfile.read_plot(folder / "psrr.raw", "AC")
        frequency = np.real(plot["frequency"])
        supply = plot["v(vdd_ripple)"]
        rejection = 20 * np.log10(np.abs(supply)) - 20 * np.log10(np.abs(plot["v(vref_frozen)"]))
        style = "-" if wide else "--"
        axis.semilogx(frequency, rejection, style, color=colours[corner], label=f"{corner}, {RANGE_NAMES[wide]}")
        at_ripple[(corner, wide)] = measure.psrr_db(frequency, plot["v(vref_frozen)"], supply, RIPPLE_HZ)
        if (corner, wide) == ("tt", 0):
            plain = 20 * np.log10(np.abs(supply)) - 20 * np.log10(np.abs(plot["v(plain)"]))
            axis.semilogx(frequency, plain, ":", color="grey", label="plain divider, tt")
            at_ripple["plain"] = measure.psrr_db(frequency, plot["v(plain)"], supply, RIPPLE_HZ)
    axis.axvline(RIPPLE_HZ, color="black", linewidth=0.5)
    axis.axhline(50, color="red", linewidth=0.5, linestyle="-.")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=6, ncol=2)
    save(figure, path)
    return at_ripple


def plot_temperature(spec, path):
    figure, axis = new_figure()
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")))
    for (corner, wide), folder in run_folders(spec, "psrr").items():
        temperature, vref = temperature_sweep(folder / "temperature.raw")
        centre = np.interp(25.0, temperature, vref)
        style = "-" if wide else "--"
        axis.plot(temperature, (vref - centre) * 1e3, style, marker=".", color=colours[corner],
                  label=f"{corner}, {RANGE_NAMES[wide]} ({centre:.3f} V at 25 °C)")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("Vref − Vref(25 °C) (mV)")
    axis.legend(fontsize=6, ncol=2)
    save(figure, path)


def plot_dips(spec, path):
    trace = read_trace(Path(spec) / "model_dips" / DIP_POINT / "trace.txt")
    figure, (upper, lower) = new_figure(2)
    time = trace["time"] * 1e3
    upper.plot(time, trace["vdd"], linewidth=0.8)
    upper.set_ylabel("vdd (V)")
    lower.step(time, trace["code"], where="post")
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    finished = np.flatnonzero(trace["done"] > 0.5)
    if not len(finished):
        raise DatasheetError("the traced search never raised done")
    done = time[finished[0]]
    for axis in (upper, lower):
        axis.axvline(done, color="black", linewidth=0.5, linestyle="--")
    save(figure, path)
    return {"done_ms": float(done), "code": int(trace["code"][-1]), "first_ms": float(time[0])}


def edge_starts(time, supply):
    """Start of the rising edge and of the falling edge after it, from the supply difference (mV)."""
    rise = measure.crossing(time, supply, supply[0] + EDGE_THRESHOLD_MV, rising=True)
    fall = measure.crossing(time, supply, np.max(supply) - EDGE_THRESHOLD_MV, rising=False, after=rise)
    return rise, fall


def plot_edges(spec, path):
    raw = Path(spec) / "model_dips" / DIP_POINT / "edges.raw"
    plot = rawfile.read_plot(raw, "Transient")
    time = np.real(plot["time"]) * 1e6
    supply = np.real(plot["v(supply_edge)"] - plot["v(supply_twin)"]) * 1e3
    vdiv = np.real(plot["v(vdiv_edge)"] - plot["v(vdiv_twin)"]) * 1e3
    vref = np.real(plot["v(vref_edge)"] - plot["v(vref_twin)"]) * 1e3
    edges = edge_starts(time, supply)

    figure, (upper, lower) = new_figure(2)
    upper.plot(time, supply, label="supply")
    upper.plot(time, vdiv, label="vdiv")
    upper.set_ylabel("mV")
    upper.legend(fontsize=6)
    lower.plot(time, vref, color="tab:green")
    lower.set_ylabel("Vref (mV)")
    lower.set_xlabel("time (µs)")
    for axis in (upper, lower):
        for edge in edges:
            axis.axvline(edge, color="black", linewidth=0.5, linestyle="--")
    save(figure, path)
    return {"rise_us": edges[0], "fall_us": edges[1], "vref_low_mv": float(vref.min()), "vref_high_mv": float(vref.max())}


def plot_dnl(runs, path):
    figure, axis = new_figure()
    for table in runs.values():
        axis.plot(table[:, 0], table[:, 1], linewidth=0.5)
    axis.axhline(0.5, color="red", linewidth=0.5, linestyle="-.")
    axis.axhline(-0.5, color="red", linewidth=0.5, linestyle="-.")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    save(figure, path)
    return max(float(np.max(np.abs(table[:, 1]))) for table in runs.values())


def plot_readjust(spec, path, corner="tt", wide=0):
    """The model's re-adjustment after the temperature move, from the start of the trace to the end of adjusting."""
    trace = read_readjust_trace(Path(spec) / "model_readjust" / f"{corner}_{READJUST_POINT}_wide_{wide}" / "trace.txt")
    # the bench stops the trace on the strobe before adjusting falls
    adjusting = np.flatnonzero(trace["adjusting"] > 0.5)
    if not len(adjusting) or not adjusting[0]:
        raise DatasheetError("the traced re-adjustment has no strobe before adjusting rose")
    if np.any(trace["adjusting"][adjusting[0]:] < 0.5):
        raise DatasheetError("adjusting fell inside the traced re-adjustment")
    start, end = trace["time"][adjusting[0]], trace["time"][-1]
    time = (trace["time"] - start) * 1e3
    peak = float(np.max(trace["vdd"]))

    figure, (supply, reference, codes) = new_figure(3, height=4.5)
    supply.plot(time, trace["vdd"], linewidth=0.6)
    supply.set_ylabel("vdd (V)")
    reference.plot(time, trace["vref"], label="Vref")
    reference.axhline(peak / 2, color="black", linewidth=0.6, linestyle="--", label="peak VDD/2")
    reference.set_ylabel("V")
    reference.legend(fontsize=6)
    codes.step(time, trace["code"], where="post", label="code")
    codes.set_ylabel("code")
    codes.yaxis.set_major_locator(MaxNLocator(integer=True))
    codes.set_xlabel("time from the start of the re-adjustment (ms)")
    flags = codes.twinx()
    flags.step(time, trace["search"] * 0.9, where="post", color="tab:orange", linewidth=0.8, label="search")
    flags.step(time, trace["adjusting"], where="post", color="tab:green", linewidth=0.8, label="adjusting")
    flags.set_ylim(-0.1, 1.6)
    flags.set_yticks([])
    flags.legend(fontsize=6, loc="upper right")
    save(figure, path)
    before = int(trace["code"][adjusting[0] - 1])
    return {"duration_ms": (end - start) * 1e3, "code_before": before, "code_after": int(trace["code"][-1]),
            "error_mv": (float(trace["vref"][-1]) - peak / 2) * 1e3}
