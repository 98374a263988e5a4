import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "integrator.gds")
TOP = "integrator"
PORTS = "VDD VSS IB VCM STP STN REF TSTP TSTN XP XN RSI RSO RSOB XC CM1 CM1B CM2 CM2B".split()

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
PSD, NWELL, THICKOX, TOPVIA1, TOPMETAL1 = (14, 0), (31, 0), (44, 0), (125, 0), (126, 0)
METAL4_PIN = (50, 2)

# ROUTING
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 1.2
STUB_WIDTH = 0.2
VIA = 0.19
DEVICE_GAP = 1.2  # Activ to Activ between neighbours in a row

# CAPACITOR ARRAYS
UNIT_GAP = 3.0  # Metal5 to Metal5 between units
DUMMY = 3.0  # MIM width of the dummy ring


# NETLIST

def spice_lines(path):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(*paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in spice_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": []}
                subcircuits[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, nets, prefix, out):
    cell = subcircuits[name]
    local = dict(zip(cell["ports"], nets))
    for device, nodes, model, params in cell["devices"]:
        mapped = [local.get(n, prefix + n) for n in nodes]
        if model in subcircuits:
            flatten(subcircuits, model, mapped, prefix + device.lower() + ".", out)
        elif model != "cparasitic":
            out.append({"name": prefix + device.lower(), "nets": mapped, "model": model, "params": params})
    return out


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[match.group(2)]


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


SUBCIRCUITS = read_subcircuits(os.path.join(ROOT, "circuits", "ota.sp"),
                               os.path.join(ROOT, "circuits", "integrator.sp"))
DEVICES = {d["name"]: d for d in flatten(SUBCIRCUITS, TOP, PORTS, "", [])}


def devices(pattern):
    found = sorted((n for n in DEVICES if re.fullmatch(pattern, n)), key=natural)
    if not found:
        sys.exit(f"no device matches {pattern} in the netlist")
    return found


# LAYOUT

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
LAYERS = {}
PCELLS = {}
PLACED = set()


def layer(spec):
    if spec not in LAYERS:
        LAYERS[spec] = layout.layer(*spec)
    return LAYERS[spec]


def snap(value):
    return round(value / 0.005) * 0.005


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"PCell {name} {params} failed")
        PCELLS[key] = cell
    return PCELLS[key]


def shapes_of(cell, spec):
    return [s.dbbox() for s in cell.each_shape(layer(spec)) if s.is_box() or s.is_polygon()]


class Pin:
    def __init__(self, net, x, y, direction, kind):
        self.net, self.x, self.y, self.direction, self.kind = net, x, y, direction, kind


