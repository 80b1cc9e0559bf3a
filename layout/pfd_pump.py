import os
import re
import sys

import gdstk

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit)
sys.path.insert(0, os.path.join(kit, "pycell4klayout-api", "source", "python"))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}

# dimensions (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
TRACK_PITCH = 0.46
COLUMN_GAP = 0.6
TAP_WIDTH = 0.5
RAIL_GAP = 0.75
RING_SPACE = 0.35
STRAP_WIDTH = 2.5
VIA_PITCH = 1.0
TOP_TAB = 4.0
BOTTOM_TAB = 1.8


def snap(x):
    return round(x / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_row(cell, x0, x1, y):
    count = max(1, int((x1 - x0 - CONT_SIZE) // (CONT_SIZE + CONT_SPACE)) + 1)
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = snap((x0 + x1 - span) / 2)
    for index in range(count):
        x = start + index * (CONT_SIZE + CONT_SPACE)
        rect(cell, CONT, x, y - CONT_SIZE / 2, x + CONT_SIZE, y + CONT_SIZE / 2)


def contact_column(cell, x, y0, y1):
    count = max(1, int((y1 - y0 - CONT_SIZE) // (CONT_SIZE + CONT_SPACE)) + 1)
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = snap((y0 + y1 - span) / 2)
    for index in range(count):
        y = start + index * (CONT_SIZE + CONT_SPACE)
        rect(cell, CONT, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, y + CONT_SIZE)


# vias from metal 1 up to metal `top`, with pads long enough for the area rules
def via_stack(cell, x, y, top):
    for level in range(1, top):
        square(cell, (VIA1, VIA2, VIA3, VIA4)[level - 1], x, y, VIA_SIZE)
    for layer in (METAL2, METAL3, METAL4)[:top - 2]:
        rect(cell, layer, x - 0.1, y - 0.62, x + 0.1, y + 0.145)


def tap(cell, x0, y0, x1, y1, implant, ends=0.1):
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, METAL1, x0, y0, x1, y1)
    if implant:
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    if x1 - x0 >= y1 - y0:
        contact_row(cell, x0 + ends, x1 - ends, (y0 + y1) / 2)
    else:
        contact_column(cell, (x0 + x1) / 2, y0 + ends, y1 - ends)


def wire(cell, layer, x, y0, y1):
    rect(cell, layer, x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)


def label(cell, layer, x, y, text):
    rect(cell, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.add(gdstk.Label(text, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))


# kit pcells

pcell_layout = pya.Layout()
pcell_layout.dbu = 0.001
pcell_cache = {}


def pcell(library, name, params):
    key = (name, tuple(sorted(params.items())))
    if key in pcell_cache:
        return pcell_cache[key]
    source = pcell_layout.create_cell(name, "SG13_dev", params)
    source.flatten(True)
    cell = gdstk.Cell(f"{name}_{len(pcell_cache)}")
    for index in pcell_layout.layer_indexes():
        info = pcell_layout.get_info(index)
        for shape in source.each_shape(index):
            if shape.is_text():
                continue
            points = [(p.x * 0.001, p.y * 0.001) for p in shape.polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    library.add(cell)
    pcell_cache[key] = cell
    return cell


# schematic devices

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = re.match(r"[0-9.eE+-]+", text).group(0)
    suffix = text[len(number):]
    return float(number) * scale.get(suffix[:1], 1.0)


def read_subckt(name):
    devices = {}
    with open(os.path.join(ROOT, "circuits", f"{name}.spice")) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if not line.lower().startswith("x"):
                continue
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = (nodes[-1], nodes[:-1], params)
    return devices


# one kit transistor, drawn with its active from y = 0 to the finger width and the channel above it
class Transistor:

    def __init__(self, library, name, model, nodes, params, supply):
        self.name = name
        self.kind = "n" if model.endswith("nmos") else "p"
        drain, gate, source, _ = nodes
        self.ng = int(params.get("ng", 1))
        self.length = round(value(params["l"]) * 1e6, 3)
        self.finger = round(value(params["w"]) * 1e6 / self.ng, 3)
        self.pitch = 0.38 + self.length
        device = pcell(library, "nmos" if self.kind == "n" else "pmos",
                       {"w": params["w"], "l": params["l"], "ng": self.ng})

        self.cell = gdstk.Cell(name)
        self.cell.add(gdstk.Reference(device))
        library.add(self.cell)

        # nmos terminals rise on metal 2 and pmos terminals fall on metal 4, so the two rows' wires cross
        # the channel at any x without touching
        top = 2 if self.kind == "n" else 4
        width = self.finger
        self.gate_x = -0.3
        self.strips = [0.15 + index * self.pitch for index in range(self.ng + 1)]
        self.top = width + 0.455

        # the pcell leaves its fingers' gates apart, so a poly bar on the channel side joins them
        last = 0.34 + (self.ng - 1) * self.pitch + self.length
        rect(self.cell, POLY, self.gate_x - 0.15, width + 0.12, last, width + 0.48)
        square(self.cell, CONT, self.gate_x, width + 0.30, CONT_SIZE)
        square(self.cell, METAL1, self.gate_x, width + 0.30, 0.31)
        via_stack(self.cell, self.gate_x, width + 0.30, top)
        self.pins = [(self.gate_x, width + 0.30, gate)]

        strips = {}
        for index, x in enumerate(self.strips):
            net = source if index % 2 == 0 else drain
            if net == supply:
                rect(self.cell, METAL1, x - 0.08, -RAIL_GAP - 0.05, x + 0.08, 0)
                continue
            # a landing pad that also lifts a 0.3 um finger's strip over the metal 1 area rule
            rect(self.cell, METAL1, x - 0.105, width - 0.45, x + 0.105, width)
            strips.setdefault(net, []).append(x)

        # strips of one net joined by a metal 3 bar over the device, so a net leaves it on one wire
        level = 0
        pad = width - 0.145
        for net, xs in strips.items():
            if len(xs) == 1:
                via_stack(self.cell, xs[0], pad, top)
                self.pins.append((xs[0], pad, net))
                continue
            y = width + 0.75 + level * TRACK_PITCH
            level += 1
            for x in xs:
                square(self.cell, VIA1, x, pad, VIA_SIZE)
                wire(self.cell, METAL2, x, pad, y)
                square(self.cell, VIA2, x, y, VIA_SIZE)
            rect(self.cell, METAL3, xs[0] - 0.145, y - 0.1, xs[-1] + 0.145, y + 0.1)
            if top == 4:
                square(self.cell, VIA3, xs[0], y, VIA_SIZE)
            self.pins.append((xs[0], y, net))
            self.top = max(self.top, y + 0.145)


class Row:
    def __init__(self):
        self.items = []
        self.x = 0.0
        self.rings = []

    def place(self, device, mirror=False):
        left = device.gate_x if not mirror else -device.strips[-1]
        right = device.strips[-1] if not mirror else -device.gate_x
        if self.items:
            self.x += COLUMN_GAP
        origin = self.x - left
        self.items.append((device, origin, mirror))
        self.x = origin + right

    def ring_edge(self):
        self.x += COLUMN_GAP + 0.3
        self.rings.append(self.x + TAP_WIDTH / 2)
        self.x += TAP_WIDTH + 0.3


class Block:
    def __init__(self, library, name, supply):
        self.library = library
        self.name = name
        self.supply = supply
        self.devices = {}
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def make(self, devices):
        for name, (model, nodes, params) in devices.items():
            if model.startswith("sg13_lv_"):
                supply = "vss" if model.endswith("nmos") else self.supply
                self.devices[name] = Transistor(self.library, name, model, nodes, params, supply)

    def row(self, names):
        row = Row()
        for name in names:
            if name == "|":
                row.ring_edge()
            elif name.startswith("~"):
                row.place(self.devices[name[1:]], mirror=True)
            else:
                row.place(self.devices[name])
        return row

    # nmos row below and pmos row above one channel of metal 3 tracks, a track a net
    def draw(self, nrow, prow, tracks, ports, shift=0.0, reach=()):
        cell = self.cell
        nmos_devices = max(item[0].top for item in nrow.items)
        pmos_devices = max(item[0].top for item in prow.items)
        nmos_top = nmos_devices + (RING_SPACE + TAP_WIDTH if nrow.rings else 0.0)
        channel = nmos_top + 0.75
        track_y = {}
        for index, nets in enumerate(tracks):
            for net in (nets if isinstance(nets, tuple) else (nets,)):
                track_y[net] = channel + index * TRACK_PITCH
        pmos_reach = pmos_devices + (RING_SPACE + TAP_WIDTH if prow.rings else 0.0)
        pmos_base = channel + (len(tracks) - 1) * TRACK_PITCH + 0.75 + pmos_reach

        span = {}
        for net, x in reach:
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        left = min(-0.3, shift - 0.3) - 1.5
        right = max(nrow.x, prow.x + shift) + 0.8

        def land(x, y, net, layer):
            if net not in track_y:
                raise SystemExit(f"{self.name}: no track for {net}")
            yt = track_y[net]
            wire(cell, layer, x, y, yt)
            square(cell, VIA2 if layer == METAL2 else VIA3, x, yt, VIA_SIZE)
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))

        # nmos row, baseline at y = 0
        for device, origin, mirror in nrow.items:
            cell.add(gdstk.Reference(device.cell, (origin, 0), rotation=3.141592653589793 if mirror else 0,
                                     x_reflection=mirror))
            for x, y, net in device.pins:
                land(origin - x if mirror else origin + x, y, net, METAL2)

        # pmos row, mirrored so that its channel side faces down
        for device, origin, mirror in prow.items:
            x0 = origin + shift
            cell.add(gdstk.Reference(device.cell, (x0, pmos_base), rotation=3.141592653589793 if mirror else 0,
                                     x_reflection=not mirror))
            for x, y, net in device.pins:
                land(x0 - x if mirror else x0 + x, pmos_base - y, net, METAL4)

        # substrate rail under the nmos row
        rail = -RAIL_GAP - TAP_WIDTH / 2
        tap(cell, left, rail - TAP_WIDTH / 2, right, rail + TAP_WIDTH / 2, True)

        # well and well rail over the pmos row
        well_rail = pmos_base + RAIL_GAP + TAP_WIDTH / 2
        rect(cell, NWELL, left - 0.4, pmos_base - pmos_reach - 0.3, right + 0.4, well_rail + TAP_WIDTH / 2 + 0.4)
        tap(cell, left, well_rail - TAP_WIDTH / 2, right, well_rail + TAP_WIDTH / 2, False)
        # one pSD over each run of pmos, since the pcells' own pSD would leave gaps under the rule's 0.31 um
        segments = [shift - 0.3] + [x + shift for x in prow.rings] + [prow.x + shift]
        for start, end in zip(segments[:-1], segments[1:]):
            lo = start + (0.6 if start != segments[0] else -0.1)
            hi = end - (0.6 if end != segments[-1] else -0.1)
            rect(cell, PSD, lo, pmos_base - pmos_devices - 0.1, hi, pmos_base + 0.3)

        # guard rings, closed on the far side by the rails
        for row, base, sign, offset, implant in ((nrow, 0.0, 1, 0.0, True), (prow, pmos_base, -1, shift, False)):
            top = (nmos_devices if row is nrow else pmos_devices) + RING_SPACE
            for xl, xr in zip(row.rings[0::2], row.rings[1::2]):
                xl += offset
                xr += offset
                half = TAP_WIDTH / 2
                tap(cell, xl - half, base + sign * (top + TAP_WIDTH), xr + half, base + sign * top, implant)
                for x in (xl, xr):
                    tap(cell, x - half, base - sign * RAIL_GAP, x + half, base + sign * top, implant, ends=0.2)

        # both rails under wide straps of metal 2 to 4 on their outer side, with a row of vias at every
        # level, so the rails hold a few ohms end to end where metal 1 alone had about 40
        for y, sign in ((rail, -1), (well_rail, 1)):
            inner = y - sign * TAP_WIDTH / 2
            outer = y + sign * (TAP_WIDTH / 2 + STRAP_WIDTH)
            for layer in (METAL2, METAL3, METAL4):
                rect(cell, layer, left, inner, right, outer)
            rows = [(VIA1, y)] + [(via, y + sign * (TAP_WIDTH / 2 + STRAP_WIDTH / 2 + offset))
                                  for via in (VIA2, VIA3) for offset in (-0.6, 0.0, 0.6)]
            count = int((right - left - 2.4) // VIA_PITCH) + 1
            for index in range(count):
                x = left + 1.2 + index * VIA_PITCH
                for via, yv in rows:
                    square(cell, via, x, yv, VIA_SIZE)

        # supply ties at both ends, to tracks of the supplies where gates need them
        for tie in (left + 0.4, right - 0.2):
            if "vss" in track_y:
                via_stack(cell, tie, rail, 2)
                land(tie, rail, "vss", METAL2)
            if self.supply in track_y:
                via_stack(cell, tie, well_rail, 4)
                land(tie, well_rail, self.supply, METAL4)

        # tracks, with nets that share one checked for room between them
        ends = {}
        for net, yt in track_y.items():
            low, high = span.get(net, (None, None))
            if low is None:
                raise SystemExit(f"{self.name}: track {net} has no terminal")
            middle = (low + high) / 2
            half = max((high - low) / 2 + 0.25, 0.4)
            ends[net] = (middle - half, middle + half)
            rect(cell, METAL3, middle - half, yt - 0.1, middle + half, yt + 0.1)
        for nets in tracks:
            if isinstance(nets, tuple):
                pieces = sorted(ends[net] for net in nets)
                for (_, end), (start, _) in zip(pieces[:-1], pieces[1:]):
                    if start - end < 0.3:
                        raise SystemExit(f"{self.name}: {' and '.join(nets)} overlap on one track")

        # ports, the supplies at both ends of their straps
        for net in ports:
            if net == "vss":
                for x in (left + 0.3, right - 0.6):
                    label(cell, METAL3, x, rail - TAP_WIDTH / 2 - STRAP_WIDTH / 2, net)
            elif net == self.supply:
                for x in (left + 0.3, right - 0.6):
                    label(cell, METAL3, x, well_rail + TAP_WIDTH / 2 + STRAP_WIDTH / 2, net)
            else:
                label(cell, METAL3, span[net][0] - 0.1, track_y[net], net)
        return track_y


def pfd(library):
    block = Block(library, "pfd", "vddd")
    block.make(read_subckt("pfd"))

    # up half, reset in the middle, down half mirrored
    up_n = ["xn_ref1", "xn_ref2", "xn_up_clear", "xn_up_hold", "xn_up_clk", "xn_up_set",
            "xn_up_q", "xn_up_keep", "xn_up_tg", "xn_up_out", "xn_upb_inv", "xn_upb_out"]
    up_p = ["xp_ref1", "xp_ref2", "xp_up_pre", "xp_up_hold", "xp_up_blk", "xp_up_clr",
            "xp_up_q", "xp_up_keep", "xp_up_tg", "xp_up_out", "xp_upb_inv", "xp_upb_out"]
    mid_n = ["xn_nor_a", "xn_rst_up", "xn_rst_buf", "~xn_rst_dn", "~xn_nor_b"]
    mid_p = ["xp_rst_up", "xp_nor_a", "xp_rst_buf", "~xp_nor_b", "~xp_rst_dn"]

    def down(names):
        swap = {"ref1": "div1", "ref2": "div2"}
        result = []
        for name in reversed(names):
            kind, rest = name.split("_", 1)
            rest = swap.get(rest, rest.replace("up", "dn"))
            result.append("~" + kind + "_" + rest)
        return result

    nrow = block.row(up_n + mid_n + down(up_n))
    prow = block.row(up_p + mid_p + down(up_p))
    # each up net and its down twin share a track, one on each side of the middle
    tracks = [("ref", "div"), ("ref_n", "div_n"), ("clk_up", "clk_dn"), ("pre_up", "pre_dn"),
              ("hold_up", "hold_dn"), ("x_up", "x_dn"), ("s_up", "s_dn"), ("y_up", "y_dn"), ("q_up", "q_dn"),
              ("y_up_tg", "y_dn_tg"), ("y_up_n", "y_dn_n"), ("up", "dn"), ("up_b", "dn_b"),
              ("rst_up", "rst_dn"), "rst", "vss", "nor_mid", "rst_raw", "rst_mid", "vddd"]
    ports = ["ref", "div", "rst", "up", "up_b", "dn", "dn_b", "vddd", "vss"]
    block.draw(nrow, prow, tracks, ports, shift=snap((nrow.x - prow.x) / 2))
    return block.cell


def charge_pump(library):
    block = Block(library, "charge_pump", "vdda")
    devices = read_subckt("charge_pump")
    block.make(devices)

    # current legs as units of two fingers, replica as units of one finger, each group common-centroid
    order = ["t2", "base", "t1", "t2", "base", "t2", "t1", "t0", "t2", "base", "t2", "t1", "base", "t2"]

    def units(leg, replica, unit_width):
        for index, part in enumerate(order):
            for prefix, fingers in ((leg, 2), (replica, 1)):
                model, nodes, params = devices[f"{prefix}_{part}"]
                name = f"{prefix}_{part}_{index}"
                unit = {"w": f"{unit_width * fingers:g}u", "l": params["l"], "ng": str(fingers)}
                supply = block.supply if model.endswith("pmos") else "vss"
                block.devices[name] = Transistor(library, name, model, nodes, unit, supply)
        # each replica unit beside its main unit, on the side away from the centre, so that both
        # groups share one centroid
        names = []
        for index, part in enumerate(order):
            pair = [f"{leg}_{part}_{index}", f"{replica}_{part}_{index}"]
            names += pair if index < len(order) / 2 else pair[::-1]
        return names

    sinks = units("xn_sink", "xn_replica", 2.5)
    sources = units("xp_source", "xp_replica", 5.0)

    # the bias diode as two sink units at the centre of the sink array
    model, nodes, params = devices["xn_diode"]
    for index in range(2):
        unit = {"w": "5u", "l": params["l"], "ng": "2"}
        block.devices[f"xn_diode_{index}"] = Transistor(library, f"xn_diode_{index}", model, nodes, unit, "vss")
    middle = len(sinks) // 2
    sinks[middle:middle] = ["xn_diode_0", "xn_diode_1"]

    amplifier_n = ["tail", "in_p", "in_n", "sum_c", "sum_d", "fold_c", "fold_d", "turn", "pull"]
    amplifier_p = ["tail", "in_p", "in_n", "load_a", "load_b", "push", "turn"]
    nrow = block.row(["xn_trim0_inv", "xn_trim1_inv", "xn_trim2_inv", "xn_pre_inv",
                           "xn_gate_n0_on", "xn_gate_n0_off", "xn_gate_n1_on", "xn_gate_n1_off",
                           "xn_gate_n2_on", "xn_gate_n2_off", "xn_gate_p0_on", "xn_gate_p1_on", "xn_gate_p2_on",
                           "xn_tail_feed", "|"] + sinks + ["|",
                           "xn_replica_switch", "xn_dn_out", "xn_dn_dummy", "xn_pre"]
                     + [f"xn_balance_{name}" for name in amplifier_n]
                     + [f"xn_buffer_{name}" for name in amplifier_n])
    prow = block.row(["xp_trim0_inv", "xp_trim1_inv", "xp_trim2_inv", "xp_pre_inv",
                           "xp_gate_p0_on", "xp_gate_p0_off", "xp_gate_p1_on", "xp_gate_p1_off",
                           "xp_gate_p2_on", "xp_gate_p2_off", "xp_tail_ref", "|"] + sources + ["|",
                           "xp_replica_switch", "xp_up_out", "xp_up_dummy", "xp_pre"]
                     + [f"xp_balance_{name}" for name in amplifier_p]
                     + [f"xp_buffer_{name}" for name in amplifier_p])

    # sink and source on the outermost tracks, so that their risers stay short and their only long
    # neighbour is the channel's edge, then the pfd's edges beside the rows of the switches they drive, and
    # the output in the middle between the supply tracks. The switched nodes settle through a switch with
    # little overdrive at the ends of the output range, so every femtofarad of their wiring shows in the
    # pump current after an edge, and a swinging neighbour of the replica shows in the balance loop.
    tracks = ["sink", "dn", "dn_b", "trim0", "trim0_b", "trim1", "trim1_b", "trim2", "trim2_b", "pre", "pre_b",
              "gate_n0", "gate_n1", "gate_n2", "gate_p0", "gate_p1", "gate_p2", "balance_ntail", "buffer_ntail",
              "balance_sum_c", "balance_sum_d", "buffer_sum_c", "buffer_sum_d", "balance_turn", "buffer_turn",
              "replica_sink", "ibias", "vss", "pre_ref", "dummy", "out", "replica", "pbias", "vdda",
              "replica_source", "ptail_ref", "balance_fold_a", "balance_fold_b", "buffer_fold_a",
              "buffer_fold_b", "balance_ptail", "buffer_ptail", "balance_zero", "up", "up_b", "source"]
    ports = ["up", "up_b", "dn", "dn_b", "out", "ibias", "pre", "pre_ref", "trim0", "trim1", "trim2", "vdda", "vss"]

    # sink and source arrays one above the other, the nulling resistor and the capacitors beside the rows,
    # each plate and each resistor head reached from its own track
    shift = snap((sum(nrow.rings) - sum(prow.rings)) / 2)
    width = max(nrow.x, prow.x + shift)
    resistor_x = width + 2.5
    mim = [width + 9.0, width + 9.0 + 45.0]
    plates = [("pbias", "balance_zero"), ("dummy", "vss")]
    model, nodes, params = devices["xr_balance_zero"]
    resistor = pcell(library, "rppd", {"w": params["w"], "l": params["l"]})
    (rx0, ry0), (rx1, ry1) = resistor.bounding_box()
    heads = sorted((box[0][1] + box[1][1]) / 2 for box in (polygon.bounding_box() for polygon in resistor.polygons
                                                           if (polygon.layer, polygon.datatype) == METAL1))
    head_x = resistor_x + (rx0 + rx1) / 2
    reach = [("replica", head_x), ("balance_zero", head_x)]
    for x, (top, bottom) in zip(mim, plates):
        reach += [(top, x - TOP_TAB), (bottom, x - BOTTOM_TAB)]
    track_y = block.draw(nrow, prow, tracks, ports, shift=shift, reach=reach)

    # resistor upright in the channel, its lower head to the replica track and its upper head to the plate's
    resistor_y = track_y[tracks[0]] + 3.0 - heads[0]
    block.cell.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
    for net, head in zip(("replica", nodes[0]), heads):
        y = resistor_y + head
        square(block.cell, VIA1, head_x, y, VIA_SIZE)
        wire(block.cell, METAL2, head_x, y, track_y[net])
        square(block.cell, VIA2, head_x, track_y[net], VIA_SIZE)

    capacitor = pcell(library, "cmim", {"w": "37u", "l": "37u"})
    plate_left = min(polygon.bounding_box()[0][0] for polygon in capacitor.polygons
                     if (polygon.layer, polygon.datatype) == TOPMETAL1)
    y0 = track_y[tracks[0]] - 2.0
    for x, (top, bottom) in zip(mim, plates):
        block.cell.add(gdstk.Reference(capacitor, (x, y0)))
        yb = track_y[bottom]
        rect(block.cell, METAL5, x - 2.2, yb - 0.5, x, yb + 0.5)
        stack_down(block.cell, x - BOTTOM_TAB, yb)
        yt = track_y[top]
        rect(block.cell, TOPMETAL1, x - TOP_TAB - 0.8, yt - 0.82, x + plate_left + 1.0, yt + 0.82)
        square(block.cell, TOPVIA1, x - TOP_TAB, yt, 0.42)
        square(block.cell, METAL5, x - TOP_TAB, yt, 0.62)
        stack_down(block.cell, x - TOP_TAB, yt)
    return block.cell


def stack_down(cell, x, y):
    square(cell, VIA3, x, y, VIA_SIZE)
    square(cell, METAL4, x, y, 0.5)
    square(cell, VIA4, x, y, VIA_SIZE)


def main():
    os.makedirs(OUT, exist_ok=True)
    for build in (pfd, charge_pump):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        pcell_cache.clear()
        top = build(library)
        library.write_gds(os.path.join(OUT, f"{top.name}.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
