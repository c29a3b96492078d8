"""Plot of lock transients: Vref against VDD/2, and the code."""

import argparse
import os
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import rawfile  # noqa: E402

# figures of a finished run, as the lock bench's post script printed them
SHOWN = (("code", "code {}", "{:.0f}"), ("vref_v", "Vref {} V", "{:.4f}"), ("time_ms", "lock time {} ms", "{:.3f}"),
         ("error_mv", "error {} mV", "{:+.2f}"))
POLL_SECONDS = 2.0


def plot(runs, output):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for index, path in enumerate(runs):
        data = rawfile.read_plot(path, "Transient")
        time_ms = np.real(data["time"]) * 1e3
        label = Path(path).parent.name
        colour = f"C{index % 10}"
        upper.plot(time_ms, np.real(data["v(vref)"]), color=colour, label=label)
        upper.plot(time_ms, np.real(data["v(vdd)"]) / 2, "--", color=colour, linewidth=0.8)
        half = np.real(data["v(vdd)"])[-1] / 2
        code = sum((np.real(data[f"v(code{bit})"]) > half).astype(int) << bit for bit in range(8))
        lower.step(time_ms, code, where="post", color=colour)
    upper.set_title("Vref (solid) and VDD/2 (dashed)", fontsize=9)
    upper.set_ylabel("V")
    upper.set_ylim(0.55, 1.15)
    upper.legend(fontsize=7)
    lower.set_ylabel("code")
    lower.set_xlabel("time (ms)")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


def summary(post_log):
    """One line from a run's post.log: its folder and the lock figures, or the post script's own message."""
    figures = {}
    lines = [line.strip() for line in post_log.read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    name = post_log.parent.name
    if not figures:
        return f"{name}: " + (lines[-1] if lines else "the post script printed nothing")
    if figures.get("locked") == "0":
        return f"{name}: no lock, code {figures.get('code', '?')}"
    shown = []
    for key, text, number in SHOWN:
        if key in figures:
            try:
                shown.append(text.format(number.format(float(figures[key]))))
            except ValueError:
                shown.append(text.format(figures[key]))
    return f"{name}: " + ", ".join(shown)


def follow(folder, process_id, poll=POLL_SECONDS):
    """Print each run of folder whose post script finishes while process_id runs, then return.

    signoff empties the folder when it starts, so only logs written since then count. A log
    counts as finished once it has stood still for a poll, because a post script can print a
    warning well before its figures.
    """
    started = time.time()
    seen = set()
    while True:
        running = _alive(process_id)
        now = time.time()
        for post_log in sorted(Path(folder).glob("*/post.log")):
            try:
                status = post_log.stat()
            except FileNotFoundError:
                continue
            fresh = status.st_size > 0 and status.st_mtime >= started
            settled = not running or now - status.st_mtime >= poll
            if fresh and settled and post_log not in seen:
                seen.add(post_log)
                print(f"{(now - started) / 60:5.1f} min  {summary(post_log)}", flush=True)
        if not running:
            return len(seen)
        time.sleep(poll)


def _alive(process_id):
    try:
        os.kill(process_id, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the lock bench's folder of run folders (OUT/spec/lock)")
    parser.add_argument("output", type=Path, nargs="?", help="the picture to write")
    parser.add_argument("--follow", type=int, metavar="PID",
                        help="print each run as its post script finishes, until the process PID ends")
    args = parser.parse_args(argv)

    if args.follow is not None:
        follow(args.folder, args.follow)
        return 0
    if args.output is None:
        print("lock_plot: give the picture to write, or --follow PID", file=sys.stderr)
        return 2
    runs = sorted(args.folder.glob("*/lock.raw"))
    if not runs:
        print(f"lock_plot: no lock.raw under {args.folder}", file=sys.stderr)
        return 1
    try:
        plot(runs, args.output)
    except rawfile.RawFileError as error:
        print(f"lock_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
