import os
import sys

import klayout.db as db

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCell library

BULK = {"nmos": "vss", "pmos": "vdda"}

# PITCHES
DEVICE_GAP = 1.0  # active to active
CAP_PITCH = 7.8  # keeps the TopMetal1 plates 1.64 um apart
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.24
SPINE_PITCH = 0.6
VIA_PAD = 0.29
CUT = 0.19
X_SPINES = 0.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def read_schematic(path):
    ports, devices = [], {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split("$")[0].split()
            if fields and fields[0].lower() == ".subckt":
                ports = fields[2:]
            elif fields and fields[0].upper().startswith("X"):
                nets = [field for field in fields[1:] if "=" not in field]
                params = dict(field.lower().split("=") for field in fields[1:] if "=" in field)
                devices[fields[0].upper()] = {"model": nets[-1], "nets": nets[:-1], "params": params}
    return ports, devices


def pad_size(level, first, last):
    # A pad that only passes a stack through is a lone piece of metal, so it needs 0.144 um2.
    if level == 0:
        return 0.32
    return VIA_PAD if level in (first, last) else 0.4


def microns(value):
    scale = {"u": 1.0, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


class Builder:
    def __init__(self, name, order, guarded, x_row, balanced=()):
        self.order = order
        self.guarded = guarded
        self.balanced = balanced
        self.x_row = x_row
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.channels = []  # per channel: net to (track y, terminal x)
        self.stubs = []  # per channel: net to its length of Metal2 stubs

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.index[layer]).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.square(METALS[level], x, y, pad_size(level, first, last))
            if level < last:
                self.square(CUTS[level], x, y, CUT)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def extent(self, cell, layer):
        return cell.dbbox_per_layer(self.index[layer])

    def shapes(self, cell, layer):
        boxes = {shape.dbox for shape in cell.each_shape(self.index[layer]) if shape.is_box()}
        return sorted(boxes, key=lambda item: (item.left, item.bottom))

    # MOS ROW
    # Bottom to top: gate tracks, tap, gate contacts, devices, source and drain tracks.
    def mos_row(self, kind, units, y_base):
        bulk = BULK[kind]
        gate_channel, drain_channel = [], []
        cells = [self.layout.create_cell(kind, "SG13_dev", unit["params"]) for unit in units]
        height = max(self.extent(cell, "Activ").height() for cell in cells)
        gate_nets = self.arrange([unit["nets"][1] for unit in units] + [bulk], bulk)
        y_active = y_base + 0.4 + TRACK_PITCH * len(gate_nets) + 2.5
        x = self.x_row
        for unit, cell in zip(units, cells):
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y_active)))
            drain, gate, source = unit["nets"][:3]
            for number, strip in enumerate(self.shapes(cell, "Metal1")):
                pad_y = y_active + strip.top - 0.16
                self.via(x + strip.center().x, pad_y, "Metal1", "Metal2")
                drain_channel.append((source if number % 2 else drain, x + strip.center().x, pad_y))
            for poly in self.shapes(cell, "GatPoly"):
                center = x + poly.center().x
                pad_y = y_active - 0.55
                neck = min(poly.width(), 0.3)
                self.box("GatPoly", center - neck / 2, pad_y, center + neck / 2, y_active + poly.bottom + 0.05)
                self.square("GatPoly", center, pad_y, 0.3)
                self.square("Cont", center, pad_y, 0.16)
                self.via(center, pad_y, "Metal1", "Metal2")
                gate_channel.append((gate, center, pad_y))
            x += self.extent(cell, "Activ").right + DEVICE_GAP
        right = x - DEVICE_GAP

        # taps
        tap_left = self.x_row - 1.2
        tap_top = y_active - 1.2
        if kind == "nmos":
            self.pcell("ptap1", tap_left, tap_top - 0.78, w=f"{right - tap_left + 0.4:.3f}u", l="0.78u")
            tap_y = tap_top - 0.39
        else:
            self.pcell("ntap1", tap_left, tap_top - 1.0, w=f"{right - tap_left + 0.4:.3f}u", l="1u")
            tap_y = tap_top - 0.5
            self.box("NWell", tap_left - 0.6, tap_top - 1.6, right + 1.0, y_active + height + 0.6)
        self.via(self.x_row - 0.6, tap_y, "Metal1", "Metal2")
        gate_channel.append((bulk, self.x_row - 0.6, tap_y))

        self.channels.append(self.channel(gate_channel, y_base + 0.4, y_active - 2.5, bulk))
        y_drain = y_active + height + 0.6
        self.channels.append(self.channel(drain_channel, y_drain, None, bulk))
        return y_drain + TRACK_PITCH * len(self.channels[-1]) + 0.2

    # CAPACITOR ROW
    def cap_row(self, caps, y_base):
        terminals = []
        nets = {net for cap in caps for net in cap["nets"]}
        y_cap = y_base + 0.4 + TRACK_PITCH * len(nets) + 4.0
        x = self.x_row
        for cap in caps:
            top_net, bottom_net = cap["nets"]
            size = microns(cap["params"]["w"])
            self.pcell("cmim", x, y_cap, w=cap["params"]["w"], l=cap["params"]["l"])

            # bottom plate, Metal5 tab
            x_bottom = x + 0.8
            self.box("Metal5", x_bottom - 0.3, y_cap - 1.6, x_bottom + 0.3, y_cap - 0.5)
            self.via(x_bottom, y_cap - 1.3, "Metal2", "Metal5")
            terminals.append((bottom_net, x_bottom, y_cap - 1.3))

            # top plate, TopMetal1 tab onto a Metal5 island
            x_top = x + size - 1.6
            self.box("TopMetal1", x_top - 0.85, y_cap - 3.0, x_top + 0.85, y_cap + 1.0)
            self.box("Metal5", x_top - 0.5, y_cap - 3.6, x_top + 0.5, y_cap - 1.9)
            self.square("TopVia1", x_top, y_cap - 2.3, 0.42)
            self.via(x_top, y_cap - 3.2, "Metal2", "Metal5")
            terminals.append((top_net, x_top, y_cap - 3.2))
            x += CAP_PITCH
        self.channels.append(self.channel(terminals, y_base + 0.4, y_cap - 4.0, None))
        return y_cap + microns(caps[0]["params"]["l"]) + 1.0

    def arrange(self, nets, guard):
        nets = sorted(set(nets), key=self.order.index)
        arranged = []
        for net in nets + [None]:
            previous = arranged[-1] if arranged else None
            if guard not in (net, previous) and self.guarded.get(net) != self.guarded.get(previous):
                arranged.append(guard)
            arranged.append(net)
        return arranged[:-1]

    def channel(self, terminals, y_first, y_limit, guard):
        nets = self.arrange([net for net, _, _ in terminals], guard)
        ys = [y_first + TRACK_PITCH * number for number in range(len(nets))]
        if y_limit is not None:
            ys = [y_limit - TRACK_PITCH * (len(nets) - 1 - number) - 0.2 for number in range(len(nets))]
        reach = [max(x for net, x, _ in terminals if net in self.guarded)] if set(self.guarded) & set(nets) else []
        tracks = []
        for net, y in zip(nets, ys):
            first = net not in [name for name, _, _ in tracks]
            xs = [x for name, x, _ in terminals if name == net and first]
            tracks.append((net, y, xs + reach if net == guard else xs))
        stubs = {}
        for net, x, y in terminals:
            y_track = next(track for name, track, xs in tracks if name == net and x in xs)
            self.box("Metal2", x - TRACK_WIDTH / 2, min(y, y_track) - 0.15,
                     x + TRACK_WIDTH / 2, max(y, y_track) + 0.15)
            self.via(x, y_track, "Metal2", "Metal3")
            stubs[net] = stubs.get(net, 0.0) + abs(y - y_track)
        self.stubs.append(stubs)
        return tracks

    # Both halves of a balanced pair get the same length of wire in a channel, track and stubs
    # together. The lighter track runs on past its last terminal, and the guard tracks follow it.
    def balance(self, channel, stubs, spine_x):
        tracks = {net: xs for net, _, xs in channel}
        extended = False
        for pair in self.balanced:
            if not all(net in tracks for net in pair):
                continue
            lefts = [min(tracks[net] + [spine_x[net]] if net in spine_x else tracks[net]) for net in pair]
            lengths = [max(tracks[net]) - left + stubs.get(net, 0.0) for net, left in zip(pair, lefts)]
            lefts = [left - stubs.get(net, 0.0) for net, left in zip(pair, lefts)]
            for net, left in zip(pair, lefts):
                if max(tracks[net]) < left + max(lengths):
                    tracks[net].append(left + max(lengths))
                    extended = True
        if extended and set(self.guarded) & set(tracks):
            reach = max(max(xs) for net, _, xs in channel if net in self.guarded)
            for net, _, xs in channel:
                if net in BULK.values() and xs and max(xs) < reach:
                    xs.append(reach)

    # SPINES
    def spines(self, ports):
        counts = {}
        for channel in self.channels:
            for net in {name for name, _, _ in channel}:
                counts[net] = counts.get(net, 0) + 1
        shared = [net for net in self.order if counts.get(net, 0) > 1 or net in ports]
        spine_x = {net: X_SPINES + SPINE_PITCH * number for number, net in enumerate(shared)}
        for channel, stubs in zip(self.channels, self.stubs):
            self.balance(channel, stubs, spine_x)
        for channel in self.channels:
            for net, y, xs in channel:
                xs = xs + [spine_x[net]] if net in spine_x else xs
                self.box("Metal3", min(xs) - 0.15, y - TRACK_WIDTH / 2, max(xs) + 0.15, y + TRACK_WIDTH / 2)
                if net in spine_x:
                    self.via(spine_x[net], y, "Metal2", "Metal3")
        # supply spines span the guarded spines to shield them along their whole length
        guarded = [y for channel in self.channels for name, y, _ in channel if name in self.guarded]
        spans = {net: [y for channel in self.channels for name, y, _ in channel if name == net] for net in spine_x}

        # balanced spines of equal height
        for pair in self.balanced:
            if all(net in spans for net in pair):
                height = max(max(spans[net]) - min(spans[net]) for net in pair)
                for net in pair:
                    spans[net].append(min(min(spans[net]), max(spans[net]) - height))
        for net, x in spine_x.items():
            ys = spans[net]
            ys += guarded if net in BULK.values() else []
            top = max(ys) + (1.0 if net in ports else 0.15)
            self.box("Metal2", x - TRACK_WIDTH / 2, min(ys) - 0.15, x + TRACK_WIDTH / 2, top)
            if net in ports:
                self.box("Metal2.pin", x - TRACK_WIDTH / 2, top - 0.6, x + TRACK_WIDTH / 2, top)
                for layer in ("Metal2.pin", "Metal2.text"):
                    self.top.shapes(self.index[layer]).insert(db.DText(net, db.DTrans(x, top - 0.3)))


