"""Parallel devices of an extracted netlist merged, so that long benches run at schematic speed."""

import sys
from pathlib import Path

MOSFET_FIELDS = 12
SIZES = ("ad", "pd", "as", "ps", "w")


class NetlistError(Exception):
    pass


def _mosfet(fields):
    """Nets, model and sizes of an extracted MOSFET line (X d g s b model ad= pd= as= ps= w= l=), or None."""
    if len(fields) != MOSFET_FIELDS or not fields[0][:1] in ("X", "x") or "fet" not in fields[5]:
        return None
    sizes = {}
    for field in fields[6:]:
        name, _, value = field.partition("=")
        try:
            sizes[name] = float(value)
        except ValueError:
            raise NetlistError(f"{fields[0]}: {field} is not a size") from None
    missing = [name for name in SIZES + ("l",) if name not in sizes]
    if missing:
        raise NetlistError(f"{fields[0]} has no " + ", ".join(missing))
    return fields[1:5], fields[5], sizes


# Magic extracts every finger and unit switch of the DAC core as a device of its own (657 MOSFETs
# against about 100 in the schematic), and a lock transient on that netlist takes eight times as
# long. Fingers that share all four nets, the model and the length become one device with the
# summed width and junction sizes. It is written as a single finger, because ngspice picks the
# kit's model bin from the total width, and a w=5 nf=4 switch fails the model check (Pclm) where
# w=5 as one finger passes. Every other line, the parasitic capacitors among them, is kept. A
# device with all four terminals on one net carries no current and is dropped.
def merge(text):
    """The netlist with parallel MOSFETs merged; returns the text and the device counts before and after."""
    lines, groups, order = [], {}, []
    before = 0
    subcircuit = None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuit = fields[1] if len(fields) > 1 else None
        device = _mosfet(fields)
        if device is None:
            lines.append(line)
            continue
        before += 1
        (drain, gate, source, body), model, sizes = device
        if drain == gate == source == body:
            continue
        key = (subcircuit, tuple(sorted((drain, source))), gate, body, model, sizes["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, **{n: 0.0 for n in SIZES}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        for name in SIZES:
            group[name] += sizes[name]
    if not before:
        raise NetlistError("the netlist holds no extracted MOSFET")
    out = []
    for line in lines:
        if isinstance(line, tuple):
            group = groups[line]
            _, _, gate, body, model, length = line
            out.append(
                f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model}"
                f" ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g}"
                f" w={group['w']:.6g} l={length:.6g}"
            )
        else:
            out.append(line)
    return "\n".join(out) + "\n", before, len(order)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m fanref.extracted EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    target.write_text(f"* {source.name} with parallel devices merged by fanref/extracted.py\n" + text)
    print(f"{source}: {before} MOSFETs merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
