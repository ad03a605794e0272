import os
import re

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}

# PITCHES AND CLEARANCES (um)
TRACK = 0.6        # Metal3 channel pitch
TRACK_WIDTH = 0.3
SPINE = 0.8        # Metal4 spine pitch
SPINE_WIDTH = 0.3
GAP = 0.8          # between items in a row
ROW_GAP = 0.6      # from a row to its channels
WELL_MARGIN = 0.31


def snap(value):
    return round(value / 0.005) * 0.005


# SCHEMATIC
# Sizes and nets come from the SPICE files, so a size changed there is drawn on the next run.
def read_subcircuits(path, found=None):
    found = {} if found is None else found
    lines, current = [], None
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1]), found)
        elif words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "devices": {}})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            current["devices"][words[0]] = {"nets": nets[:-1], "model": nets[-1], "params": params}
    return found


def microns(text):
    return float(text.rstrip("u"))


# DRAWING
class Pen:
    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, low, high, x, y):
        """Stacked cuts from metal low to metal high at one point, each with its landing pads."""
        for level in range(low, high):
            cut = "via%d" % level if level < 5 else "topvia1"
            self.square(cut, x, y, 0.19 if level < 5 else 0.42)
        for level in range(max(low, 2), min(high, 5) + 1):
            self.square("m%d" % level, x, y, 0.4)

    def label(self, layer, x, y, text):
        number, _ = LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(snap(x - 0.1), snap(y - 0.1), snap(x + 0.1), snap(y + 0.1)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))


class Item:
    """A placed thing in a row: width, height, and its pins as (x, y, net) where Metal2 leaves it."""

    def __init__(self, cell, width, height, up, down=(), well=None, implant=True):
        self.cell, self.width, self.height = cell, width, height
        self.up, self.down, self.well, self.implant = list(up), list(down), well, implant


def mos(layout, device):
    """One PCell transistor, gates joined by a poly bar below the channel and brought to Metal1."""
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    params = device["params"]
    length, fingers = microns(params["l"]), int(params.get("ng", "1"))
    name = "%s_%s_%s_%d" % (kind, params["w"], params["l"], fingers)
    cell = layout.cell(name)
    if cell is None:
        pcell = layout.create_cell(kind, "SG13_dev", {"model": device["model"], "w": params["w"], "l": params["l"], "ng": str(fingers)})
        strips = sorted({(box.left, box.right, box.top) for box in _boxes(pcell, "m1")})
        gates = sorted({(box.left, box.right, box.bottom) for box in _boxes(pcell, "poly")})
        cell = layout.create_cell(name)
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(0, 0)))
        pen = Pen(cell)

        # GATE BAR
        first, last = gates[0][0] + length / 2, gates[-1][0] + length / 2
        pen.box("poly", first - 0.15, -0.5, last + 0.15, -0.12)
        pen.box("m1", first - 0.14, -0.55, last + 0.14, -0.2)
        for left, right, bottom in gates:
            pen.box("poly", left, -0.2, right, bottom + 0.01)  # a narrow device's gate stops short of the bar
            pen.square("cont", left + length / 2, -0.35, 0.16)
        pen.square("via1", first, -0.36, 0.19)
        pen.box("m2", first - 0.1, -0.53, first + 0.1, -0.2)

        # SOURCE AND DRAIN STRIPS
        for left, right, top in strips:
            middle = (left + right) / 2
            pen.box("m1", middle - 0.105, top - 0.3, middle + 0.105, top + 0.3)
            pen.square("via1", middle, top + 0.145, 0.19)
            pen.box("m2", middle - 0.1, top - 0.005, middle + 0.1, top + 0.3)
        SHAPES[name] = ([((left + right) / 2, top + 0.3) for left, right, top in strips], first, strips[-1][1] + 0.07)
    drain, gate, source, _ = device["nets"]
    strips, first, width = SHAPES[name]
    up = [(x, y, source if index % 2 == 0 else drain) for index, (x, y) in enumerate(strips)]
    return Item(cell, width, max(y for _, y in strips), up, [(first, -0.53, gate)], well=kind)


SHAPES = {}


def _boxes(cell, layer):
    index = cell.layout().layer(*LAYERS[layer])
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def tap(layout, net, kind, height=1.0):
    """A substrate or well tie: one contacted strip of active, 0.5 um wide."""
    cell = layout.cell("%s_%g" % (kind, height))
    if cell is not None:
        return Item(cell, 0.5, height + 0.3, [(0.25, height + 0.3, net)], well=kind, implant=False)
    cell = layout.create_cell("%s_%g" % (kind, height))
    pen = Pen(cell)
    pen.box("activ", 0, 0, 0.5, height)
    pen.box("m1", 0.09, 0, 0.41, height + 0.3)
    for index in range(int((height - 0.3) / 0.36) + 1):
        pen.square("cont", 0.25, 0.15 + index * 0.36, 0.16)
    if kind == "ptap":
        pen.box("psd", -0.1, -0.1, 0.6, height + 0.1)
    pen.square("via1", 0.25, height + 0.145, 0.19)
    pen.box("m2", 0.15, height - 0.005, 0.35, height + 0.3)
    return Item(cell, 0.5, height + 0.3, [(0.25, height + 0.3, net)], well=kind, implant=False)


