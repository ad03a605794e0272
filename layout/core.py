import os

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
SPINE_WIDTH = 0.3
GAP = 0.5          # between transistors and ties in a row
ROW_SPACE = 2.6    # from one row's top to the next row's bottom, at least
WELL_MARGIN = 0.31
QUIET_CLEARANCE = 3.0  # from a quiet net's spine to any other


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

    def __init__(self, cell, width, height, up, down=(), well=None, implant=True, m4=()):
        self.cell, self.width, self.height = cell, width, height
        self.up, self.down, self.well, self.implant, self.m4 = list(up), list(down), well, implant, list(m4)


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
    """A cap_cmim, w across and l up, with both plates brought up to Metal2 at its top edge. Its Metal5 margin
    starts at the item's edge."""
    params = device["params"]
    width = microns(params["w"])
    plus, minus = device["nets"]
    right, edge = width + 0.6, microns(params["l"]) + 0.6
    name = "cmim_%s_%s" % (params["w"], params["l"])
    cell = layout.cell(name)
    if cell is not None:
        return Item(cell, width + 1.2, edge + 3.6, [(2.2, edge + 3.6, plus), (right + 0.35, edge + 3.6, minus)],
                    implant=False, m4=[(2.0, 2.4), (right + 0.15, right + 0.55)])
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
    pen.via(2, 5, right + 0.35, edge + 0.35)
    pen.box("m2", right + 0.25, edge + 0.2, right + 0.45, edge + 3.6)
    return mim(layout, device)


