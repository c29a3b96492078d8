"""Bench decks run by command benches at the run's own corner and sample."""

import re
import subprocess
from pathlib import Path

TOP = Path("cells/fanref.spice")
INCLUDE = re.compile(r"^\.include \.\./cells/(\S+)\.spice$", re.M)
FRAGMENT = re.compile(r"^\.include (\w+\.inc)$", re.M)
BENCHES = Path("benches")
PARAMS = re.compile(r"^\.param (.*)$", re.M)
FIGURE = re.compile(r"^fig (\w+) = (\S+)$", re.M)
ENTRY = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")

# vdd, wide and the corner's own parameters come from signoff's header
FROM_HEADER = {"vdd", "wide"}

# controller libraries: the product's, and the bench copy with SILENCE_CLOCKS at 32
PRODUCT_LIBRARY = "build/ctrl/fanref_ctrl_cosim.so"
BENCH_LIBRARY = "build/ctrl_bench/fanref_ctrl_cosim.so"


class DeckError(Exception):
    pass


def _param_line(entries, params):
    kept = [(name, params.get(name, value)) for name, value in entries if name not in FROM_HEADER]
    return ".param " + " ".join(f"{name}={value}" for name, value in kept) if kept else ""


def top_text(root, library=None):
    """The top cell with $ROOT filled in, and optionally another controller library in its model line."""
    root = Path(root)
    text = (root / TOP).read_text()
    if library is not None:
        product = f'simulation="$ROOT/{PRODUCT_LIBRARY}"'
        count = text.count(product)
        if count != 1:
            raise DeckError(f"{TOP} names {product} {count} times, not once")
        if not (root / library).is_file():
            raise DeckError(f"no controller library {root / library} (make ctrl)")
        text = text.replace(product, f'simulation="$ROOT/{library}"')
    return text.replace("$ROOT", str(root))


def prepare(source, folder, header, netlist, root, params=None, library=None):
    """A deck's text with the corner's header and cells in place of its includes of cells/.

    vdd and wide are dropped from the deck's .param lines, and every entry of params replaces that
    parameter's default. library, a path under root, replaces the product's controller library in
    the top cell's copy.
    """
    source, folder, params = Path(source), Path(folder), dict(params or {})
    text = source.read_text()
    includes = INCLUDE.findall(text)
    if not includes:
        raise DeckError(f"{source} includes no cells from ../cells/")
    if library is not None and TOP.stem not in includes:
        raise DeckError(f"{source} has no top cell to take the controller library {library}")
    names = [name for line in PARAMS.findall(text) for name, _ in ENTRY.findall(line)]
    unknown = set(params) - set(names)
    if unknown:
        raise DeckError(f"{source} has no parameter " + ", ".join(sorted(unknown)))
    cells = [f".include {header}", f".include {netlist}"]
    if TOP.stem in includes:
        top = folder / "fanref_top.spice"
        top.write_text(top_text(root, library))
        cells.append(f".include {top}")
    text = INCLUDE.sub("", text)
    # a fragment shared by several decks sits beside them in benches/
    for fragment in FRAGMENT.findall(text):
        if not (Path(root) / BENCHES / fragment).is_file():
            raise DeckError(f"{source} includes {fragment}, which is not in {BENCHES}")
    text = FRAGMENT.sub(lambda line: f".include {Path(root).resolve() / BENCHES / line[1]}", text)
    text = PARAMS.sub(lambda line: _param_line(ENTRY.findall(line[1]), params), text)
    # the title line stays first
    title, _, body = text.partition("\n")
    return "\n".join([title, *cells, body])


def echoed(output, wanted, error=DeckError):
    """Values a deck echoed as "fig NAME = VALUE"; every wanted name must be there and a number."""
    values = {}
    for name, value in FIGURE.findall(output):
        try:
            values[name] = float(value)
        except ValueError:
            raise error(f"{name} was not measured ({value!r})") from None
    missing = [name for name in wanted if name not in values]
    if missing:
        raise error("not measured: " + ", ".join(missing))
    return values


def ngspice(folder, name, text, error=DeckError):
    """Write text as NAME.sp in folder, run it in batch mode and return its log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode} on {name}.sp, see {log_path}")
    return output


def run(source, folder, header, netlist, root, params=None, name=None, library=None):
    """Run a deck in folder with ngspice, which reads signoff's start-up file, and return its log."""
    name = name or Path(source).stem
    return ngspice(folder, name, prepare(source, folder, header, netlist, root, params, library))