def mim(layout, device):
    """A cap_cmim with both plates brought up to Metal2 at its top edge. Its Metal5 margin starts at the item's edge."""
    params = device["params"]
    size = microns(params["w"])
    plus, minus = device["nets"]
    edge = size + 0.6
    name = "cmim_%s_%s" % (params["w"], params["l"])
    cell = layout.cell(name)
    if cell is not None:
        return Item(cell, size + 1.2, edge + 3.6, [(2.2, edge + 3.6, plus), (edge + 0.35, edge + 3.6, minus)], implant=False)
    pcell = layout.create_cell("cmim", "SG13_dev", {"model": "cap_cmim", "w": params["w"], "l": params["l"]})
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(0.6, 0.6))))
    pen = Pen(cell)

    # TOP PLATE UP THROUGH A METAL5 ISLAND
    pen.box("tm1", 0.875, edge - 2.0, 2.6, edge + 3.4)
    pen.box("m5", 0.9, edge + 1.0, 2.55, edge + 3.1)
    pen.square("topvia1", 1.55, edge + 2.4, 0.42)
    pen.via(2, 5, 2.2, edge + 1.45)
    pen.box("m2", 2.1, edge + 1.3, 2.3, edge + 3.6)

    # BOTTOM PLATE FROM ITS METAL5 MARGIN
    pen.via(2, 5, edge + 0.35, edge + 0.35)
    pen.box("m2", edge + 0.25, edge + 0.2, edge + 0.45, edge + 3.6)
    return Item(cell, size + 1.2, edge + 3.6, [(2.2, edge + 3.6, plus), (edge + 0.35, edge + 3.6, minus)], implant=False)


# BLOCKS
class Block:
    """Rows of items, each with a Metal3 channel above for its pins and one below for its gates. Nets that
    meet in more than one channel, and the ports, are joined on Metal4 spines at the right."""

    def __init__(self, layout, name, ports):
        self.layout, self.cell, self.ports = layout, layout.create_cell(name), ports
        self.pen = Pen(self.cell)
        self.rows = []

    def row(self, items, well=None, wells=None):
        self.rows.append((items, well, wells))

    def draw(self, pins_on_top=False):
        pen, channels, y = self.pen, [], 0.0
        right = 0.0
        for items, well, wells in self.rows:
            down_nets = _ordered(net for item in items for _, _, net in item.down)
            up_nets = _ordered(net for item in items for _, _, net in item.up)
            base = y + ROW_GAP
            y = base + len(down_nets) * TRACK + ROW_GAP + 0.6
            row_bottom = y
            x, placed = 0.0, []
            for item in items:
                self.cell.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
                placed.append((x, item))
                x += item.width + GAP
            right = max(right, x)
            top = y + max(item.height for item in items)

            # WELLS AND IMPLANT
            if well == "pmos":
                height = max(item.height for item in items)
                pen.box("nwell", -WELL_MARGIN - 0.2, y - 0.6, x - GAP + WELL_MARGIN + 0.2, y + height + 0.1)
                run = []
                for x0, item in placed + [(None, None)]:
                    if item is not None and item.implant:
                        run.append((x0, item))
                    elif run:
                        pen.box("psd", run[0][0] - 0.3, y - 0.3, run[-1][0] + run[-1][1].width + 0.3, y + height)
                        run = []

            # GATE CHANNEL
            tracks = {net: base + ROW_GAP / 2 + index * TRACK for index, net in enumerate(down_nets)}
            for x0, item in placed:
                for px, py, net in item.down:
                    pen.box("m2", x0 + px - 0.1, tracks[net] - 0.15, x0 + px + 0.1, y + py + 0.01)
                    channels.append((net, x0 + px, tracks[net]))

            # PIN CHANNEL
            base = top + ROW_GAP
            tracks = {net: base + ROW_GAP / 2 + index * TRACK for index, net in enumerate(up_nets)}
            for x0, item in placed:
                for px, py, net in item.up:
                    pen.box("m2", x0 + px - 0.1, y + py - 0.01, x0 + px + 0.1, tracks[net] + 0.15)
                    channels.append((net, x0 + px, tracks[net]))
            y = base + len(up_nets) * TRACK + ROW_GAP
        self.top = y

        # TRACKS AND SPINES
        nets = _ordered(net for net, _, _ in channels)
        rows_of = {net: {ty for n, _, ty in channels if n == net} for net in nets}
        spined = [net for net in nets if len(rows_of[net]) > 1 or net in self.ports]
        spines = {net: right + 1.0 + index * SPINE for index, net in enumerate(spined)}
        for net in nets:
            for ty in rows_of[net]:
                xs = [cx for n, cx, cy in channels if n == net and cy == ty]
                end = spines.get(net, max(xs))
                pen.box("m3", min(xs) - 0.2, ty - TRACK_WIDTH / 2, max(end, max(xs), min(xs) + 0.2) + 0.2, ty + TRACK_WIDTH / 2)
                for cx in xs:
                    pen.square("via2", cx, ty, 0.19)
                if net in spines:
                    pen.square("via3", spines[net], ty, 0.19)
        self.spines = {}
        for net, sx in spines.items():
            ys = sorted(rows_of[net])
            high = y if pins_on_top and net in self.ports else max(ys[-1] + 0.15, ys[0] + 0.45)
            pen.box("m4", sx - SPINE_WIDTH / 2, ys[0] - 0.15, sx + SPINE_WIDTH / 2, high)
            self.spines[net] = (sx, ys[0], high)
        self.width = right + 1.0 + len(spined) * SPINE

        # PORTS
        for net in self.ports:
            sx, low, high = self.spines[net]
            if pins_on_top:
                pen.via(2, 4, sx, high - 0.3)
                pen.box("m2", sx - 0.1, high - 1.0, sx + 0.1, high)
            pen.label("m4", sx, (low + high) / 2, net)
        return self


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def block_item(block):
    up = [(block.spines[net][0], block.top, net) for net in block.ports]
    return lambda nets: Item(block.cell, block.width, block.top,
                             [(x, y, nets[block.ports.index(net)]) for x, y, net in up], implant=False)


