"""DAC core layout for SKY130: devices in two rows over one channel, a met2 track for each net."""

import math
import sys
from pathlib import Path

import gdstk

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
LVTN = (125, 44)
MET2_LABEL = (69, 5)

# kit rules, by their names in the sky130A DRC decks (um)
CONTACT = 0.17  # licon.1 and ct.1, licon and mcon
LICON_PITCH = 0.34  # licon.2
MCON_PITCH = 0.36  # ct.2
VIA1_SIZE = 0.15  # via.1a
VIA2_SIZE = 0.2  # via2.1a
VIA3_SIZE = 0.2  # via3.1
VIA3_PITCH = 0.4  # via3.2
POLY_ENDCAP = 0.13  # poly.8
POLY_AROUND_CONTACT = 0.05  # licon.8
LI_AROUND_CONTACT = 0.08  # li.5
M1_AROUND_MCON = 0.03  # m1.4
M1_END_AROUND_MCON = 0.06  # m1.5
NPC_AROUND_CONTACT = 0.1  # licon.15
IMPLANT_AROUND_DIFF = 0.125  # nsdm.5a and psdm.5a
LVT_AROUND_GATE = 0.18  # lvtn.4b
RPM_AROUND_RESISTOR = 0.2  # rpm.3
PSDM_AROUND_RESISTOR = 0.11  # rpm.4
NPC_AROUND_RESISTOR = 0.095  # rpm.5
RPM_WIDTH = 1.27  # rpm.1a
RESISTOR_SLOT = (0.19, 2.0)  # licon.1b and licon.1c

# Our margins over those rules. The strip holds a contact 0.095 from each gate
# (licon.11 asks 0.055), and the gate contact's npc starts 0.2 above the
# diffusion (npc.4 asks 0.09).
STRIP_WIDTH = 0.36
HEAD_GAP = 0.2
GATE_CONTACT_Y = HEAD_GAP + NPC_AROUND_CONTACT + CONTACT / 2
HEAD_TOP = HEAD_GAP + 2 * NPC_AROUND_CONTACT + CONTACT
GATE_PAD = CONTACT + 2 * POLY_AROUND_CONTACT
CONTACT_ROW_LENGTH = 0.29  # diffusion that holds one contact, 0.06 past each end (licon.5 asks 0.04)
LI_LENGTH = 0.4  # li.6, 0.0561 um2 at the minimum width
VIA1_LANDING = (0.29, 0.32)  # met1 under a via1, over via.4a's 0.055 and via.5a's 0.085 at the ends
PIN_PAD = 0.4  # met2 and met3 around a via2, over m3.4's 0.065

