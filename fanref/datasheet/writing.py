"""The datasheet's text: figures in words, the row table and the document."""

import math
import re
from pathlib import Path

from .. import measure
from . import plots
from .reading import (ANALOG_CONFIG, ANALOG_NETLIST, CORE, CORNERS, MODELS_CONFIG, NETLIST, RANGE_NAMES,
                      READJUST_CASES, ROOT, DatasheetError, Judged, abort_run, noise, read_dnl, read_pending,
                      read_rows, read_values, readjustments, settling, supply_currents, temperature_spans, verdict,
                      vref_noise)

DOC = ROOT / "doc"

LAYOUT_PICTURE = "fanref_dac_core.png"

UNITS = {"uA": "µA", "us": "µs", "deg": "°", "uV": "µV"}


def limit_text(row):
    unit = unit_text(row.unit)
    if row.minimum is not None and row.maximum is not None:
        text = f"{limit(row.minimum)} to {limit(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {limit(row.minimum)}{unit}"
    else:
        text = f"at most {limit(row.maximum)}{unit}"
    if row.statistic == "3sigma":
        text += f", mean ± 3σ of {row.samples} samples"
    elif row.samples:
        text += f", each of {row.samples} samples"
    return text


def unit_text(unit):
    if not unit:
        return ""
    unit = UNITS.get(unit, unit)
    return unit if unit == "°" else f" {unit}"


def limit(value):
    return f"{value:g}".replace("-", "−")


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def folder_text(name):
    """A run folder's name in words, for example "tt, 1.98 V, narrow" for tt_vdd_1.98_wide_0."""
    corner = next((corner for corner in CORNERS if name.startswith(corner)), None)
    if corner is None:
        return name
    point = " ".join(f"{key}={value}" for key, value in re.findall(r"(vdd|wide|code)_([\d.]+)", name))
    return ", ".join(filter(None, [corner, point_text(point)]))


def duration(microseconds):
    return f"{number(microseconds * 1e3)} ns" if microseconds < 1 else f"{number(microseconds)} µs"


def number(value):
    """A figure to about three significant digits, with a true minus sign."""
    if value == 0:
        return "0"
    if value == round(value) and abs(value) < 1e4:
        text = str(int(round(value)))
    else:
        digits = min(4, max(0, 2 - math.floor(math.log10(abs(value)))))
        text = f"{value:.{digits}f}"
    return text.replace("-", "−")


def point_text(point):
    """A run's point in words, for example "1.62 V, wide" for "vdd=1.62 wide=1"."""
    words = []
    for part in re.split(r"[ ,]+", point.strip()):
        name, _, value = part.partition("=")
        if not value:
            continue
        if name == "vdd":
            words.append(f"{value} V")
        elif name == "wide":
            words.append(RANGE_NAMES.get(int(float(value)), part))
        elif name == "code":
            words.append(f"code {value}")
        elif name == "ramp_us":
            words.append(f"{value} µs ramp")
        elif name == "forced":
            if float(value):
                words.append("tap held")
        else:
            words.append(part)
    sample = re.search(r"\bsample (\d+)", point)
    if sample:
        words.append(f"sample {sample[1]}")
    return ", ".join(words)


def margin(value, row):
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def corner_cell(row, values):
    """The figure of one corner: the worst point, or both ends of the mean ± 3σ span."""
    if not values:
        raise DatasheetError(f"{row.name}: no values to judge")
    unit = unit_text(row.unit)
    if row.statistic == "3sigma":
        low = min(value.value for value in values)
        high = max(value.value for value in values)
        return f"{number(low)} to {number(high)}{unit}"
    worst = measure.worst([value.value for value in values], row.minimum, row.maximum)
    chosen = next(value for value in values if value.value == worst)
    where = point_text(chosen.point) if len(values) > 1 else ""
    return f"{number(worst)}{unit}" + (f" ({where})" if where else "")