# BOOTSTRAP
def bootstrap(layout, circuits):
    devices = circuits["bootstrap"]["devices"]
    block = Block(layout, "bootstrap", circuits["bootstrap"]["ports"])
    nmos = ["XMd1n", "XMd2n", "XMh2n", "XMh1n", "XMp1n", "XMp2n", "XMpasshold", "XMrelease", "XMin", "XMbottom"]
    pmos = ["XMd1p", "XMd2p", "XMh1p", "XMh2p", "XMp1p", "XMp2p"]
    boosted = ["XMtop", "XMpass"]  # body on top, in a well of its own
    block.row([tap(layout, "vss", "ptap")] + [mos(layout, devices[name]) for name in nmos], well="nmos")
    block.row([tap(layout, "vdd", "ntap")] + [mos(layout, devices[name]) for name in pmos], well="pmos")
    block.row([tap(layout, "top", "ntap")] + [mos(layout, devices[name]) for name in boosted], well="pmos")
    block.row([mim(layout, devices["XCboost"])])
    return block.draw(pins_on_top=True)


# CORE
def flatten(circuits, name):
    """The core's devices one level down, with the nets of each block renamed into the core."""
    devices = {}
    for instance, device in circuits[name]["devices"].items():
        if device["model"] not in circuits or device["model"] == "bootstrap":
            devices[instance] = device
            continue
        inner = circuits[device["model"]]
        nets = dict(zip(inner["ports"], device["nets"]))
        for child, part in inner["devices"].items():
            renamed = [nets.get(net, "%s_%s" % (instance.lower(), net)) for net in part["nets"]]
            devices["%s.%s" % (instance, child)] = dict(part, nets=renamed)
    return devices