class Row:
    """One row of devices or capacitors, drawn in its own cell from y = 0.

    Every pin is later routed to a horizontal Metal3 track in the channel above ("up") or below
    ("down") the row. Its body spans bottom to top; channels lie outside it.
    """

    def __init__(self, name, margin):
        self.cell = layout.create_cell(name)
        self.pins = []
        self.bottom = self.top = 0.0
        self.right = 0.0
        self.margin = margin  # from the body to the nearest track

    def box(self, spec, x1, y1, x2, y2):
        self.cell.shapes(layer(spec)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        extent = cell.dbbox().moved(pya.DVector(snap(x), snap(y)))
        self.bottom = min(self.bottom, extent.bottom)
        self.top = max(self.top, extent.top)
        self.right = max(self.right, extent.right)
        return extent

    def pin(self, net, x, y, direction, kind="stub"):
        self.pins.append(Pin(net, snap(x), snap(y), direction, kind))


# MOS

def mos(row, name, x, params=None):
    """An sg13_hv MOS PCell on the row's baseline, its gates joined by a poly bar below it."""
    device = DEVICES[name]
    PLACED.add(name)
    drain, gate, source, _ = device["nets"]
    params = params or device["params"]
    kind = "pmosHV" if device["model"].endswith("pmos") else "nmosHV"
    width, length, fingers = microns(params["w"]), microns(params["l"]), int(params.get("ng", 1))
    finger = width / fingers
    cell = pcell(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
    extent = row.place(cell, x, 0)

    strips = sorted(shapes_of(cell, METAL1), key=lambda b: b.left)
    gates = sorted(shapes_of(cell, GATPOLY), key=lambda b: b.left)
    if len(strips) != fingers + 1 or len(gates) != fingers:
        sys.exit(f"{name}: {len(strips)} strips and {len(gates)} gates for ng={fingers}")

    for index, strip in enumerate(strips):
        centre_x, centre_y = x + strip.center().x, finger / 2
        row.square(METAL1, centre_x, centre_y, 0.29)
        row.square(VIA1, centre_x, centre_y, VIA)
        if index % 2 == 0:
            row.pin(source, centre_x, centre_y, "down")
        else:
            row.pin(drain, centre_x, centre_y, "up")

    # Gate bar; its via sits off the gate centre, away from the source stub on its left.
    left, right = x + gates[0].left, x + gates[-1].right
    row.box(GATPOLY, left, -0.62, right, -0.15)
    for poly in gates:
        row.square(CONT, x + poly.center().x, -0.43, 0.16)
    row.box(METAL1, left - 0.1, -0.56, right + 0.1, -0.30)
    gate_x = x + gates[0].right - 0.13
    row.square(VIA1, gate_x, -0.43, VIA)
    row.pin(gate, gate_x, -0.43, "down")
    row.bottom = min(row.bottom, -0.62)
    return extent


def tap(row, net, x1, x2, y, well, direction=None):
    """A strip of substrate (well=False) or well contacts."""
    row.box(ACTIV, x1, y, x2, y + 0.6)
    if not well:
        row.box(PSD, x1 - 0.1, y - 0.1, x2 + 0.1, y + 0.7)
    count = int((x2 - x1 - 0.3) / 0.5)
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        row.square(CONT, start + index * 0.5, y + 0.3, 0.16)
    row.box(METAL1, x1 + 0.05, y + 0.1, x2 - 0.05, y + 0.5)
    row.square(VIA1, x1 + 0.4, y + 0.3, VIA)
    row.pin(net, x1 + 0.4, y + 0.3, direction or ("up" if well else "down"))


def mos_row(name, entries, well_net=None):
    row = Row(name, margin=0.9)
    x = 0.7
    for entry in entries:
        device, params = entry if isinstance(entry, tuple) else (entry, None)
        extent = mos(row, device, x, params)
        x = extent.right + DEVICE_GAP
    left, right = -0.6, x - DEVICE_GAP + 0.6
    height = row.top
    if well_net is None:
        tap(row, "VSS", left, right, -2.0, well=False)
        row.bottom, row.top = -2.3, height + 0.3
        row.box(THICKOX, left - 0.4, row.bottom, right + 0.4, row.top)
    else:
        # Well contacts on both sides keep every part of a long finger within 20 um of one.
        tap_y = height + 0.8
        tap(row, well_net, left, right, tap_y, well=True)
        tap(row, well_net, left, right, -1.8, well=True, direction="down")
        row.bottom, row.top = -2.6, tap_y + 1.4
        row.box(NWELL, left - 0.8, row.bottom, right + 0.8, row.top)
        row.box(THICKOX, left - 0.8, row.bottom, right + 0.8, row.top)
    row.right = right + 0.8
    return row


def split_pair(first, second):
    """A differential pair cut into equal parts, placed ABBA BAAB around one centroid."""
    fingers = int(DEVICES[first]["params"].get("ng", 1))
    parts = next(p for p in (4, 2, 1) if fingers % p == 0)
    pattern = {4: "ABBABAAB", 2: "ABBA", 1: "AB"}[parts]
    entries = []
    for letter in pattern:
        name = first if letter == "A" else second
        params = dict(DEVICES[name]["params"])
        params["w"] = f"{microns(params['w']) / parts:.4f}u"
        params["ng"] = str(fingers // parts)
        entries.append((name, params))
    return entries


# CAPACITORS

def cmim(row, x, y, width, length, top_net=None, bottom_net=None, dummy_side=None):
    """A cmim PCell. Its top plate leaves upwards in TopMetal1, its bottom plate downwards in
    Metal5. A dummy has its top plate tied to its bottom plate beside it, and both on VSS."""
    cell = pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    extent = row.place(cell, x, y)
    if dummy_side is not None:
        sign = 1 if dummy_side == "right" else -1
        edge = x + width + 0.6 if sign > 0 else x - 0.6
        via_x = edge + sign * 1.0
        row.box(METAL5, edge, y + length / 2 - 0.8, edge + sign * 2.0, y + length / 2 + 0.8)
        row.box(TOPMETAL1, (x + width - 1.0) if sign > 0 else (x + 1.0), y + length / 2 - 0.82,
                via_x + sign * 0.82, y + length / 2 + 0.82)
        row.square(TOPVIA1, via_x, y + length / 2, 0.42)
        row.right = max(row.right, edge + 2.0)
        # A floating dummy leaves a node held by coupling capacitance alone, which has no DC
        # operating point in the extracted netlist.
        row.pin("VSS", x + width - 1.0, y - 0.3, "down", kind="metal5")
        return extent
    tab_x = x + 0.34 + 0.82
    row.box(TOPMETAL1, tab_x - 0.82, y + length - 1.8, tab_x + 0.82, y + length + 0.6)
    row.pin(top_net, tab_x, y + length - 1.0, "up", kind="topmetal")
    bottom_x = x + width - 1.0
    row.pin(bottom_net, bottom_x, y - 0.3, "down", kind="metal5")
    return extent


def capacitor(row, name, x, y=0.0):
    device = DEVICES[name]
    PLACED.add(name)
    width, length = microns(device["params"]["w"]), microns(device["params"]["l"])
    return cmim(row, x, y, width, length, *device["nets"])


def resistor(row, name, x):
    device = DEVICES[name]
    PLACED.add(name)
    first, second = device["nets"][:2]
    params = device["params"]
    cell = pcell("rppd", {"w": f"{microns(params['w']):.3f}u", "l": f"{microns(params['l']):.3f}u"})
    extent = row.place(cell, x, 0.61)
    pads = sorted(shapes_of(cell, METAL1), key=lambda b: b.bottom)
    for pad, net, direction in ((pads[0], first, "down"), (pads[-1], second, "up")):
        centre = pad.center()
        row.box(METAL1, x + centre.x - 0.2, 0.61 + pad.bottom, x + centre.x + 0.2, 0.61 + pad.top)
        row.square(VIA1, x + centre.x, 0.61 + centre.y, VIA)
        row.pin(net, x + centre.x, 0.61 + centre.y, direction)
    return extent


def unit_size(name):
    return microns(DEVICES[name]["params"]["w"])


# COMMON-CENTROID ARRAYS
# A grid mirrored through its centre: every unit and its image belong to the same capacitor, so
# each capacitor, and both halves of each differential pair, are centred on the array.

def centroid_grid(rows, columns, groups, fixed=None):
    """groups: one list of unit pairs for each capacitor; fixed: {slot: pair} placed first."""
    order = []
    for r in range(rows):
        for c in range(columns):
            image = (rows - 1 - r, columns - 1 - c)
            if (r, c) < image:
                order.append(((r, c), image))
            elif (r, c) == image:
                sys.exit("the array needs an even number of slots")
    grid = [[None] * columns for _ in range(rows)]
    for (r, c), (first, second) in (fixed or {}).items():
        grid[r][c], grid[rows - 1 - r][columns - 1 - c] = first, second
    order = [slot for slot in order if grid[slot[0][0]][slot[0][1]] is None]
    queues = [list(members) for members in groups]
    if sum(len(q) for q in queues) != len(order):
        sys.exit(f"{[len(q) for q in queues]} pairs do not fill the {len(order)} free pairs of slots")
    # Deal the pairs out in turn, by share, so that each capacitor spreads over the array.
    total = sum(len(q) for q in queues)
    credit = [0.0] * len(queues)
    for (r1, c1), (r2, c2) in order:
        for index, members in enumerate(groups):
            credit[index] += len(members) / total
        index = max((i for i in range(len(queues)) if queues[i]), key=lambda i: credit[i])
        credit[index] -= 1
        grid[r1][c1], grid[r2][c2] = queues[index].pop(0)
    return grid


def pairs(names):
    if len(names) % 2:
        sys.exit(f"{names[0]}: {len(names)} units do not pair")
    return list(zip(names[0::2], names[1::2]))


def array_rows(prefix, grid, unit):
    """Rows of one array with a ring of narrow dummies, bottom row first."""
    pitch = unit + 1.2 + UNIT_GAP
    columns = len(grid[0])
    first_x = DUMMY + 1.2 + UNIT_GAP
    rows = []

    def dummy_row(name):
        row = Row(name, margin=2.0)
        cmim(row, 0, 0, DUMMY, DUMMY, dummy_side="left")
        for c in range(columns):
            cmim(row, first_x + c * pitch, 0, unit, DUMMY, dummy_side="right")
        cmim(row, first_x + columns * pitch, 0, DUMMY, DUMMY, dummy_side="right")
        return row

    rows.append(dummy_row(f"{prefix}_dummy_bottom"))
    for r, line in enumerate(grid):
        row = Row(f"{prefix}_{r}", margin=2.0)
        cmim(row, 0, 0, DUMMY, unit, dummy_side="left")
        for c, name in enumerate(line):
            if name == "dummy":
                cmim(row, first_x + c * pitch, 0, unit, unit, dummy_side="right")
            else:
                capacitor(row, name, first_x + c * pitch)
        cmim(row, first_x + columns * pitch, 0, DUMMY, unit, dummy_side="right")
        rows.append(row)
    rows.append(dummy_row(f"{prefix}_dummy_top"))
    return rows


# FLOORPLAN
# Bottom up: switches, OTA rows, compensation and CMFB capacitors, then the integrating array
# (Cint with Ctest) and the storage array (C_H with Cref).

def build_rows():
    core = "xota.xcore."
    rows = []

    switches_n = [d for d in devices(r"xota\.xcmfb\.xms\d+") + devices(r"xnet\.xm\d+")
                  if DEVICES[d]["model"].endswith("nmos")]
    switches_p = [d for d in devices(r"xota\.xcmfb\.xms\d+") + devices(r"xnet\.xm\d+")
                  if DEVICES[d]["model"].endswith("pmos")]
    rows.append(mos_row("switches_n", switches_n))
    rows.append(mos_row("switches_p", switches_p, well_net="VDD"))

    rows.append(mos_row("core_n", [core + n for n in
                                   ("xmx1", "xmd1", "xml1", "xmb2", "xmc1", "xml2", "xmd2", "xmx2")]))
    rows.append(mos_row("input_pair", split_pair(core + "xmi1", core + "xmi2"), well_net=core + "tail"))
    rows.append(mos_row("core_p", [core + n for n in
                                   ("xmp1", "xmt1", "xmb0", "xmb1", "xmc2", "xmt2", "xmp2")], well_net="VDD"))

    misc = Row("compensation", margin=2.0)
    x = 0.0
    for name in (core + "xrz1", core + "xrz2"):
        x = resistor(misc, name, x + 0.2).right + 1.6
    x += 1.0
    for name in [core + "xcc1", core + "xcc2"] + devices(r"xota\.xcmfb\.xc[sr]\d+"):
        x = capacitor(misc, name, x + 0.6).right + UNIT_GAP
    rows.append(misc)

    # The test capacitors sit in the middle column, one above the other, between two dummies.
    test = list(zip(devices(r"xnet\.xct1_\d+"), devices(r"xnet\.xct2_\d+")))
    integrating = centroid_grid(4, 5, [pairs(devices(r"xnet\.xci1_\d+")), pairs(devices(r"xnet\.xci2_\d+"))],
                                fixed={(1, 2): test[0], (0, 2): ("dummy", "dummy")})
    rows += array_rows("integrating", integrating, unit_size(devices(r"xnet\.xci1_\d+")[0]))
    storage = centroid_grid(5, 8, [pairs(devices(r"xnet\.xch1_\d+")), pairs(devices(r"xnet\.xch2_\d+")),
                                   pairs(devices(r"xnet\.xcr1_\d+")), pairs(devices(r"xnet\.xcr2_\d+"))])
    rows += array_rows("storage", storage, unit_size(devices(r"xnet\.xch1_\d+")[0]))
    return rows


# ROUTING

# Trunks are ordered by side: the negative-side nets, then the rest, then the positive side, so
# that the order reads the same from either end with the sides exchanged. Trunks of the two
# sides, and X beside a summing node, get two empty pitches between them.
#
# In a channel, the nets of both sides in each group of tracks are kept together in that same
# mirrored order, at the far end from the other group, with a grounded track between any two
# of them and between the outermost of them and any other net: a moving net beside only one
# side's end puts a difference on the pair (REF beside XP in two channels and beside XN in one
# gave 9.5 fF of difference and -1.7 fF of offset). A net whose mirror has no pin in the group
# still gets a track for it, left open at its end, so that both sides of every pair see the
# same neighbours over the same length.

SIDES = {"XN": -4, "STN": -3, "TSTN": -2, "outp": -1, "outn": 1, "TSTP": 2, "STP": 3, "XP": 4}


def net_order(net):
    return (SIDES.get(net, 0), natural(net))


def opposite(first, second):
    return SIDES.get(first, 0) * SIDES.get(second, 0) < 0


def needs_shield(first, second):
    """X beside a summing node adds to Cint, so such trunks get two empty pitches between."""
    classes = {abs(SIDES.get(first, 0)), abs(SIDES.get(second, 0))}
    return opposite(first, second) or classes == {3, 4}


def grounded(net):
    return net == "VSS" or net.startswith("VSS~")


def mirror(net):
    side = SIDES.get(net, 0)
    return next(n for n, other in SIDES.items() if other == -side) if side else net


def group_order(nets, side, flip):
    """Tracks of one group from the bottom of the channel up: the nets of the two sides, completed
    with their mirrors, at the far end from the other group, then the rest."""
    nets = set(nets) | {mirror(n) for n in nets}
    sided = sorted((n for n in nets if n in SIDES), key=net_order, reverse=(side == 1) != flip)
    rest = sorted((n for n in nets if n not in SIDES), key=natural)
    return sided + rest if side == 0 else rest + sided


def route(rows):
    # Channels: channel i lies below row i; the last one lies above the top row.
    groups = [([], []) for _ in range(len(rows) + 1)]  # (from the row below, from the row above)
    for index, row in enumerate(rows):
        for p in row.pins:
            channel = index + 1 if p.direction == "up" else index
            groups[channel][0 if p.direction == "up" else 1].append((index, p))

    tracks = {}  # (channel, side, net) -> track index within the channel
    shields = {}  # (channel, side, name) -> the two tracks it lies between
    completions = {}  # (channel, side, net) -> the track of its mirror, whose span it takes
    channel_tracks = []
    for channel, (below, above) in enumerate(groups):
        names = []
        position = 0.0
        for side, members in enumerate((below, above)):
            # Odd channels take the sides in the opposite order, so that the edges of the rows
            # load both sides alike.
            pinned = {p.net for _, p in members}
            for net in group_order(pinned, side, flip=channel % 2 == 1):
                if names and (names[-1][1] in SIDES or net in SIDES) and not (
                        grounded(names[-1][1]) or grounded(net)):
                    shield = f"VSS~{len(shields)}"
                    shields[(channel, side, shield)] = ((channel, names[-1][0], names[-1][1]), (channel, side, net))
                    tracks[(channel, side, shield)] = position
                    names.append((side, shield))
                    position += 1
                if net not in pinned:
                    completions[(channel, side, net)] = (channel, side, mirror(net))
                tracks[(channel, side, net)] = position
                names.append((side, net))
                position += 1
        channel_tracks.append(names)

    net_tracks = {}
    for (channel, side, net) in tracks:
        if (channel, side, net) not in shields:
            net_tracks.setdefault(net, []).append((channel, side))
    trunk_nets = sorted((n for n in net_tracks if len(net_tracks[n]) > 1 or n in PORTS), key=net_order)
    for net in PORTS:
        if net not in net_tracks:
            sys.exit(f"port {net} has no pin in the layout")

    # Stack the rows with their channels.
    offsets, track_y = [], {}
    y = 0.0
    for index in range(len(rows) + 1):
        count = len(channel_tracks[index])
        below_margin = rows[index - 1].margin if index > 0 else 0.9
        above_margin = rows[index].margin if index < len(rows) else 0.9
        start = y + below_margin if count else y
        for (side, net) in channel_tracks[index]:
            track_y[(index, side, net)] = snap(start + tracks[(index, side, net)] * TRACK_PITCH)
        if count:
            last = max(tracks[(index, side, net)] for side, net in channel_tracks[index])
            y = start + last * TRACK_PITCH + above_margin
        else:
            y = y + below_margin + above_margin
        if index < len(rows):
            offsets.append(snap(y - rows[index].bottom))
            y = offsets[-1] + rows[index].top

    spine_right = -3.0
    trunk_x = {}
    x = spine_right
    for index, net in enumerate(trunk_nets):
        if index and needs_shield(trunk_nets[index - 1], net):
            x -= 2 * TRUNK_PITCH
        trunk_x[net] = snap(x)
        x -= TRUNK_PITCH

    def box(spec, x1, y1, x2, y2):
        top.shapes(layer(spec)).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(spec, x, y, size):
        box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    for index, row in enumerate(rows):
        top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(0, offsets[index])))

    spans = {}
    for index, row in enumerate(rows):
        for p in row.pins:
            channel = index + 1 if p.direction == "up" else index
            side = 0 if p.direction == "up" else 1
            ty = track_y[(channel, side, p.net)]
            py = offsets[index] + p.y
            key = (channel, side, p.net)
            spans.setdefault(key, []).append(p.x)
            if p.kind == "stub":
                box(METAL2, p.x - STUB_WIDTH / 2, min(py, ty) - 0.15, p.x + STUB_WIDTH / 2, max(py, ty) + 0.15)
                square(VIA2, p.x, ty, VIA)
            elif p.kind == "topmetal":
                box(TOPMETAL1, p.x - 0.82, py, p.x + 0.82, ty + 0.82)
                square(TOPVIA1, p.x, ty, 0.42)
                square(METAL5, p.x, ty, 0.64)
                square(VIA4, p.x, ty, VIA)
                square(METAL4, p.x, ty, 0.4)
                square(VIA3, p.x, ty, VIA)
            elif p.kind == "metal5":
                box(METAL5, p.x - 0.4, py + 0.6, p.x + 0.4, ty - 0.4)
                square(VIA4, p.x, ty, VIA)
                square(METAL4, p.x, ty, 0.4)
                square(VIA3, p.x, ty, VIA)

    for key, image in completions.items():
        if key[2] not in trunk_x:
            sys.exit(f"{key[2]} has no trunk for its open track")
        spans[key] = list(spans[image])

    # Every sided track starts one pitch beyond the outermost sided trunk, so both sides cross the
    # same trunks over the same length.
    sided_left = min(trunk_x[n] for n in SIDES if n in trunk_x) - TRUNK_PITCH

    def track_left(key):
        net = key[2]
        if net in SIDES:
            return sided_left
        return trunk_x.get(net, min(spans[key]))

    trunk_span = {}
    for key, xs in spans.items():
        channel, side, net = key
        ty = track_y[key]
        left, right = min(xs), max(xs)
        if net in trunk_x:
            left = track_left(key)
            square(VIA3, trunk_x[net], ty, VIA)
            low, high = trunk_span.get(net, (ty, ty))
            trunk_span[net] = (min(low, ty), max(high, ty))
        box(METAL3, left - 0.25, ty - TRACK_WIDTH / 2, right + 0.25, ty + TRACK_WIDTH / 2)

    for key, (first, second) in shields.items():
        ty = track_y[key]
        right = max(max(spans[first]), max(spans[second]))
        left = min(trunk_x["VSS"], track_left(first), track_left(second))
        square(VIA3, trunk_x["VSS"], ty, VIA)
        box(METAL3, left - 0.25, ty - TRACK_WIDTH / 2, right + 0.25, ty + TRACK_WIDTH / 2)
        low, high = trunk_span["VSS"]
        trunk_span["VSS"] = (min(low, ty), max(high, ty))

    for net, (low, high) in trunk_span.items():
        x = trunk_x[net]
        box(METAL4, x - TRUNK_WIDTH / 2, low - 0.3, x + TRUNK_WIDTH / 2, high + 0.3)
        if net in PORTS:
            box(METAL4_PIN, x - TRUNK_WIDTH / 2, high - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)
            top.shapes(layer(METAL4_PIN)).insert(pya.DText(net, pya.DTrans(x, high)))


def main():
    rows = build_rows()
    missing = sorted(set(DEVICES) - PLACED, key=natural)
    if missing:
        sys.exit(f"devices in the netlist but not drawn: {' '.join(missing)}")
    route(rows)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


main()
