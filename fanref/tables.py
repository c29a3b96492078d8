"""gm/ID, switch and delay tables of the kit's devices, from ngspice sweeps (make tables)."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import rawfile

KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name, process, supply, temperature, passive corner
CORNERS = [("tt", "tt", 1.8, 27), ("ss_cold", "ss", 1.62, -20), ("ff_hot", "ff", 1.98, 85)]

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4]),
}
WIDTH = 10.0
DRAIN_VOLTS = 0.6
SWITCH_SOURCES = [0.6, 0.76, 0.9, 1.1]
LOADS_FF = [5, 20, 100, 500]
INVERTER = {"wn": 0.42, "wp": 1.0, "l": 0.15}


def header(process, temperature):
    return [f".lib {KIT_LIBRARY} {process}", f".temp {temperature}", ".option scale=1u"]


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def gm_id_deck(device, process, temperature):
    polarity, lengths = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep of {device}", *header(process, temperature), "vgs g 0 0", f"vds d 0 {sign * DRAIN_VOLTS}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 {junctions(WIDTH)}")
        inner = f"m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"@{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vdsat")]
    sweep = f"dc vgs 0 {sign * 1.8} {sign * 0.01}"
    lines += [".control", "save " + " ".join(saves), sweep, "write sweep.raw " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines)


def switch_deck(device, process, temperature, supply):
    """On-resistance of a 1 um wide switch whose both ends sit at a source level, gate fully driven."""
    polarity, lengths = DEVICES[device]
    gate = supply if polarity == "n" else 0
    body = "0" if polarity == "n" else "src"
    lines = [f"switch sweep of {device}", *header(process, temperature), "vsrc src 0 0.6", "vtest d src 0", f"vg g 0 {gate}"]
    lines += [f"xm0 d2 g src {body} sky130_fd_pr__{device} w=1 l={lengths[0]} nf=1 {junctions(1)}", "itest d2 d 1u"]
    levels = " ".join(f"{level}" for level in SWITCH_SOURCES)
    lines += [".control", f"foreach level {levels}", "alter vsrc dc = $level", "op",
              "let ron = (v(d2) - v(src)) / 1e-6", 'echo "ron $level $&ron"', "end", ".endc", ".end"]
    # Where a PMOS's well sits on the switched node, its source is that node and the body rides with it.
    return "\n".join(lines)


def delay_deck(process, temperature, supply):
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]
    lines = [f"inverter delay at {supply} V", *header(process, temperature), f"vdd vdd 0 {supply}",
             f"vin in 0 pulse 0 {supply} 1n 50p 50p 5n 10n"]
    for index, load in enumerate(LOADS_FF):
        lines += [f"xp{index} out{index} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} nf=1 {junctions(wp)}",
                  f"xn{index} out{index} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length} nf=1 {junctions(wn)}",
                  f"c{index} out{index} 0 {load}f"]
    lines += [".control", "tran 1p 12n"]
    for index, load in enumerate(LOADS_FF):
        lines += [f"meas tran fall{index} trig v(in) val={supply / 2} rise=1 targ v(out{index}) val={supply / 2} fall=1",
                  f"meas tran rise{index} trig v(in) val={supply / 2} fall=1 targ v(out{index}) val={supply / 2} rise=1",
                  f'echo "delay {load} $&fall{index} $&rise{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines)


def run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode or "error" in (result.stdout + result.stderr).lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return result.stdout


def gm_id_table(device, corner, folder):
    name, process, _, temperature = corner
    run(gm_id_deck(device, process, temperature), folder)
    plot = rawfile.read_plot(folder / "sweep.raw", "DC")
    gate = np.abs(np.real(plot["v-sweep"]))
    rows = []
    for index, length in enumerate(DEVICES[device][1]):
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        current = np.abs(np.real(plot[f"{inner}[id]"]))
        gm = np.abs(np.real(plot[f"{inner}[gm]"]))
        gds = np.abs(np.real(plot[f"{inner}[gds]"]))
        cgg = np.abs(np.real(plot[f"{inner}[cgg]"]))
        vdsat = np.abs(np.real(plot[f"{inner}[vdsat]"]))
        useful = current > 1e-12
        for row in zip(gate[useful], current[useful] / WIDTH, gm[useful] / current[useful], gds[useful] / current[useful],
                       gm[useful] / (2 * np.pi * np.maximum(cgg[useful], 1e-18)), vdsat[useful]):
            rows.append((length, *row))
    return rows


def write_tables(out, runs_at_once):
    work = out / "runs"
    jobs = {}
    with ThreadPoolExecutor(runs_at_once) as pool:
        for device in DEVICES:
            for corner in CORNERS:
                jobs[("gmid", device, corner[0])] = pool.submit(gm_id_table, device, corner, work / f"{device}_{corner[0]}")
                jobs[("switch", device, corner[0])] = pool.submit(
                    run, switch_deck(device, corner[1], corner[3], corner[2]), work / f"switch_{device}_{corner[0]}")
        for corner in CORNERS:
            jobs[("delay", corner[0])] = pool.submit(run, delay_deck(corner[1], corner[3], corner[2]), work / f"delay_{corner[0]}")
    for key, job in jobs.items():
        if key[0] == "gmid":
            rows = job.result()
            np.savetxt(out / f"{key[1]}_{key[2]}.csv", np.array(rows), delimiter=",", fmt="%.6g",
                       header=f"generated by fanref/tables.py (make tables): {key[1]} W={WIDTH} um |VDS|={DRAIN_VOLTS} V at {key[2]}\n"
                              "l_um,vgs,id_per_w,gm_id,gds_id,ft,vdsat")
    with open(out / "switches.csv", "w") as table:
        table.write("# generated by fanref/tables.py (make tables): on-resistance of a 1 um wide switch, minimum length, gate at the rail\n")
        table.write("device,corner,source_v,ron_ohm_um\n")
        for (kind, *rest), job in jobs.items():
            if kind == "switch":
                for line in job.result().splitlines():
                    if line.startswith("ron "):
                        _, level, value = line.split()
                        table.write(f"{rest[0]},{rest[1]},{level},{abs(float(value)):.6g}\n")
    with open(out / "inverter_delay.csv", "w") as table:
        table.write(f"# generated by fanref/tables.py (make tables): inverter wn={INVERTER['wn']} wp={INVERTER['wp']} l={INVERTER['l']} um\n")
        table.write("corner,load_ff,fall_s,rise_s\n")
        for (kind, *rest), job in jobs.items():
            if kind == "delay":
                for line in job.result().splitlines():
                    if line.startswith("delay "):
                        _, load, fall, rise = line.split()
                        table.write(f"{rest[0]},{load},{float(fall):.4g},{float(rise):.4g}\n")
    print(f"tables written to {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("-j", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not KIT_LIBRARY.is_file():
        print(f"tables: no kit library at {KIT_LIBRARY}, so PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        write_tables(Path(args.out), args.j)
    except (RuntimeError, OSError, subprocess.TimeoutExpired, rawfile.RawFileError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