def pieces(device, count):
    """A device drawn as count equal parallel parts, which LVS merges again."""
    params = device["params"]
    fingers = int(params.get("ng", "1"))
    assert fingers % count == 0
    part = dict(params, w="%gu" % (microns(params["w"]) / count), ng=str(fingers // count))
    return [dict(device, params=part) for _ in range(count)]


def with_taps(layout, items, kind, net, every=12.0):
    """A tie at the start of the row, and before any item that would end more than every um past the last."""
    row, run = [], every
    for item in items:
        if run + item.width > every:
            row.append(tap(layout, net, kind))
            run = 0.0
        row.append(item)
        run += item.width + GAP
    row.append(tap(layout, net, kind))
    return row


def core(layout, circuits, boot):
    devices = flatten(circuits, "core")
    block = Block(layout, "core", circuits["core"]["ports"])
    mos_of = lambda name: mos(layout, devices[name])
    boot_of = block_item(boot)

    # OTA PMOS
    ota = lambda names: ["XOTA." + name for name in names]
    left = ota(["XPS1", "XPC1", "XPG1", "XBM1", "XBD1"])
    right = ota(["XPS2", "XPC2", "XPG2", "XBM2", "XBD2"])
    items = [mos_of(name) for name in left]
    items += [mos(layout, part) for part in pieces(devices["XOTA.XM7"], 2) + pieces(devices["XOTA.XM5"], 2)]
    items.append(mos_of("XOTA.XPBD"))
    items += [mos(layout, part) for part in pieces(devices["XOTA.XM6"], 2) + pieces(devices["XOTA.XM8"], 2)]
    items += [mos_of(name) for name in reversed(right)]
    block.row(with_taps(layout, items, "ntap", "vdd"), well="pmos")

    # OTA NMOS
    # The input pair is interdigitated ABBA BAAB between the halves of the tail.
    left = ota(["XPBS", "XPBC", "XPM1", "XPD1", "XPK1", "XBS1", "XBC1", "XBG1"])
    right = ota(["XPM2", "XPD2", "XPK2", "XBS2", "XBC2", "XBG2"])
    tail = pieces(devices["XOTA.XMT"], 4)
    one, two = pieces(devices["XOTA.XM1"], 4), pieces(devices["XOTA.XM2"], 4)
    pair = [one[0], two[0], two[1], one[1], two[2], one[2], one[3], two[3]]
    items = [mos_of(name) for name in left] + [mos(layout, part) for part in pieces(devices["XOTA.XM3"], 2)]
    items += [mos(layout, part) for part in tail[:2] + pair + tail[2:]]
    items += [mos(layout, part) for part in pieces(devices["XOTA.XM4"], 2)]
    items += [mos_of(name) for name in reversed(right)]
    block.row(with_taps(layout, items, "ptap", "vss"))

    # CAPACITORS
    # Each side's Cs and Cf units in S F F S order between dummies whose plates are both on vss.
    dummy = dict(devices["XMD.XCS1P"], nets=["vss", "vss"])
    array = lambda side: [dummy] + [devices["XMD.XC%s%s" % (unit, side)] for unit in ("S1", "F1", "F2", "S2")] + [dummy]
    caps = array("P") + array("N")[::-1] + [devices["XCM.XCSP"], devices["XCM.XCSN"], devices["XDCM"]]
    block.row([mim(layout, cap) for cap in caps])

    # SWITCHES
    nmos_p = ["XIN.XMRP", "XIN.XMSP", "XIN.XDRN", "XIN.XDSN", "XMD.XMCP", "XMD.XMTP", "XMD.XMFP", "XMD.XMSP",
              "XMD.XMPP", "XMD.XMDNP", "XMD.XMDZP", "XCM.XR1N", "XCM.XS1N", "XCM.XI1N"]
    nmos_n = ["XIN.XMRN", "XIN.XMSN", "XIN.XDRP", "XIN.XDSP", "XMD.XMCN", "XMD.XMTN", "XMD.XMFN", "XMD.XMSN",
              "XMD.XMQN", "XMD.XMDPN", "XMD.XMDZN", "XCM.XR2N", "XCM.XS2N", "XCM.XI2N"]
    block.row(with_taps(layout, [mos_of(name) for name in nmos_p + nmos_n[::-1]], "ptap", "vss"))
    pmos_p = ["XMD.XMDPP", "XMD.XMQP", "XCM.XR1P", "XCM.XS1P", "XCM.XI1P"]
    pmos_n = ["XMD.XMDNN", "XMD.XMPN", "XCM.XR2P", "XCM.XS2P", "XCM.XI2P"]
    block.row(with_taps(layout, [mos_of(name) for name in pmos_p + pmos_n[::-1]], "ntap", "vdd"), well="pmos")

    # BOOTSTRAPS
    boots = ["XIN.XGRP", "XIN.XGSP", "XMD.XGCP", "XMD.XGDNP", "XMD.XGT", "XMD.XGF",
             "XMD.XGS", "XMD.XGDZ", "XMD.XGDPN", "XMD.XGCN", "XIN.XGSN", "XIN.XGRN"]
    block.row([boot_of(devices[name]["nets"]) for name in boots])
    assert set(boots) == {name for name, device in devices.items() if device["model"] == "bootstrap"}
    return block.draw()


def main():
    os.makedirs(OUT, exist_ok=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    circuits = read_subcircuits(os.path.join(ROOT, "spice", "core.sp"))
    boot = bootstrap(layout, circuits)
    boot.cell.write(os.path.join(OUT, "bootstrap.gds"))
    whole = core(layout, circuits, boot)
    whole.cell.write(os.path.join(OUT, "core.gds"))


main()
