"""Parallel devices of an extracted netlist merged, so that long benches run at schematic speed."""

import sys
from pathlib import Path

MOSFET_FIELDS = 12
SIZES = ("ad", "pd", "as", "ps", "w", "l")
JUNCTIONS = ("ad", "pd", "as", "ps")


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
    missing = [name for name in SIZES if name not in sizes]
    if missing:
        raise NetlistError(f"{fields[0]} has no " + ", ".join(missing))
    return fields[1:5], fields[5], sizes


# Magic extracts every finger and unit switch of the DAC core as a device of its own (657 MOSFETs
# against about 100 in the schematic), and a lock transient on that netlist takes eight times as
# long. Fingers that share all four nets, the model, the width and the length become one device
# with m set to their count, so the kit's model bins and evaluates each one at the drawn finger
# width. A single finger of the summed width lands in another bin (the I/V amplifier's output
# stage ran 8 uA short that way). Every other line, the parasitic capacitors among them, is kept.
# A device with all four terminals on one net carries no current and is dropped.
#
# The kit's MOSFETs are subcircuits that use mult only in their mismatch terms (sigma over
# sqrt(l w mult)) and never pass it to the device, while m multiplies the device. The m copies
# share one draw, so mult is set to the count as well, which narrows that draw to the spread of
# the mean of N independent fingers. Parallel fingers show nothing but that mean outside.
def merge(text):
    """The netlist with parallel MOSFETs merged; returns the text and the device counts before and after."""
    lines, groups = [], {}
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
        key = (subcircuit, tuple(sorted((drain, source))), gate, body, model, sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"name": fields[0], "drain": drain, "source": source, "count": 0, **{n: 0.0 for n in JUNCTIONS}}
            lines.append(key)
        group = groups[key]
        group["count"] += 1

        # junction sizes stay on the net they were drawn on
        if drain == group["drain"]:
            junctions = zip(JUNCTIONS, (sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"]))
        else:
            junctions = zip(JUNCTIONS, (sizes["as"], sizes["ps"], sizes["ad"], sizes["pd"]))
        for name, value in junctions:
            group[name] += value
    if not before:
        raise NetlistError("the netlist holds no extracted MOSFET")

    out = []
    for line in lines:
        if not isinstance(line, tuple):
            out.append(line)
            continue
        group = groups[line]
        _, _, gate, body, model, width, length = line
        count = group["count"]
        finger = {name: group[name] / count for name in JUNCTIONS}
        written = (
            f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model}"
            f" ad={finger['ad']:.6g} pd={finger['pd']:.6g} as={finger['as']:.6g} ps={finger['ps']:.6g}"
            f" w={width:.6g} l={length:.6g}"
        )
        out.append(written + (f" m={count} mult={count}" if count > 1 else ""))
    return "\n".join(out) + "\n", before, len(groups)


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