def units(devices, groups, kind):
    placed = []
    for group in groups:
        if isinstance(group, str):
            device = devices.pop(group)
            params = device["params"]
            placed.append({"model": device["model"], "nets": device["nets"], "params": {
                "w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))}})
            continue
        names, pattern = group
        halves = dict(zip("AB", [devices.pop(name) for name in names.split()]))
        for letter in pattern:
            half = halves["A" if letter == "D" else letter]
            count = pattern.count("A" if letter == "D" else letter)
            params = half["params"]
            unit = {"w": f"{microns(params['w']) / count:.3f}u", "l": params["l"],
                    "ng": max(1, int(params.get("ng", 1)) // count)}
            nets = [BULK[kind]] * 4 if letter == "D" else half["nets"]
            placed.append({"model": half["model"], "nets": nets, "params": unit})
    for unit in placed:
        if unit["model"] != f"sg13_lv_{kind}" or unit["nets"][3] != BULK[kind]:
            raise ValueError(f"{unit['model']} with bulk {unit['nets'][3]} in a {kind} row")
    return placed


def draw(schematic, name, rows, quiet, paths, guarded, output, balanced=()):
    ports, devices = read_schematic(schematic)
    nets = {net for device in devices.values() for net in device["nets"]}
    quiet = quiet + sorted(nets - set(quiet + paths))
    builder = Builder(name, quiet + paths, guarded, X_SPINES + SPINE_PITCH * len(nets) + 2.0, balanced)
    y = 0.0
    for kind, groups in reversed(rows):
        if kind == "cap":
            y = builder.cap_row([devices.pop(name) for name in groups], y)
        else:
            y = builder.mos_row(kind, units(devices, groups, kind), y)
    if devices:
        raise ValueError(f"devices without a place: {' '.join(sorted(devices))}")
    builder.spines(ports)
    builder.layout.write(output)