# BLOCKS
class Block:
    """Rows of items, each with a Metal3 channel below for its gates and one above for its other pins. A net met
    in more than one channel, or a port, is joined on a Metal4 spine near the middle of its pins, which
    crosses only rows free of Metal4 there."""

    def __init__(self, layout, name, ports, quiet=None, shielded=None):
        self.layout, self.cell, self.ports = layout, layout.create_cell(name), ports
        self.quiet = dict(quiet or {})  # net: empty tracks kept on each side of it
        self.shielded = dict(shielded or {})  # net: the supply drawn on the tracks on each side of it
        self.pen = Pen(self.cell)
        self.rows = []

    def row(self, items, gap=GAP):
        self.rows.append((items, gap))

    def draw(self, pins_on_top=False):
        pen = self.pen

        # PLACEMENT ALONG EACH ROW, CENTRED
        pins, blocked, rows = [], [], []
        widths = [sum(item.width for item in items) + gap * (len(items) - 1) for items, gap in self.rows]
        for number, (items, gap) in enumerate(self.rows):
            x, placed = snap((max(widths) - widths[number]) / 2), []
            for item in items:
                placed.append((x, item))
                pins += [(net, x + px, 2 * number, item, px, py) for px, py, net in item.down]
                pins += [(net, x + px, 2 * number + 1, item, px, py) for px, py, net in item.up]
                blocked += [(number, x + low, x + high) for low, high in item.m4]
                x += item.width + gap
            rows.append((placed, x - gap))
        last = 2 * len(self.rows)

        # SPINES
        nets = _ordered(pin[0] for pin in pins)
        channels_of = {net: sorted({pin[2] for pin in pins if pin[0] == net}) for net in nets}
        guarded = set(self.quiet) | set(self.shielded)
        reach = {supply: {channel for net, chosen in channels_of.items() if self.shielded.get(net) == supply for channel in chosen}
                 for supply in set(self.shielded.values())}
        spines = {}
        for net in nets:
            chosen = sorted(set(channels_of[net]) | reach.get(net, set()))
            if len(chosen) < 2 and net not in self.ports:
                continue
            low, high = chosen[0], last if pins_on_top and net in self.ports else chosen[-1]
            xs = sorted(pin[1] for pin in pins if pin[0] == net)
            middle = xs[len(xs) // 2]
            for step in range(4000):
                sx = snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                crossed = [(a, b) for r, a, b in blocked if low <= 2 * r and 2 * r + 1 <= high]
                if any(a - 0.45 < sx < b + 0.45 for a, b in crossed):
                    continue
                if any(abs(sx - other) < (QUIET_CLEARANCE if {net, name} & guarded else 0.6) and lo <= high and low <= hi
                       for name, (other, lo, hi) in spines.items()):
                    continue
                break
            spines[net] = (sx, low, high)

        # TRACKS, PACKED BY LEFT EDGE
        tracks, shields, counts = {}, [], [0] * last
        for channel in range(last):
            spans = []
            for net in nets:
                xs = [pin[1] for pin in pins if pin[0] == net and pin[2] == channel]
                if not xs:
                    continue
                if net in spines:
                    xs.append(spines[net][0])
                spans.append((min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4), net))
            # No net runs beside a quiet one: its neighbouring tracks stay empty along its span.
            used = []
            spans.sort(key=lambda span: (span[2] not in guarded, span[0]))

            def taken(index, left, right, net):
                return any(abs(index - k) <= max(self.quiet.get(net, 0), self.quiet.get(other, 0)) and other != net
                           for k, a, b, other in used if not (right + 0.5 <= a or b + 0.5 <= left))

            for left, right, net in spans:
                supply = self.shielded.get(net)
                if supply:
                    # A shielded net runs between two tracks of its supply, each drawn on to the supply's spine.
                    sx = spines[supply][0]
                    wide = (min(left, sx - 0.2), max(right, sx + 0.2))
                    index = 1
                    while taken(index, left, right, net) or any(taken(side, *wide, supply) for side in (index - 1, index + 1)):
                        index += 1
                    for side in (index - 1, index + 1):
                        used.append((side, *wide, supply))
                        shields.append((supply, channel, side, *wide))
                else:
                    index = 0
                    while taken(index, left, right, net):
                        index += 1
                used.append((index, left, right, net))
                tracks[net, channel] = (index, left, right)
            counts[channel] = max((k for k, _, _, _ in used), default=-1) + 1

        # HEIGHTS
        # A channel's tracks follow the last channel's at the track pitch. ROW_SPACE keeps the NWells of two
        # rows, which may be different nets, 1.8 um apart.
        y, track_y, row_y, last_top = 0.0, {}, [], -ROW_SPACE
        for number, (placed, right) in enumerate(rows):
            track_y[2 * number] = y + 2 * TRACK - TRACK_WIDTH / 2  # an empty track after the last channel
            y += (counts[2 * number] + 1) * TRACK
            row_y.append(max(y + 1.0, last_top + ROW_SPACE))
            last_top = row_y[-1] + max(item.height for _, item in placed)
            track_y[2 * number + 1] = last_top + 0.45
            y = last_top + 0.45 + counts[2 * number + 1] * TRACK - TRACK + TRACK_WIDTH / 2
        self.top = y + (0.75 if pins_on_top else 0.3)

        # ROWS, WELLS AND IMPLANT
        # Items stand with their tops in line, so no pin wire runs far beside another. Each run of PMOS and
        # their ties shares one NWell, and each run of PMOS between ties one pSD.
        rise = {}
        for (placed, right), ry in zip(rows, row_y):
            height = max(item.height for _, item in placed)
            for x0, item in placed:
                rise[id(item)] = ry + height - item.height
                if item.cell is not None:
                    self.cell.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(db.DVector(snap(x0), snap(rise[id(item)])))))
            for group in _runs(placed, lambda item: item.well in ("pmos", "ntap")):
                low = min(rise[id(item)] for _, item in group)
                end = group[-1][0] + group[-1][1].width
                pen.box("nwell", group[0][0] - WELL_MARGIN - 0.2, low - 0.6, end + WELL_MARGIN + 0.2, ry + height + 0.1)
                for run in _runs(group, lambda item: item.implant):
                    low = min(rise[id(item)] for _, item in run)
                    pen.box("psd", run[0][0] - 0.3, low - 0.3, run[-1][0] + run[-1][1].width + 0.3, ry + height)

        # PINS TO TRACKS
        level = lambda net, channel: track_y[channel] + tracks[net, channel][0] * TRACK
        for net, x, channel, item, px, py in pins:
            ty, pin_y = level(net, channel), rise[id(item)] + py
            pen.box("m2", x - 0.1, min(ty - 0.15, pin_y - 0.01), x + 0.1, max(ty + 0.15, pin_y + 0.01))
            pen.square("via2", x, ty, 0.19)
        for (net, channel), (index, left, right) in tracks.items():
            ty = level(net, channel)
            pen.box("m3", left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
            if net in spines:
                pen.square("via3", spines[net][0], ty, 0.19)
        for net, channel, index, left, right in shields:
            ty = track_y[channel] + index * TRACK
            pen.box("m3", left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
            pen.square("via3", spines[net][0], ty, 0.19)

        # SPINES AND PORTS
        self.spines = {}
        for net, (sx, low, high) in spines.items():
            ys = [level(net, channel) for channel in channels_of[net]]
            ys += [track_y[channel] + index * TRACK for supply, channel, index, _, _ in shields if supply == net]
            bottom, top = min(ys) - 0.15, self.top if high == last else max(max(ys) + 0.15, min(ys) + 0.45)
            pen.box("m4", sx - SPINE_WIDTH / 2, bottom, sx + SPINE_WIDTH / 2, top)
            self.spines[net] = (sx, bottom, top)
        for net in self.ports:
            sx, bottom, top = self.spines[net]
            if pins_on_top:
                pen.via(2, 4, sx, top - 0.3)
                pen.box("m2", sx - 0.1, top - 0.5, sx + 0.1, top)
            pen.label("m4", sx, (bottom + top) / 2, net)
        self.width = max([right for _, right in rows] + [sx + 0.5 for sx, _, _ in spines.values()])
        return self


def _runs(placed, belongs):
    """The runs of consecutive placed items for which belongs holds."""
    runs, run = [], []
    for x0, item in placed:
        if belongs(item):
            run.append((x0, item))
        elif run:
            runs.append(run)
            run = []
    return runs + [run] * bool(run)


def spacer(width):
    return Item(None, width, 0.0, [])


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


def block_item(block):
    up = [(block.spines[net][0], block.top, net) for net in block.ports]
    return lambda nets: Item(block.cell, block.width, block.top,
                             [(x, y, nets[block.ports.index(net)]) for x, y, net in up], implant=False, m4=[(-0.5, block.width)])


# BOOTSTRAP
def bootstrap(layout, circuits):
    devices = circuits["bootstrap"]["devices"]
    # The gate node keeps an empty track on each side, since its wiring shares the boost capacitor's charge.
    block = Block(layout, "bootstrap", circuits["bootstrap"]["ports"], quiet={"gate": 1})
    logic = ["XMd1n", "XMd2n", "XMh2n", "XMh1n", "XMp1n"]
    switch = ["XMp2n", "XMpasshold", "XMrelease", "XMin", "XMbottom"]
    pmos = ["XMd1p", "XMd2p", "XMh1p", "XMh2p", "XMp1p", "XMp2p"]
    boosted = ["XMtop", "XMpass"]  # body on top, in a well of its own
    block.row([tap(layout, "vss", "ptap")] + [mos(layout, devices[name]) for name in logic])
    block.row([tap(layout, "vss", "ptap")] + [mos(layout, devices[name]) for name in switch])
    block.row([tap(layout, "vdd", "ntap")] + [mos(layout, devices[name]) for name in pmos])
    block.row([tap(layout, "top", "ntap")] + [mos(layout, devices[name]) for name in boosted])
    block.row([mim(layout, devices["XCboost"])])
    return block.draw(pins_on_top=True)


# CORE
# Nets that no other net may run beside, with the empty tracks kept on each side: the summing nodes, the
# capacitors' bottom plates and the input lines, so that the disconnected pair couples into both sides alike.
QUIET = {"sum_p": 2, "sum_n": 2, "samp_p": 1, "samp_n": 1, "xmd_cfb_p": 1, "xmd_cfb_n": 1,
         "inp_res": 1, "inn_res": 1, "inp_sen": 1, "inn_sen": 1}

# The boosted switch gates keep one empty track on each side as well. Each femtofarad on such a gate takes
# about 7 mV from its boost, and the flip and short gates swing in opposite phases.
BOOSTED = {"xmd_gf": 1, "xmd_gs": 1, "xmd_gt": 1, "xmd_gcp": 1, "xmd_gcn": 1, "xmd_gdz": 1, "xmd_gdnp": 1,
           "xmd_gdpn": 1, "xin_grp": 1, "xin_grn": 1, "xin_gsp": 1, "xin_gsn": 1}


# The CMFB's sense node and the sense capacitors' bottom plates run between two vss tracks. In phi2 any charge
# coupled into them ends on the 37.5 fF sense capacitors and moves the output common mode, while a coupling to
# vss only adds fixed load.
SHIELDED = {"vcmfb": "vss", "xcm_botp": "vss", "xcm_botn": "vss"}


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
    assert fingers % count == 0 or fingers == 1
    part = dict(params, w="%gu" % (microns(params["w"]) / count), ng=str(max(fingers // count, 1)))
    return [dict(device, params=part) for _ in range(count)]


def with_taps(layout, items, kind, net, every=12.0, gap=GAP):
    """A tie at the start of the row, and before any item that would end more than every um past the last."""
    row, run = [], every
    for item in items:
        if run + item.width > every:
            row.append(tap(layout, net, kind))
            run = 0.0
        row.append(item)
        run += item.width + gap
    row.append(tap(layout, net, kind))
    return row


def core(layout, circuits, boot):
    devices = flatten(circuits, "core")
    block = Block(layout, "core", circuits["core"]["ports"], quiet=dict(QUIET, **BOOSTED), shielded=SHIELDED)
    boot_of = block_item(boot)
    taken = set()

    def take(names, count=1):
        """Items for the named devices, each drawn as count parallel parts."""
        items = []
        for name in names:
            taken.add(name)
            device = devices[name]
            if device["model"] == "bootstrap":
                items.append(boot_of(device["nets"]))
            elif device["model"] == "cap_cmim":
                items.append(mim(layout, device))
            else:
                items += [mos(layout, part) for part in pieces(device, count)]
        return items

    # BOOTSTRAPS
    bootstraps = take(["XIN.XGRP", "XIN.XGSP", "XMD.XGCP", "XMD.XGDNP", "XMD.XGT", "XMD.XGF",
                       "XMD.XGS", "XMD.XGDZ", "XMD.XGDPN", "XMD.XGCN", "XIN.XGSN", "XIN.XGRN"])

    # SWITCHES, EACH SIDE'S HALF MIRRORED
    nmos_p = take(["XIN.XMRP", "XIN.XMSP", "XIN.XDRN", "XIN.XDSN", "XMD.XMCP", "XMD.XMFP", "XMD.XMSP",
                   "XMD.XMPP", "XMD.XMDNP", "XMD.XMDZP", "XCM.XR1N", "XCM.XS1N", "XCM.XI1N"])
    nmos_n = take(["XCM.XI2N", "XCM.XS2N", "XCM.XR2N", "XMD.XMDZN", "XMD.XMDPN", "XMD.XMQN",
                   "XMD.XMSN", "XMD.XMFN", "XMD.XMCN", "XIN.XDSP", "XIN.XDRP", "XIN.XMSN", "XIN.XMRN"])
    pmos_p = take(["XMD.XMDPP"], 2) + take(["XMD.XMQP", "XCM.XR1P", "XCM.XS1P", "XCM.XI1P"])
    pmos_n = take(["XCM.XI2P", "XCM.XS2P", "XCM.XR2P", "XMD.XMPN"]) + take(["XMD.XMDNN"], 2)

    # COMMON-MODE SENSE AND VCMI CAPACITORS
    # Between the switch halves and out of the Cs and Cf row, so that no output or CMFB plate runs beside a
    # summing node.
    others = take(["XCM.XCSP", "XDCM", "XCM.XCSN"])

    # CS AND CF
    # Each side's Cs and Cf units in S F F S order between dummies whose plates are both on vss. The top-plate
    # switches sit between the arrays, so the summing nodes stay in this row's channel and the amplifier's gates.
    dummy = mim(layout, dict(devices["XMD.XCS1P"], nets=["vss", "vss"]))
    array = take(["XMD.XCS1P", "XMD.XCF1P", "XMD.XCF2P", "XMD.XCS2P"])
    array = [dummy] + array + [dummy, tap(layout, "vss", "ptap")] + take(["XMD.XMTP", "XMD.XMTN"])
    array += [tap(layout, "vss", "ptap"), dummy] + take(["XMD.XCS2N", "XMD.XCF2N", "XMD.XCF1N", "XMD.XCS1N"]) + [dummy]

    # OTA NMOS
    # The input pair is interdigitated ABBA BAAB between the halves of the tail.
    ota = lambda names, count=1: take(["XOTA." + name for name in names.split()], count)
    one, two = ota("XM1", 4), ota("XM2", 4)
    tail = ota("XMT", 4)
    ota_n = ota("XPBS XPBC XPM1 XPD1 XPK1 XBS1 XBC1 XBG1") + ota("XM3", 2) + tail[:2]
    ota_n += [one[0], two[0], two[1], one[1], two[2], one[2], one[3], two[3]]
    ota_n += tail[2:] + ota("XM4", 2) + ota("XBG2 XBC2 XBS2 XPK2 XPD2 XPM2")

    # OTA PMOS
    ota_p = ota("XPS1 XPC1 XPG1 XBM1 XBD1") + ota("XM7 XM5", 2) + ota("XPBD") + ota("XM6 XM8", 2)
    ota_p += ota("XBD2 XBM2 XPG2 XPC2 XPS2")

    # DEVICES NOT PLACED ABOVE
    # A device added to a block's SPICE lands at the end of its kind's row, so the layout stays complete.
    for name in sorted(set(devices) - taken):
        model = devices[name]["model"]
        row = others if model == "cap_cmim" else ota_p if "pmos" in model else ota_n if "nmos" in model else None
        assert row is not None, "no row takes %s (%s)" % (name, model)
        row += take([name])

    # The spacers keep each NWell clear of the NMOS beside it.
    block.row(bootstraps, gap=0.6)
    block.row(with_taps(layout, pmos_p, "ntap", "vdd") + [spacer(1.5)] + with_taps(layout, nmos_p, "ptap", "vss") + others
              + with_taps(layout, nmos_n, "ptap", "vss") + [spacer(1.5)] + with_taps(layout, pmos_n, "ntap", "vdd"))
    block.row(array, gap=0.8)
    block.row(with_taps(layout, ota_n, "ptap", "vss"))
    block.row(with_taps(layout, ota_p, "ntap", "vdd"))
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