GRID = 0.005
PIN_PITCH = 0.9
TRACK_PITCH = 0.8
HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Core:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []
        self.x = 0.0
        self.y = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0 + self.y)), (snap(x1), snap(y1 + self.y)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Centred array of square cuts inside a box."""
        nx = max(1, int((x1 - x0 - size) // pitch) + 1)
        ny = max(1, int((y1 - y0 - size) // pitch) + 1)
        cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
        for i in range(nx):
            for j in range(ny):
                self.square(layer, cx + i * pitch, cy + j * pitch, size)

    def pin(self, net, x, y, via1=True):
        """Landing for a net: met2 pad, via2 and met3, with via1 from met1 below if asked."""
        if via1:
            self.square(VIA1, x, y, VIA1_SIZE)
        self.square(MET2, x, y, PIN_PAD)
        self.square(VIA2, x, y, VIA2_SIZE)
        self.square(MET3, x, y, PIN_PAD)
        self.pins.append((net, snap(x), snap(y + self.y)))

    # contacted strips

    def li_met1(self, x0, y0, x1, y1):
        """li strip with mcons and met1 over it."""
        self.rect(LI, x0, y0, x1, y1)
        self.cuts(MCON, x0, y0 + M1_AROUND_MCON, x1, y1 - M1_AROUND_MCON, CONTACT, MCON_PITCH)
        self.rect(MET1, x0 - M1_AROUND_MCON, y0 - M1_AROUND_MCON, x1 + M1_AROUND_MCON, y1 + M1_AROUND_MCON)

    def tap(self, kind, x0, y0, x1, y1, net, pin_x=None):
        """Well or substrate tie, with its pin at pin_x near the lower end."""
        self.rect(TAP, x0, y0, x1, y1)
        implant = IMPLANT_AROUND_DIFF
        self.rect(PSDM if kind == "n" else NSDM, x0 - implant, y0 - implant, x1 + implant, y1 + implant)
        self.cuts(LICON, x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15, CONTACT, LICON_PITCH)
        self.li_met1(x0 + 0.05, y0 + 0.12, x1 - 0.05, y1 - 0.12)
        pin_x = x0 + 0.3 if pin_x is None else pin_x
        self.pin(net, pin_x, y0 + 0.25)

    # devices

    def mos(self, kind, w, l, nf, drain, gate, source, body, lvt=False):
        strips = [source if index % 2 == 0 else drain for index in range(nf + 1)]
        return self.fingers(kind, w / nf, l, [(strips, [gate] * nf)], body, lvt)

    def fingers(self, kind, finger, l, segments, body, lvt=False):
        """Gates of one height over one or more diffusions. Each segment is a
        list of strip nets and a list of gate nets between them. Gates are
        contacted above and strips below, each net on its own met2 bar, and
        every bar runs left to a pin of its own."""
        pitch = l + STRIP_WIDTH
        gate_nets, strip_nets = [], []
        for strips, gates in segments:
            gate_nets += [("gate", net) for net in dict.fromkeys(gates) if ("gate", net) not in gate_nets]
            strip_nets += [("strip", net) for net in dict.fromkeys(strips) if ("strip", net) not in strip_nets]
        bars = gate_nets + strip_nets
        x_pins = {bar: self.x + 1.0 + index * PIN_PITCH for index, bar in enumerate(bars)}
        x_pins[None] = self.x + 1.0 + len(bars) * PIN_PITCH
        level = {bar: finger + 1.0 + index * TRACK_PITCH for index, bar in enumerate(gate_nets)}
        level.update({bar: -0.6 - index * TRACK_PITCH for index, bar in enumerate(strip_nets)})
        y_tap = -0.6 - len(strip_nets) * TRACK_PITCH - 0.6
        x = x_pins[None] + 0.5
        ends = {bar: x_pins[bar] for bar in bars}

        for strips, gates in segments:
            width = len(gates) * l + len(strips) * STRIP_WIDTH
            self.rect(DIFF, x, 0, x + width, finger)

            # gates
            contact_y = finger + GATE_CONTACT_Y
            half = CONTACT / 2
            landing_x, landing_y = VIA1_LANDING[0] / 2, VIA1_LANDING[1] / 2
            for index, net in enumerate(gates):
                gate_x = x + STRIP_WIDTH + index * pitch + l / 2
                pad = max(l, GATE_PAD) / 2
                self.rect(POLY, gate_x - l / 2, -POLY_ENDCAP, gate_x + l / 2, finger + HEAD_GAP)
                self.rect(POLY, gate_x - pad, finger + HEAD_GAP, gate_x + pad, finger + HEAD_TOP)
                self.square(LICON, gate_x, contact_y, CONTACT)
                self.rect(LI, gate_x - half, contact_y - half - LI_AROUND_CONTACT,
                          gate_x + half, contact_y + half + LI_AROUND_CONTACT)
                self.square(MCON, gate_x, contact_y, CONTACT)
                y = level["gate", net]
                self.rect(MET1, gate_x - half - M1_AROUND_MCON, contact_y - half - M1_END_AROUND_MCON,
                          gate_x + half + M1_AROUND_MCON, y)
                self.rect(MET1, gate_x - landing_x, y - landing_y, gate_x + landing_x, y + landing_y)
                self.square(VIA1, gate_x, y, VIA1_SIZE)
                ends["gate", net] = max(ends["gate", net], gate_x)
            self.rect(NPC, x + STRIP_WIDTH - HEAD_GAP, finger + HEAD_GAP,
                      x + width - STRIP_WIDTH + HEAD_GAP, finger + HEAD_TOP)

            # sources and drains
            count = max(1, int((finger - CONTACT_ROW_LENGTH) // LICON_PITCH) + 1)
            for index, net in enumerate(strips):
                cx = x + index * pitch + STRIP_WIDTH / 2
                cy0 = finger / 2 - (count - 1) * LICON_PITCH / 2
                for row in range(count):
                    self.square(LICON, cx, cy0 + row * LICON_PITCH, CONTACT)
                li0 = min(cy0 - half - LI_AROUND_CONTACT, finger / 2 - LI_LENGTH / 2)
                li1 = max(cy0 + (count - 1) * LICON_PITCH + half + LI_AROUND_CONTACT, finger / 2 + LI_LENGTH / 2)
                self.rect(LI, cx - half, li0, cx + half, li1)
                self.cuts(MCON, cx - half, li0 + M1_AROUND_MCON, cx + half, li1 - M1_AROUND_MCON, CONTACT, MCON_PITCH)
                y = level["strip", net]
                self.rect(MET1, cx - half - M1_AROUND_MCON, y, cx + half + M1_AROUND_MCON, li1 + M1_AROUND_MCON)
                self.rect(MET1, cx - landing_x, y - landing_y, cx + landing_x, y + landing_y)
                self.square(VIA1, cx, y, VIA1_SIZE)
                ends["strip", net] = max(ends["strip", net], cx)
            x += width + 0.6

        right = x - 0.6
        left = x_pins[None] + 0.5
        implant = IMPLANT_AROUND_DIFF
        self.rect(NSDM if kind == "n" else PSDM, left - implant, -implant, right + implant, finger + implant)
        if lvt:
            lvt_margin = LVT_AROUND_GATE
            self.rect(LVTN, left - lvt_margin, -lvt_margin, right + lvt_margin, finger + lvt_margin)
        for bar in bars:
            y = level[bar]
            self.rect(MET2, x_pins[bar] - 0.2, y - 0.15, ends[bar] + 0.2, y + 0.15)
            self.pin(bar[1], x_pins[bar], y, via1=False)

        # body ties, a second one above long fingers for latch-up
        self.tap(kind, x_pins[None] - 0.3, y_tap, right, y_tap + 0.5, body, pin_x=x_pins[None])
        top = finger + 1.0 + len(gate_nets) * TRACK_PITCH
        well_top = finger + 0.5
        if finger - y_tap > 14:
            well_top = top + 0.9
            x_pin = x_pins[None] + PIN_PITCH
            self.tap(kind, x_pins[None] + 0.5, top, right, top + 0.5, body, pin_x=x_pin)
            self.rect(MET1, x_pin - 0.2, y_tap + 0.12, x_pin + 0.2, top + 0.4)
        if kind == "p":
            self.rect(NWELL, x_pins[None] - 0.9, y_tap - 0.4, right + 0.6, well_top)
        self.x = right + 2.0
        return left, right, self.y + max(well_top, top + 0.5)

    def resistor(self, width, length, top, bottom):
        """High-resistance poly, body vertical, heads contacted to met1."""
        xc = self.x + 1.5
        y_top = HEAD + length
        self.rect(POLY, xc - width / 2, 0, xc + width / 2, y_top + HEAD)
        self.rect(POLY_RES, xc - width / 2, HEAD, xc + width / 2, y_top)
        poly_top = y_top + HEAD
        margin = PSDM_AROUND_RESISTOR
        self.rect(PSDM, xc - width / 2 - margin, -margin, xc + width / 2 + margin, poly_top + margin)
        margin = NPC_AROUND_RESISTOR
        self.rect(NPC, xc - width / 2 - margin, -margin, xc + width / 2 + margin, poly_top + margin)
        margin = RPM_AROUND_RESISTOR
        rpm_half = max(width / 2 + margin, RPM_WIDTH / 2)
        self.rect(RPM, xc - rpm_half, -margin, xc + rpm_half, poly_top + margin)
        slot_width, slot_length = RESISTOR_SLOT
        slots = [xc] if width < 1 else [xc - 0.355, xc + 0.355]
        for y0 in (LI_AROUND_CONTACT, y_top):
            for sx in slots:
                self.rect(LICON, sx - slot_width / 2, y0, sx + slot_width / 2, y0 + slot_length)
            self.rect(LI, xc - width / 2, y0 - LI_AROUND_CONTACT, xc + width / 2, y0 + slot_length + LI_AROUND_CONTACT)
            self.cuts(MCON, xc - width / 2 + 0.05, y0, xc + width / 2 - 0.05, y0 + slot_length, CONTACT, MCON_PITCH)
            self.rect(MET1, xc - width / 2 + 0.05, y0 - 0.055, xc + width / 2 - 0.05, y0 + slot_length + 0.055)
        self.square(VIA1, xc, 1.0, VIA1_SIZE)
        self.rect(MET2, xc - 1.0, 0.8, xc + 0.2, 1.2)
        self.pin(bottom, xc - 0.8, 1.0, via1=False)
        self.square(VIA1, xc, y_top + 1.0, VIA1_SIZE)
        self.rect(MET2, xc - 0.2, y_top + 0.8, xc + 1.0, y_top + 1.2)
        self.pin(top, xc + 0.8, y_top + 1.0, via1=False)
        self.x = xc + 1.5
        return y_top + HEAD

    def mim(self, size, top, bottom):
        """MIM on met3, top plate on met4 led out to the right."""
        x0 = self.x + 3.0
        y0 = 3.0
        self.rect(CAPM, x0, y0, x0 + size, y0 + size)
        self.rect(MET3, x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)
        self.rect(MET4, x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
        self.cuts(VIA3, x0 + 0.4, y0 + 0.4, x0 + size - 0.4, y0 + size - 0.4, VIA3_SIZE, VIA3_PITCH)
        # bottom plate down to the channel on met3
        self.rect(MET3, x0 + 0.4, 0.3, x0 + 0.8, y0)
        self.pin(bottom, x0 + 0.6, 0.5, via1=False)
        # top plate out to the right, down on via3
        lead = x0 + size + 2.5
        self.rect(MET4, x0 + size - 0.4, y0 + size / 2 - 0.5, lead + 0.4, y0 + size / 2 + 0.5)
        self.rect(MET4, lead - 0.4, y0 + 0.0, lead + 0.4, y0 + size / 2 + 0.5)
        self.square(VIA3, lead, y0 + 0.4, VIA3_SIZE)
        self.rect(MET3, lead - 0.2, 0.3, lead + 0.2, y0 + 0.7)
        self.pin(top, lead, 0.5, via1=False)
        self.x = lead + 3.0

    # channel

    def route(self, ports, top=-4.0, exports=False):
        """Met2 tracks under the rows, met3 drops from the pins. Nets whose
        spans do not overlap share a track, filled from the left. Exported
        ports also get a landing left of the row for the level above."""
        spans = {}
        for net, x, _ in self.pins:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        missing = [port for port in ports if port not in spans]
        if missing:
            sys.exit(f"{self.cell.name}: ports with no pin: {missing}")
        if exports:
            for net in ports:
                spans[net] = (-1.0 - ports.index(net) * PIN_PITCH, spans[net][1])

        track_ends = []
        self.exports = []
        for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
            index = next((i for i, end in enumerate(track_ends) if end + 1.0 < left), len(track_ends))
            if index == len(track_ends):
                track_ends.append(right)
            track_ends[index] = right
            y = top - index * TRACK_PITCH
            if exports and net in ports:
                self.square(VIA2, left, y, VIA2_SIZE)
                self.rect(MET3, left - 0.2, y - 0.6, left + 0.2, y + 0.2)
                self.exports.append((net, left, y))
            self.rect(MET2, left - 0.2, y - 0.2, right + 0.2, y + 0.2)
            for name, x, y_pin in self.pins:
                if name == net:
                    self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y_pin)
                    self.square(VIA2, x, y, VIA2_SIZE)
            if net in ports:
                self.cell.add(gdstk.Label(net, (snap(left), snap(y)),
                                          layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
        return top - len(track_ends) * TRACK_PITCH


# netlist

def read_devices(path):
    """Device lines of a cell file as (name, model, nets, parameters)."""
    devices = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line[0] in "*." or not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices.append((plain[0][1:], plain[-1], plain[1:-1], {k: float(v) for k, v in params.items()}))
    return devices


AMP_PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]


def netlist(root):
    core = {name: (model, nets, params)
            for name, model, nets, params in read_devices(root / "cells/fanref_dac_core.spice")}
    amp = {name: (model, nets, params)
           for name, model, nets, params in read_devices(root / "cells/fanref_iv_amp.spice")}
    return core, amp


PORTS = ["vdd", "vss", "vp", "ibias"] + [f"code{bit}" for bit in range(7, -1, -1)] + ["search", "wide_q", "vref"]


def place_device(core, devices, name):
    model, nets, params = devices.pop(name)
    if "res_high_po" in model:
        width = params.get("w", 1.41)
        length = params["l"]
        # Long resistors become equal series units no taller than the ladder,
        # which LVS merges back into one.
        units = math.ceil(length / 180)
        chain = [nets[0]] + [f"{name}_{index}" for index in range(1, units)] + [nets[1]]
        for index in range(units):
            core.resistor(width, length / units, chain[index], chain[index + 1])
    elif "cap_mim" in model:
        core.mim(params["w"], nets[0], nets[1])
    else:
        kind = "p" if "pfet" in model else "n"
        return core.mos(kind, params["w"], params["l"], int(params.get("nf", 1)),
                        nets[0], nets[1], nets[2], nets[3], lvt="lvt" in model)


def dummy(net):
    return ([net, net], [net])


def build_amp(devices):
    amp = Core("fanref_iv_amp")
    amp.x = 0.0

    # input pair in ABBA between dummies, then the mirror loads the same way
    for name in ("Minn", "Minp", "Mload_diode", "Mload_out"):
        devices.pop(name)
    amp.fingers("p", 10, 5, [dummy("tail"),
                             (["first_diode", "tail", "first_out", "tail", "first_diode"],
                              ["inn", "inp", "inp", "inn"]),
                             dummy("tail")], "tail", lvt=True)
    amp.fingers("n", 4, 16, [dummy("vss"),
                            (["first_diode", "vss", "first_out", "vss", "first_diode"],
                             ["first_diode"] * 4),
                            dummy("vss")], "vss")

    for name in list(devices):
        if name != "Rcascode":
            place_device(amp, devices, name)

    # cascode bias resistor over its own well on vdd
    start = amp.x + 1.0
    amp.tap("p", start, -1.6, start + 0.5, 180 + 2 * HEAD, "vdd", pin_x=start + 0.25)
    amp.x = start + 0.5
    place_device(amp, devices, "Rcascode")
    amp.rect(NWELL, start - 0.6, -2.2, amp.x + 0.6, 180 + 2 * HEAD + 0.6)
    amp.bottom = amp.route(AMP_PORTS, exports=True)
    return amp


def ladder_order():
    """Units mirrored about the centre: the two units of a leg or of a parallel
    pair sit at equal distances from it, the single units fill the middle."""
    pairs = [(f"Rleg{bit}_a", f"Rleg{bit}_b") for bit in ["7", "6", "5", "4", "3", "2", "1", "0", "_search", "_end"]]
    pairs += [("Rwide_1", "Rwide_2"), ("Rwide_3", "Rwide_4"), ("Rnarrow_1", "Rnarrow_2"), ("Rnarrow_4", "Rnarrow_5")]
    left = [first for first, _ in pairs] + ["Rseries7", "Rseries5", "Rseries3", "Rseries1", "Rwide_5"]
    right = ["Rnarrow_3", "Rseries0", "Rseries2", "Rseries4", "Rseries6"] + [second for _, second in reversed(pairs)]
    return left + right


def switch_segment(bit):
    """Sum and dump halves of one leg, 2**bit unit fingers each, interleaved
    as sum, dump, dump, sum around shared leg strips."""
    fingers = 2 * 2 ** bit
    strips = [["sum", f"leg{bit}", "vp", f"leg{bit}"][index % 4] for index in range(fingers + 1)]
    gates = [f"code{bit}_on" if index % 4 in (0, 3) else f"code{bit}_bar" for index in range(fingers)]
    return strips, gates


def build(root):
    devices, amp_devices = netlist(root)
    amp = build_amp(amp_devices)
    core = Core("fanref_dac_core")
    core.tap("n", 0.0, -1.6, 1.2, -1.1, "vss")
    core.x = 2.5

    # ladder and feedback units, a dummy at each end
    core.resistor(1.41, 173, "vss", "vss")
    for name in ladder_order():
        place_device(core, devices, name)
    core.resistor(1.41, 173, "vss", "vss")

    # leg switches from 1.25 um units
    for bit in range(8):
        devices.pop(f"Msum{bit}")
        devices.pop(f"Mdump{bit}")
    regions = [core.fingers("n", 1.25, 0.15, [dummy("vss")] + [switch_segment(bit) for bit in range(7, -1, -1)]
                            + [dummy("vss")], "vss", lvt=True)]
    for name in ("Msum_search", "Mdump_search", "Mend"):
        devices.pop(name)
    core.fingers("n", 0.63, 0.15, [dummy("vss"),
                                   (["sum", "leg_search", "vp"], ["search_on", "search_bar"]),
                                   (["leg_end", "vp"], ["vdd_switch"]),
                                   dummy("vss")], "vss", lvt=True)

    for name in ("Rgate", "Cwide", "Cnarrow"):
        place_device(core, devices, name)

    # amplifier
    _, amp_nets, _ = devices.pop("amp")
    offset = core.x + 2.0 + len(AMP_PORTS) * PIN_PITCH
    core.cell.add(gdstk.Reference(amp.cell, (snap(offset), 0)))
    for net, x, y in amp.exports:
        core.pins.append((amp_nets[AMP_PORTS.index(net)], snap(x + offset), y))
    core.x = offset + amp.x + 2.0

    # quiet rail
    for name in ("Rrail_a", "Rrail_b", "Rrail_c"):
        place_device(core, devices, name)
    regions.append(place_device(core, devices, "Crail"))
    end = core.x

    # drivers and range switches in a second row over the long fingers, whose
    # met3 drops pass between the first row's pins
    for left, right, top in regions:
        core.x, core.y = left + 2.0, top + 8.0
        for name in list(devices):
            trial = Core("trial")
            place_device(trial, {name: devices[name]}, name)
            if core.x + trial.x > right:
                break
            place_device(core, devices, name)
    if devices:
        sys.exit(f"no room for {list(devices)}")
    core.x, core.y = end, 0.0

    core.route(PORTS, top=core.cell.bounding_box()[0][1] - 3.0)
    return core, amp


def main():
    root = Path(__file__).resolve().parent.parent
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/gds"
    folder.mkdir(parents=True, exist_ok=True)
    core, amp = build(root)
    for top in (core, amp):
        library = gdstk.Library("fanref", unit=1e-6, precision=1e-9)
        library.add(top.cell, *top.cell.dependencies(True))
        library.write_gds(folder / f"{top.cell.name}.gds")


if __name__ == "__main__":
    main()