def judge(row, values):
    """A row's figure at each corner and its status over every value it has."""
    mine = [value for value in values if value.row == row.name]
    netlist = ANALOG_NETLIST if row.config == "analog" else NETLIST.get(row.name)
    if netlist is None:
        raise DatasheetError(f"row {row.name} has no netlist entry in the datasheet script")
    judged = Judged(row, netlist)
    for corner in CORNERS:
        here = [value for value in mine if value.corner == corner]
        if here:
            judged.cells[corner] = corner_cell(row, here)
        elif corner in row.corners:
            judged.cells[corner] = "not run" if mine else ""
        else:
            judged.cells[corner] = "–"
    if mine:
        judged.measured = True
        missed = [value for value in mine if margin(value.value, row) < 0]
        absent = [corner for corner in row.corners if not any(value.corner == corner for value in mine)]
        if missed:
            corners = sorted({value.corner for value in missed}, key=CORNERS.index)
            judged.status = "missed at " + and_list(corners)
        elif absent:
            judged.status = "not run at " + and_list(absent)
        else:
            judged.status = "met"
    if row.stretch:
        judged.status += " (stretch)"
    return judged


def noise_table(figures):
    lines = ["| Corner | Range | Density at 1 kHz | rms, 20 Hz to 20 kHz |", "|---|---|---|---|"]
    for (corner, wide), (density, audio) in sorted(figures.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        lines.append(f"| {corner} | {RANGE_NAMES[wide]} | {number(density)} µV/√Hz | {number(audio)} µV |")
    return "\n".join(lines)


CASE_WORDS = {
    "up40": "supply peak up 40 mV",
    "down40": "supply peak down 40 mV",
    "down120": "supply peak down 120 mV",
    "temperature": "−20 to 85 °C, supply held",
}
CLOCK_MS = 3.571e-3
# a re-adjustment of one window: the wait, eight climb steps, the window and the hold
FIRST_WINDOW_MS = (16 + 8 + 2048 + 8) * CLOCK_MS
WINDOW_MS = 2048 * CLOCK_MS
SILENCE_MS = 2**18 * CLOCK_MS


def windows(lock_code, final_code):
    """Windows of a re-adjustment from lock_code to final_code: one more for every further 8 codes down."""
    return max(1, (lock_code - final_code) // 8 + 1)


def readjust_text(readjusted):
    runs, currents, abort = readjusted["runs"], readjusted["currents"], readjusted["abort"]
    lines = [
        "### Re-adjustment",
        "",
        "The `model_readjust` bench locks the model at 1.86 V with the short window, moves the supply's peak or "
        "the temperature, and lets the part re-adjust with the 217 Hz dips and the decision noise on, four "
        "seeds a case, at every corner and in both ranges (model, `SILENCE_CLOCKS` at 32). The table gives the "
        "worst Vref against the new peak VDD/2 and the time from the start of the re-adjustment to the fall of "
        "`adjusting`, against the plan's 7.4 ms for one window and 7.3 ms for each further 8 codes down.",
        "",
        "| Move | Vref − new peak VDD/2, worst | Windows | Time | Plan |",
        "|---|---|---|---|---|",
    ]
    for case in READJUST_CASES:
        errors = {key: found[f"{case}_error_mv"] for key, found in runs.items()}
        worst = max(errors, key=lambda key: abs(errors[key]))
        final = "hot_code" if case == "temperature" else f"{case}_code"
        start = "cold_code" if case == "temperature" else "lock_code"
        counts = sorted({windows(int(found[start]), int(found[final])) for found in runs.values()})
        times = [found[f"{case}_ms"] for found in runs.values()]
        plans = [FIRST_WINDOW_MS + (count - 1) * WINDOW_MS for count in counts]
        lines.append(
            f"| {CASE_WORDS[case]} | {number(errors[worst])} mV ({worst[0]}, {RANGE_NAMES[worst[1]]}) | "
            f"{'–'.join(str(count) for count in dict.fromkeys([counts[0], counts[-1]]))} | "
            f"{' to '.join(dict.fromkeys([number(min(times)), number(max(times))]))} ms | "
            f"{' to '.join(number(plan) for plan in dict.fromkeys([plans[0], plans[-1]]))} ms |")
    lines += [
        "",
        "The frozen path's responses to the dip edges are measured once, at the lock point, and serve every "
        "move. In the temperature case the DAC levels and `vp` come from block runs at −20 and 85 °C, while the "
        "comparator, the divider, the lags and the noise stay at the corner's own temperature.",
        "",
    ]
    slow = max(found["temperature_ms"] for (corner, _), found in runs.items() if corner == "tt")
    duty = slow / (SILENCE_MS + slow)
    for wide in (0, 1):
        locked, searching = currents[wide]
        average = locked + duty * (searching - locked)
        lines.append(
            f"In the {RANGE_NAMES[wide]} range at tt the part draws {number(locked)} µA once locked and "
            f"{number(searching)} µA with the comparator and divider on (`lock` bench, {CORE}). Re-adjusting every "
            f"{number(SILENCE_MS / 1e3)} s of silence, with the comparator and divider on for {number(slow)} ms "
            f"({number(duty * 100)} % of the time, the temperature case on the model), it averages "
            f"{number(average)} µA.")
        lines.append("")
    lines += [
        f"When `silent` falls in the climb of a re-adjustment on transistors (`abort` bench, tt, 1.62 V, narrow, "
        f"{CORE}), the code has dropped from {int(abort['code_before'])} to {int(abort['lowest_code'])} and stands "
        f"at {int(abort['unmute_code'])}, and Vref lies {number(abort['unmute_step_lsb'])} LSB from its old value. "
        f"The old code comes back on that clock, and when `adjusting` falls {number(abort['unmute_to_end_us'])} µs "
        f"later Vref is {number(abort['abort_error_lsb'])} LSB from where it was before the re-adjustment.",
        "",
    ]
    return lines


def row_table(judged, commit):
    lines = [
        "| Row | Condition | Limit | tt | ss_cold | ff_hot | Netlist | Run | Status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for item in judged:
        row = item.row
        name = f"`{row.name}`" + (" (own)" if row.own else "") + (" (DAC core)" if row.config == "analog" else "")
        cells = [item.cells[corner] for corner in CORNERS]
        run = commit if item.measured else ""
        lines.append(f"| {name} | {row.about} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {item.netlist} | {run} | {item.status} |")
    return "\n".join(lines)


def build(folder, analog, commit, draft=None, doc=DOC, dips=None):
    folder, doc = Path(folder), Path(doc)
    spec = folder / "spec"
    values = read_values(spec / "values.csv")
    rows = read_rows(MODELS_CONFIG, "models")
    if analog is not None:
        analog_values = read_values(Path(analog) / "spec" / "values.csv")
        analog_rows = read_rows(ANALOG_CONFIG, "analog")
    else:
        analog_values, analog_rows = [], read_rows(ANALOG_CONFIG, "analog")
    judged = [judge(row, values) for row in rows] + [judge(row, analog_values) for row in analog_rows]
    if not (doc / LAYOUT_PICTURE).is_file():
        raise DatasheetError(f"{doc / LAYOUT_PICTURE} is missing (make layout-plot)")

    doc.mkdir(parents=True, exist_ok=True)
    locked = plots.plot_lock(spec, doc / "datasheet_lock.png")
    rejection = plots.plot_psrr(spec, doc / "datasheet_psrr.png")
    plots.plot_temperature(spec, doc / "datasheet_temperature.png")
    spans = temperature_spans(spec)
    dipped = plots.plot_dips(Path(dips) / "spec" if dips else spec, doc / "datasheet_dips.png")
    edges = plots.plot_edges(spec, doc / "datasheet_edges.png")
    dnl_folder = spec / "model_dnl"
    dnl = plots.plot_dnl(read_dnl(dnl_folder), doc / "datasheet_dnl.png") if dnl_folder.is_dir() else None
    settled = settling(spec)
    noisy = noise(spec)
    hum = vref_noise(spec)
    verdicts = {"models": verdict(folder), "analog": verdict(analog) if analog is not None else None}
    readjusted = {
        "runs": readjustments(spec),
        "currents": supply_currents(spec),
        "abort": abort_run(spec),
        "traced": plots.plot_readjust(spec, doc / "datasheet_readjust.png"),
    }

    text = document(judged, commit, draft, locked, rejection, spans, dipped, edges, dnl, settled, noisy, hum, verdicts,
                    readjusted)
    (doc / "datasheet.md").write_text(text)
    return text


def document(judged, commit, draft, locked, rejection, spans, dipped, edges, dnl, settled, noisy, hum, verdicts,
             readjusted):
    source = f"the CI run of commit {commit}"
    header = (f"This datasheet is generated by `python3 -m fanref.datasheet` (`make datasheet`) from {source}, "
              "and every figure in it comes from that run unless it says otherwise. Edit the script, not this file.")
    if draft:
        header = (f"Draft, generated by `python3 -m fanref.datasheet` from {draft}. These are not one CI run, so "
                  "no figure here may be quoted until the datasheet is regenerated from a whole CI run with "
                  "`make datasheet`.")
    worst_span = max(spans, key=spans.get)
    tt_spans = [spans[("tt", wide)] for wide in (0, 1)]
    worst_rejection = min((key for key in rejection if key != "plain"), key=rejection.get)
    verdict_text = f"That run ended in SIGNOFF {verdicts['models']} for the whole reference"
    verdict_text += (f" and SIGNOFF {verdicts['analog']} for the drawn DAC core." if verdicts["analog"]
                     else ". The DAC core's own configuration was not given to the script.")
    pending = read_pending()
    # the datasheet's own pending entry is this file
    pending = [(name, reason) for name, reason in pending if name != "datasheet"]

    parts = [
        "# Fanref datasheet",
        "",
        header,
        "",
        "Fanref is a mid-rail bias reference for the Class-D earbud and hearing-aid driver of a wearable "
        "audio chip, on SKY130. It finds half the supply's peak once, at start-up, and then holds that level "
        "from a bandgap, so the ripple that a radio's bursts put on the supply at 217 Hz hardly reaches the "
        "driver's bias.",
        "",
        "After reset the controller steps an 8-bit current-mode R-2R DAC up by one code on each rising edge "
        "of the 280 kHz clock for as long as the comparator finds the DAC output below VDD/2 from a switched "
        "resistor divider. The code never steps down, so a supply dip in the middle of the search can only "
        "delay it. After a quiet window of 32 clocks (2048 with `long_win` high) without a step, the "
        "controller raises `done`, freezes the code and powers the comparator and the divider down.",
        "",
        "From then on Vref depends on the bandgap tap (0.600 V in the wide range, 0.760 V in the narrow one), "
        "the ladder's resistor ratios and the I/V amplifier's feedback resistors. A half-LSB search leg sits "
        "on the summing node during the climb and leaves with `done`, so the frozen Vref lands within about "
        "half an LSB of the peak VDD/2. While the quiet window runs, the comparator's guard offset (about "
        "0.65 mV) is switched in from the 17th quiet clock after a step (the 65th with the long window), so "
        "noise or a supply edge after the climb cannot add a late step, while a climb that noise stopped one "
        "strobe short still steps early in the window.",
        "",
        "The frozen Vref drifts a few millivolts over temperature with the code held, and the supply's peak "
        "may move over hours, so the controller follows it while the driver is muted. Once `silent` has been "
        "high for 2^18 clocks in a row (0.94 s), it raises `adjusting` and `search`, waits 16 clocks, drops the "
        "code by 8 and climbs again with the 2048-clock window. A window that ends without a step drops the code "
        "by 8 more. When `silent` falls before the end, the old code comes back. Either way `adjusting` stays "
        "high for 8 clocks after `search` falls, so Vref has settled before the driver may play again.",
        "",
        "The analog blocks are SPICE subcircuits on the kit's devices. The controller is SystemVerilog and runs "
        "inside ngspice through d_cosim in the transistor benches. The DAC core (ladder, switches, their "
        "drivers and the I/V amplifier) is drawn, and every bench that holds it simulates its extracted "
        "layout, while the other blocks are simulated from their schematics. The dip and noise figures come "
        "from a real-number model whose parameters are block simulations at the same corner.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Function |",
        "|---|---|---|",
        "| `vdd`, `vss` | supply | 1.62 to 1.98 V |",
        "| `clk` | in | 280 kHz search clock |",
        "| `rst_n` | in | low resets the search; release it once the supply has reached 1.62 V, either settled or "
        "still rising at least 37 mV/ms (narrow) or 52 mV/ms (wide) until it settles |",
        "| `wide` | in | 1 selects 0.60 to 1.10 V (vp 0.600 V), 0 selects 0.76 to 1.04 V (vp 0.760 V) |",
        "| `long_win` | in | 1 selects the 2048-clock quiet window, 0 the 32-clock one |",
        "| `silent` | in | high while the driver is muted; 2^18 silent clocks in a row start a re-adjustment. "
        "It is sampled on every rising edge of `clk` without a synchroniser, so it must come from `clk`'s domain |",
        "| `vref` | out | the reference, into the driver's 100 pF |",
        "| `done`, `clip`, `code[7:0]` | out | search finished, search ended at code 255, the frozen code (for test) |",
        "| `adjusting` | out | high while a re-adjustment runs and for 8 clocks after it; the driver must stay "
        "muted while it is high, because Vref may then sit up to many LSB below its value |",
        "",
        "`wide` and `long_win` are sampled when `rst_n` is released and held until the next reset. `done` stays "
        "high through a re-adjustment.",
        "",
        "### Reset contract",
        "",
        "The slopes in the `rst_n` row follow from the short window. Once the first step has come, 32 quiet "
        "clocks (114 µs) end the search. The guard stays low for the first 16 of them and is up for the rest, "
        "so each further step needs VDD/2 to rise one LSB plus the guard within the window. The slopes hold "
        "for the guard's 1.0 mV bound. A release below 1.62 V can fail. Below about 1.45 V the bandgap drops out "
        "and the comparator can rightly read below, so the code climbs and freezes far from VDD/2 (this fails at "
        "the slow corner, cold, released at 1.40 V on a 37 mV/ms ramp). Before the first step the window is "
        "2048 clocks, so a supply that takes longer than that to bring VDD/2 to the code-0 level locks at code 0.",
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| Supply | 1.62 to 1.98 V |",
        "| Temperature | −20 to 85 °C |",
        "| Clock | 280 kHz (3.571 µs) |",
        "| Load on `vref` | 100 pF |",
        "| Wide range (`wide` = 1) | Vref 0.60 to 1.10 V |",
        "| Narrow range (`wide` = 0) | Vref 0.76 to 1.04 V |",
        "",
        "The corners are tt (27 °C, 1.8 V), ss_cold (ss, −20 °C, 1.62 V, resistors and capacitors high) and "
        "ff_hot (ff, 85 °C, 1.98 V, resistors and capacitors low). Rows that sweep the supply (`vdd`) run "
        "at the corner's process and temperature with that supply.",
        "",
        "## Results",
        "",
        f"{verdict_text} Each corner's column gives the worst figure over the row's points at that corner, "
        "with the point in parentheses. A mean ± 3σ row gives the lowest and highest end of its span. "
        "Rows marked (own) are the project's additions to the specification. A stretch row gates nothing.",
        "",
        row_table(judged, commit),
        "",
        "### Further figures",
        "",
        f"Vref settles within 0.05 LSB of its frozen value {duration(settled['settle_us'])} after `done` "
        f"at worst ({folder_text(settled['settle_run'])}), and dips at most {number(-settled['done_dip_mv'])} mV "
        f"below it ({folder_text(settled['dip_run'])}), over {settled['runs']} lock runs of the `lock` bench "
        f"({CORE}).",
        "",
        f"The noise at the comparator's decision is {number(noisy['least_uv'] / 1e3)} to "
        f"{number(noisy['greatest_uv'] / 1e3)} mV rms over {noisy['runs']} model runs "
        f"(largest in `{noisy['worst_run'][0]}` at {folder_text(noisy['worst_run'][1])}). It is an estimate from one .noise run of the connected search "
        "path at the comparator preamplifier's output, integrated from 20 Hz and referred to the input, "
        "because ngspice has no periodic noise analysis and its devices are silent in a transient. The model "
        "draws it at every strobe as a sum of first-order processes, one a decade, fitted to its spectrum. The "
        "bandgap's share of the flicker noise rests on the kit's pnp card alone: its 0.68 µm emitters make "
        "about a tenth of the flicker voltage of the 3.4 µm ones at the same base current only because the "
        "card gives them af = 1.61 against 1.30, with the same kf.",
        "",
        "After lock the driver hears the frozen Vref's own noise, with the comparator and divider powered "
        "down. The table gives it at the lock code of each `psrr` run, as an estimate from .noise of the "
        f"frozen path ({CORE}).",
        "",
        noise_table(hum),
        "",
        f"Over −20 to 85 °C with the code held, the frozen Vref spans {number(tt_spans[0])} mV (narrow) and "
        f"{number(tt_spans[1])} mV (wide) at tt, and {number(spans[worst_span])} mV at worst "
        f"({worst_span[0]}, {RANGE_NAMES[worst_span[1]]}), from the `psrr` bench's temperature sweep "
        f"({CORE}).",
        "",
        f"At 217 Hz the frozen Vref rejects the supply by {number(rejection[worst_rejection])} dB at worst "
        f"({worst_rejection[0]}, {RANGE_NAMES[worst_rejection[1]]}), where a plain 2 × 200 kΩ divider with "
        f"100 pF rejects {number(rejection['plain'])} dB. That divider's pole lies at 15.9 kHz, so at 217 Hz "
        "it rejects only its own division by two, where the specification quotes about 11 dB.",
        "",
        *readjust_text(readjusted),
        "## Plots",
        "",
        "![Lock transient at tt](datasheet_lock.png)",
        "",
        f"Lock at tt on a settled 1.8 V supply, both ranges ({CORE}, `lock` bench): code "
        f"{locked[0]['code']} after {number(locked[0]['time_ms'])} ms (narrow) and code {locked[1]['code']} "
        f"after {number(locked[1]['time_ms'])} ms (wide).",
        "",
        "![PSRR of the frozen Vref](datasheet_psrr.png)",
        "",
        f"Supply rejection of the frozen Vref at each corner and range, and of the plain divider at tt ({CORE}, "
        "`psrr` bench). The vertical line marks 217 Hz and the dash-dotted one the specification's 50 dB.",
        "",
        "![Vref against temperature](datasheet_temperature.png)",
        "",
        f"Change of the frozen Vref from its value at 25 °C over −20 to 85 °C, code held at the lock code of "
        f"each corner ({CORE}, `psrr` bench).",
        "",
        "![Re-adjustment on the model](datasheet_readjust.png)",
        "",
        f"One re-adjustment of the model after the temperature moved from −20 to 85 °C with the code held "
        f"(model, `model_readjust` bench, tt, 1.86 V, narrow, 217 Hz dips and decision noise on). The code goes "
        f"from {readjusted['traced']['code_before']} to {readjusted['traced']['code_after']}, and `adjusting` falls "
        f"{number(readjusted['traced']['duration_ms'])} ms after it rose. The trace ends on the last strobe "
        "before `adjusting` falls. Its Vref holds the frozen path's response to the last dip edge and ends "
        f"{number(readjusted['traced']['error_mv'])} mV from the peak VDD/2, while the bench judges the settled "
        f"level without it, which reads {number(readjusted['runs'][('tt', 0)]['temperature_error_mv'])} mV at worst "
        "over the case's four seeds.",
        "",
        "![Dipped lock on the model](datasheet_dips.png)",
        "",
        f"One search of the model under 200 mV dips at 217 Hz and 12.5 % duty, with the first dip at reset "
        f"release (model, `model_dips` bench, tt, 1.98 V, narrow, 2048-clock window). `done` rises at "
        f"{number(dipped['done_ms'])} ms (dashed line) with code {dipped['code']}.",
        "",
        "![Vref after the dip edges](datasheet_edges.png)",
        "",
        f"Supply, `vdiv` and Vref of the frozen path after the 5 µs edges of a 200 mV dip, less an undisturbed "
        f"twin ({CORE}, the `model_dips` bench's edge run at tt, 1.98 V, narrow). The rising edge starts at "
        f"{edges['rise_us']:.0f} µs and the falling edge at {edges['fall_us']:.0f} µs (dashed lines). Vref moves between {number(edges['vref_low_mv'])} and "
        f"{number(edges['vref_high_mv'])} mV.",
        "",
    ]
    if dnl is None:
        parts += [
            "The narrow-range DNL plot waits for the `model_dnl` bench, which this run does not hold.",
            "",
        ]
    else:
        parts += [
            "![Narrow-range DNL on the model](datasheet_dnl.png)",
            "",
            f"DNL of every code in the narrow range under mismatch, one line a sample (model, `model_dnl` bench, "
            f"tt). The largest magnitude is {number(dnl)} LSB against the 0.5 LSB stretch limit.",
            "",
        ]
    parts += [
        "### DAC core layout",
        "",
        f"![DAC core layout]({LAYOUT_PICTURE})",
        "",
        "The drawn DAC core, pictured by `make layout-plot` from the GDS that `make layout` writes at the same "
        "commit, not from the CI run.",
        "",
        "## Open items",
        "",
    ]
    if pending:
        parts += [
            "These items stand open in the sign-off, each with its reason as the project records it.",
            "",
            "| Item | Reason |",
            "|---|---|",
            *[f"| `{name}` | {reason} |" for name, reason in pending],
            "",
        ]
    else:
        parts += ["No item stands open.", ""]
    return "\n".join(parts)
