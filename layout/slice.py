# Bit slice layout
import os
import re

PITCH_UM = 25.0
SL_STRAP_WIDTH_UM = 13.0
VDD_STRAP_WIDTH_UM = 13.0
VSS_STRAP_WIDTH_UM = 13.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "slice.spice")
OUTPUT = os.path.join(ROOT, "build", "gds")
COLUMNS = 24

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
    "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Routing grid
SD = 0.29              # source or drain strip between gates
RISER = 0.28           # met2 riser and spine width
RISER_PITCH = 0.56     # closest two met2 verticals of different nets
TRACK = 0.34           # met3 track height
TRACK_PITCH = 0.64
LINE = 0.5             # met4 signal line height
LINE_PITCH = 1.0
POWER_LINE = 1.2       # met4 line under a met5 strap
EDGE = 1.4             # no device closer to the slice side
SPINE_EDGE = 0.5
STRAP_GAP = 1.6

SUPPLY_NETS = ("VSS", "VDD")
LINE_NETS = ("VPGM", "RWL", "BLPRE", "STRONG_N", "WEAK_N", "SAEN", "DCLR", "CLR_HV", "COMP_EN", "MATCH", "VREF")
BOTTOM_PINS = ("PGM_COL", "PD", "DOUT")
PROBED = ("BL", "SB", "VR")
# Nets of the bitline's side and of VREF's side of the comparator. Before SAEN, VR and VRPASS
# are joined to the VREF line of all 24 columns, so every femtofarad between the two sides
# carries the columns' bitline levels onto VREF. Their met2 spines keep this far apart.
BITLINE_SIDE = ("BL", "SB", "SBPASS")
VREF_SIDE = ("VREF", "VR", "VRPASS")
SIDE_APART = 3.0

# Device groups, bands and pairs
GROUPS = {
    "pgm_n": ["MN1", "NLS1", "NLS2", "NCLR", "NINV"],
    "pgm_p": ["PLS1", "PLS2", "PINV"],
    "load": ["PSTR", "PWK"],
    "hv_n": ["MN2", "NPRE", "NISB", "NISR"],
    "tg_n": ["NSBH", "NTSB", "NTVR", "NVRH"],
    "mim": ["CSB", "CVR"],
    "timing_n": ["NSD1", "NSD2", "NSD3", "NSD4", "NSD5", "NSD6", "NSM1", "NSM2", "NSM3"],
    "timing_p": ["PSD1", "PSD2", "PSD3", "PSD4", "PSD5", "PSD6", "PSM1", "PSM2", "PSM3"],
    "compare_n": ["NTAIL", "NXB", "NXR", "NIN"],
    "tg_p": ["PTSB", "PTVR"],
    "compare_p": ["PTAIL", "PXB", "PXR", "PRB", "PRR", "PEQ", "PR1", "PR2"],
    "latch_n": ["NQ1", "NQ2", "NQB1", "NQB2", "NQB3", "NCLRL"],
    "latch_p": ["PQ1", "PQ2", "PQB1", "PQB2", "PQB3", "PCLR"],
    "out_n": ["NDO", "NDB", "NPB", "NLA1", "NLA2", "NLB1", "NLB2", "NFT"],
    "out_p": ["PDO", "PDB", "PPB"],
}
# bottom to top; each pair is (band facing up, band facing down), sharing one channel
PAIRS = [
    ("out_n", "out_p"), ("latch_n", "latch_p"), ("compare_n", "compare_p"), ("timing_n", "timing_p"),
    ("tg_n", "tg_p"), ("mim", None), ("hv_n", None), ("res_a", "res_b"), ("load_b", "load_a"), ("pgm_n", "pgm_p"),
]
FINGER_MAX = {"lv": 4.0, "hv": 6.0}
PAIR_GAP = 1.2
RES_UNITS_FIRST_BAND = 9


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# Schematic

def read_schematic(path=SCHEMATIC):
    """Devices of subckt slice as {name: dict(model, nets, w, l, nf)}."""
    devices, inside, text = {}, False, open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "slice":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or not words[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([^\s]+)", line))
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        devices[words[0][1:]] = {"model": model, "nets": nets, "w": float(params.get("w", 0)),
                                 "l": float(params.get("l", 0)), "nf": int(params.get("nf", 1))}
    return devices


# Shapes

class Shapes:
    def __init__(self):
        self.rects, self.labels = [], []
        self.vias = set()

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def box(self, layer, cx, cy, half_x, half_y):
        self.add(layer, cx - half_x, cy - half_y, cx + half_x, cy + half_y)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def moved(self, dx, dy, mirror=False):
        out = Shapes()
        sign = -1 if mirror else 1
        for layer, x0, y0, x1, y1 in self.rects:
            out.add(layer, x0 + dx, sign * y0 + dy, x1 + dx, sign * y1 + dy)
        for layer, text, x, y in self.labels:
            out.label(layer, text, x + dx, sign * y + dy)
        return out

    def extend(self, other):
        self.rects += other.rects
        self.labels += other.labels


def via1(shapes, x, y):
    shapes.box("via1", x, y, 0.075, 0.075)


def via2(shapes, x, y):
    key = (snap(x), snap(y))
    if key not in shapes.vias:
        shapes.vias.add(key)
        shapes.box("via2", x, y, 0.1, 0.1)


def via3(shapes, x, y):
    shapes.box("via3", x, y, 0.1, 0.1)


def poly_contact(shapes, x, y):
    """Poly pad contact up to a met1 pad carrying via1."""
    shapes.box("licon", x, y, 0.085, 0.085)
    shapes.box("npc", x, y, 0.185, 0.185)
    shapes.box("li", x, y, 0.165, 0.125)
    shapes.box("mcon", x, y, 0.085, 0.085)
    shapes.box("met1", x, y, 0.2, 0.2)
    via1(shapes, x, y)


def contact_column(shapes, x, y0, y1):
    """Diffusion contacts over y0..y1, strapped in li and met1; returns the via1 height."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
    for k in range(count):
        shapes.box("licon", x, start + k * 0.34, 0.085, 0.085)
    li0, li1 = start - 0.165, start + (count - 1) * 0.34 + 0.165
    shapes.add("li", x - 0.085, li0, x + 0.085, li1)
    mcons = max(1, int((li1 - li0 - 0.17) / 0.36 + 1e-6) + 1)
    first = (li0 + li1) / 2 - (mcons - 1) * 0.36 / 2
    for k in range(mcons):
        shapes.box("mcon", x, first + k * 0.36, 0.085, 0.085)
    middle = (y0 + y1) / 2
    last = first + (mcons - 1) * 0.36
    shapes.add("met1", x - 0.145, min(first - 0.145, middle - 0.16), x + 0.145, max(last + 0.145, middle + 0.16))
    via1(shapes, x, middle)
    return middle


# Devices

class Block:
    """Drawn device in its own frame: diffusion from x=0, y=0; pins leave upward on met2."""

    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.shapes = Shapes()
        self.pins = []               # (net, x, y) of each via1 where a riser starts
        self.left = self.right = 0.0
        self.top = self.bottom = 0.0
        self.diffusion = (0, 0, 0, 0)
        self.lvt = False
        self.well = None


def mos_block(name, kind, columns, gates, width, length, lvt=False, well=None):
    block = Block(name, kind)
    shapes = block.shapes
    count = len(gates)
    pitch = length + SD
    right = count * length + (count + 1) * SD
    shapes.add("diff", 0, 0, right, width)
    block.diffusion = (0, 0, right, width)
    gate_nets = list(dict.fromkeys(gates))
    assert len(gate_nets) <= 2, name
    lower = gate_nets[0]
    upper = gate_nets[1] if len(gate_nets) > 1 else None

    # Gates
    for k, net in enumerate(gates):
        x0 = SD + k * pitch
        y0 = -0.4 if net == lower else -0.13
        y1 = width + 0.4 if net == upper else width + 0.13
        shapes.add("poly", x0, y0, x0 + length, y1)
    lower_x = [SD + k * pitch for k, net in enumerate(gates) if net == lower]
    shapes.add("poly", min(lower_x), -0.75, right + 0.615, -0.4)
    poly_contact(shapes, right + 0.45, -0.575)
    block.pins.append((lower, right + 0.45, -0.575))
    top = width + 0.2
    if upper:
        upper_x = [SD + k * pitch + length for k, net in enumerate(gates) if net == upper]
        shapes.add("poly", -0.615, width + 0.4, max(upper_x), width + 0.75)
        poly_contact(shapes, -0.45, width + 0.575)
        block.pins.append((upper, -0.45, width + 0.575))
        top = width + 0.8

    # Sources and drains
    for k, net in enumerate(columns):
        x = snap(SD / 2 + k * pitch)
        y = contact_column(shapes, x, 0, width)
        block.pins.append((net, x, y))

    block.left = -0.7 if upper else -0.05
    block.right = right + 0.7
    block.top, block.bottom = top, -0.8
    block.lvt, block.well = lvt, well
    return block


def fold(device, limit):
    """Fingers for a device so that no finger is wider than limit."""
    fingers = device["nf"]
    while device["w"] / fingers > limit + 1e-9:
        fingers += device["nf"]
    return fingers


def mos_from(name, device, kind, limit, mirror=False, parts=1):
    drain, gate, source, bulk = device["nets"]
    fingers = fold(device, limit)
    width = device["w"] / fingers
    blocks = []
    for part in range(parts):
        count = fingers // parts
        columns = [source if k % 2 == 0 else drain for k in range(count + 1)]
        if mirror:
            columns = columns[::-1]
        lvt = "lvt" in device["model"]
        well = bulk if kind.endswith("p") else None
        label = f"{name}_{part}" if parts > 1 else name
        blocks.append(mos_block(label, kind, columns, [gate] * count, width, device["l"], lvt, well))
    return blocks


def pair_block(name, first, second):
    """Two matched devices with a common source, fingers in A B B A order."""
    drain_a, gate_a, source, _ = first["nets"]
    drain_b, gate_b, source_b, _ = second["nets"]
    assert source == source_b and first["nf"] == second["nf"] and first["nf"] % 2 == 0
    width = first["w"] / first["nf"]
    gates, columns = [], [drain_a]
    for _ in range(first["nf"] // 2):
        gates += [gate_a, gate_b, gate_b, gate_a]
        columns += [source, drain_b, source, drain_a]
    return mos_block(name, "lv_n", columns, gates, width, first["l"], lvt="lvt" in first["model"])


def resistor_band(name, chains, body):
    """Unit res_high_po segments, all vertical, joined head to head in series."""
    block = Block(name, "res")
    shapes = block.shapes
    unit_width, head, unit_pitch = 1.41, 2.08, 1.89
    length = body + 2 * head
    x = 0.0
    for chain in chains:
        units = len(chain) - 1
        for k in range(units):
            cx = x + unit_width / 2
            shapes.add("poly", x, 0, x + unit_width, length)
            shapes.add("polyres", x, head, x + unit_width, head + body)
            shapes.add("npc", x - 0.095, -0.095, x + unit_width + 0.095, length + 0.095)

            # heads
            for low in (0.0, head + body - 0.08):
                for dx in (-0.355, 0.355):
                    shapes.add("licon", cx + dx - 0.095, low + 0.08, cx + dx + 0.095, low + 2.08)
                shapes.add("li", x, low, x + unit_width, low + 2.16)
                for row in range(6):
                    for dx in (-0.54, -0.18, 0.18, 0.54):
                        shapes.box("mcon", cx + dx, low + 0.18 + row * 0.36, 0.085, 0.085)
                shapes.add("met1", x + 0.05, low + 0.03, x + unit_width - 0.05, low + 2.135)

            # join the next unit at alternate ends
            if k < units - 1:
                low = head + body - 0.05 if k % 2 == 0 else 0.03
                shapes.add("met1", x + 0.05, low, x + unit_pitch + unit_width - 0.05, low + 2.0)
            if k == 0:
                via1(shapes, cx, 1.0)
                block.pins.append((chain[0], cx, 1.0))
            if k == units - 1:
                at_top = k % 2 == 0
                pin_y = length - 1.0 if at_top else 1.0
                via1(shapes, cx, pin_y)
                block.pins.append((chain[-1], cx, pin_y))
            x += unit_pitch
        x += 1.0
    right = x - 1.0 - unit_pitch + unit_width
    shapes.add("rpm", -0.2, -0.2, right + 0.2, length + 0.2)
    shapes.add("psdm", -0.2, -0.2, right + 0.2, length + 0.2)
    block.diffusion = (0, 0, right, length)
    block.left, block.right = -0.3, right + 0.3
    block.bottom, block.top = -0.4, length + 0.2
    return block


def mim_band(name, caps):
    """MIM capacitors; the top plate leaves on met4 to the left, the bottom plate on met3."""
    block = Block(name, "mim")
    shapes = block.shapes
    x = 2.6
    for top_net, bottom_net, width, length in caps:
        # plates
        shapes.add("capm", x, 0, x + width, length)
        shapes.add("met3", x - 0.2, -0.2, x + width + 0.2, length + 1.2)
        shapes.add("met4", x + 0.195, 0.195, x + width - 0.195, length - 0.195)
        cx = x + 0.4
        while cx <= x + width - 0.4 + 1e-6:
            cy = 0.4
            while cy <= length - 0.4 + 1e-6:
                via3(shapes, cx, cy)
                cy += 0.4
            cx += 0.4

        # top plate out to the left, down to met2
        shapes.add("met4", x - 2.3, length - 1.1, x + 0.5, length - 0.195)
        shapes.add("met3", x - 2.3, length - 1.3, x - 1.5, length - 0.2)
        via3(shapes, x - 1.9, length - 0.75)
        via2(shapes, x - 1.9, length - 0.75)
        block.pins.append((top_net, x - 1.9, length - 0.75))

        # bottom plate to met2 above the capacitor
        via2(shapes, x + width / 2, length + 0.8)
        block.pins.append((bottom_net, x + width / 2, length + 0.8))
        x += width + 3.8
    block.diffusion = (0, 0, x, length)
    block.left, block.right = 0, x
    block.bottom, block.top = -0.4, length + 2.4
    return block


# Bands

class Band:
    def __init__(self, name, kind, blocks):
        self.name, self.kind, self.blocks = name, kind, blocks
        self.shapes = Shapes()
        self.pins = []          # (net, x, y_start) in band frame
        self.height = 0.0
        self.top = 0.0           # channel side, band frame
        self.bottom = 0.0
        self.hv = kind.startswith("hv")


def place_band(name, kind, blocks, x_start=EDGE + 0.7, x_end=PITCH_UM - EDGE - 0.6, ring=False):
    band = Band(name, kind, blocks)
    shapes = band.shapes
    x = x_start
    placed = []
    previous = None
    for block in blocks:
        gap = 0.4
        if previous is not None and previous.lvt != block.lvt:
            gap = 0.8
        if previous is not None and previous.well != block.well:
            gap = 5.4
        if previous is None:
            gap = 0
        x += gap - block.left
        placed.append((block, x))
        x += block.right
        previous = block
    if x > x_end + 1e-6:
        raise SystemExit(f"band {name} is {x - x_end:.2f} um too wide")

    band.width = x
    top = max(block.top for block in blocks)
    bottom = min(block.bottom for block in blocks)
    for block, offset in placed:
        shapes.extend(block.shapes.moved(offset, 0))
        for net, px, py in block.pins:
            band.pins.append((net, offset + px, py))
    diffusion_top = max(block.diffusion[3] for block in blocks)
    x0 = min(offset + block.diffusion[0] for block, offset in placed)
    x1 = max(offset + block.diffusion[2] for block, offset in placed)

    # Implants and wells
    n_type = kind.endswith("_n")
    if kind in ("lv_n", "lv_p", "hv_n", "hv_p"):
        shapes.add("nsdm" if n_type else "psdm", x0 - 0.2, -0.2, x1 + 0.2, diffusion_top + 0.2)
        if kind == "hv_n":
            shapes.add("hvntm", x0 - 0.2, -0.2, x1 + 0.2, diffusion_top + 0.2)
        run = None
        for block, offset in placed + [(None, 0)]:
            if block is not None and block.lvt:
                run = run or [offset + block.diffusion[0], 0]
                run[1] = offset + block.diffusion[2]
            elif run:
                shapes.add("lvtn", run[0] - 0.18, -0.18, run[1] + 0.18, diffusion_top + 0.18)
                run = None

    # Body ties
    if kind in ("lv_n", "lv_p", "hv_n", "hv_p"):
        tap_y = top + 0.45
        segments = []
        for block, offset in placed:
            if segments and segments[-1][2] == block.well:
                segments[-1][1] = offset + block.right + 1.2
            else:
                segments.append([offset + block.left - 0.6, offset + block.right + 1.2, block.well])
        for seg_x0, seg_x1, well in segments:
            seg_x0, seg_x1 = max(seg_x0, EDGE), min(seg_x1, PITCH_UM - EDGE - 0.4)
            pin_from = seg_x0 + 0.3
            if ring:
                seg_x0, seg_x1 = 0.5, PITCH_UM - 0.5
            net = well or "VSS"
            shapes.add("tap", seg_x0, tap_y, seg_x1, tap_y + 0.41)
            shapes.add("nsdm" if not n_type else "psdm", seg_x0 - 0.125, tap_y - 0.125, seg_x1 + 0.125, tap_y + 0.535)
            cy = tap_y + 0.205
            contact_x0, contact_x1 = (1.4, PITCH_UM - 1.4) if ring else (seg_x0, seg_x1)
            count = int((contact_x1 - contact_x0 - 0.12 - 0.17) / 0.34) + 1
            start = (contact_x0 + contact_x1) / 2 - (count - 1) * 0.34 / 2
            for k in range(count):
                shapes.box("licon", start + k * 0.34, cy, 0.085, 0.085)
            shapes.add("li", start - 0.165, cy - 0.085, start + (count - 1) * 0.34 + 0.165, cy + 0.085)
            count = int((contact_x1 - contact_x0 - 0.3 - 0.17) / 0.36) + 1
            start = (contact_x0 + contact_x1) / 2 - (count - 1) * 0.36 / 2
            for k in range(count):
                shapes.box("mcon", start + k * 0.36, cy, 0.085, 0.085)
            shapes.add("met1", contact_x0 + 0.1, cy - 0.145, contact_x1 - 0.1, cy + 0.145)
            # tie the strip to a riser of its own net, or else to one of its own in the widest gap
            shared = [other for other_net, other, _ in band.pins if other_net == net and seg_x0 < other < seg_x1]
            if shared:
                px = shared[0]
            else:
                taken = [other for _, other, _ in band.pins]
                spots = [pin_from + 0.05 * k for k in range(int((seg_x1 - 0.3 - pin_from) / 0.05))]
                spots = [spot for spot in spots if EDGE + 0.6 <= spot <= PITCH_UM - EDGE - 0.6] or [pin_from]
                px = max(spots, key=lambda spot: min([abs(spot - other) for other in taken] + [9]))
                if min([abs(px - other) for other in taken] + [9]) < RISER_PITCH:
                    raise SystemExit(f"band {name}: no room for the well tie")
            via1(shapes, px, cy)
            band.pins.append((net, px, cy))
            if not n_type:
                shapes.add("nwell", seg_x0 - 0.4, -0.55, seg_x1 + 0.4, tap_y + 0.41 + 0.4)
        top = tap_y + 0.41 + 0.4
    band.top = snap(top + 0.05)
    band.bottom = snap(bottom - 0.3)
    band.height = band.top - band.bottom
    return band


def build_bands(devices):
    used = set()

    def take(names):
        for name in names:
            if name not in devices:
                raise SystemExit(f"device {name} is not in the schematic")
            used.add(name)
        return [devices[name] for name in names]

    bands = {}
    # programming: MN1 and its level shifter, inside their own guard ring
    blocks = []
    for name in GROUPS["pgm_n"]:
        take([name])
        blocks += mos_from(name, devices[name], "hv_n", FINGER_MAX["hv"])
    bands["pgm_n"] = place_band("pgm_n", "hv_n", blocks, x_start=2.7, ring=True)
    blocks = []
    for name in GROUPS["pgm_p"]:
        take([name])
        blocks += mos_from(name, devices[name], "hv_p", FINGER_MAX["hv"])
    bands["pgm_p"] = place_band("pgm_p", "hv_p", blocks, x_start=2.7)

    # load switches, the strong one in two halves
    take(GROUPS["load"])
    strong = mos_from("PSTR", devices["PSTR"], "hv_p", FINGER_MAX["hv"], parts=2)
    weak = mos_from("PWK", devices["PWK"], "hv_p", FINGER_MAX["hv"])
    bands["load_a"] = place_band("load_a", "hv_p", [strong[0]] + weak)
    bands["load_b"] = place_band("load_b", "hv_p", [strong[1]])

    # read device, precharge and the mirrored isolation pair
    take(GROUPS["hv_n"])
    blocks = mos_from("MN2", devices["MN2"], "hv_n", FINGER_MAX["hv"])
    blocks += mos_from("NPRE", devices["NPRE"], "hv_n", FINGER_MAX["hv"])
    blocks += mos_from("NISB", devices["NISB"], "hv_n", FINGER_MAX["hv"])
    blocks += mos_from("NISR", devices["NISR"], "hv_n", FINGER_MAX["hv"], mirror=True)
    bands["hv_n"] = place_band("hv_n", "hv_n", blocks)

    # load resistors
    strong_units = sorted([name for name in devices if re.fullmatch(r"RS\d+", name)], key=lambda n: int(n[2:]))
    weak_units = sorted([name for name in devices if re.fullmatch(r"RW\d+", name)], key=lambda n: int(n[2:]))
    take(strong_units + weak_units)
    body = devices[strong_units[0]]["l"]
    strong_nodes = [devices[strong_units[0]]["nets"][0]] + [devices[n]["nets"][1] for n in strong_units]
    weak_nodes = [devices[weak_units[0]]["nets"][0]] + [devices[n]["nets"][1] for n in weak_units]
    split = RES_UNITS_FIRST_BAND - (len(strong_nodes) - 1)
    bands["res_a"] = band_of(resistor_band("res_a", [strong_nodes, weak_nodes[:split + 1]], body), "res")
    bands["res_b"] = band_of(resistor_band("res_b", [weak_nodes[split:]], body), "res")

    # hold capacitors
    take(GROUPS["mim"])
    caps = [(devices[n]["nets"][0], devices[n]["nets"][1], devices[n]["w"], devices[n]["l"]) for n in GROUPS["mim"]]
    bands["mim"] = band_of(mim_band("mim", caps), "mim")

    # 1.8 V bands
    for group in ("tg_n", "tg_p", "timing_n", "timing_p", "compare_n", "compare_p", "latch_n", "latch_p", "out_n", "out_p"):
        kind = "lv_p" if group.endswith("_p") else "lv_n"
        blocks = []
        for name in GROUPS[group]:
            if name == "NIN":
                take(["NINB", "NINR"])
                blocks.append(pair_block("NIN", devices["NINB"], devices["NINR"]))
                continue
            take([name])
            blocks += mos_from(name, devices[name], kind, FINGER_MAX["lv"])
        bands[group] = place_band(group, kind, blocks)

    missing = set(devices) - used
    if missing:
        raise SystemExit(f"devices without a place: {sorted(missing)}")
    return bands


def band_of(block, kind):
    offset = (PITCH_UM - (block.right - block.left)) / 2 - block.left
    band = Band(block.name, kind, [block])
    band.shapes.extend(block.shapes.moved(offset, 0))
    band.pins = [(net, offset + x, y) for net, x, y in block.pins]
    band.top = snap(block.top + 0.3)
    band.bottom = snap(block.bottom - 0.3)
    band.height = band.top - band.bottom
    return band


# Channels and spines

def cyclic(pins):
    """True when the pins from below and above cannot be given tracks in one order."""
    below = {}
    for net_a, x_a, side_a in pins:
        for net_b, x_b, side_b in pins:
            if net_a != net_b and side_a == "below" and side_b == "above" and abs(x_a - x_b) < RISER_PITCH:
                below.setdefault(net_b, set()).add(net_a)
    done, pending = set(), {net for net, _, _ in pins}
    while pending:
        ready = {net for net in pending if not (below.get(net, set()) - done)}
        if not ready:
            return True
        done |= ready
        pending -= ready
    return False


def shift(band, dx):
    band.shapes = band.shapes.moved(dx, 0)
    band.pins = [(net, x + dx, y) for net, x, y in band.pins]
    band.width += dx


def routing_plan(bands):
    """Stack of regions bottom to top: ('band', band, facing) and ('channel', index)."""
    regions, channels = [], []
    for lower, upper in PAIRS:
        # slide the upper band until the channel has a track order
        if upper and bands[upper].kind.startswith(("lv", "hv")):
            room = PITCH_UM - EDGE - 0.6 - bands[upper].width
            for step in range(int(room / 0.05) + 1):
                pins = [(net, x, "below") for net, x, _ in bands[lower].pins]
                pins += [(net, x + step * 0.05, "above") for net, x, _ in bands[upper].pins]
                if not cyclic(pins):
                    shift(bands[upper], step * 0.05)
                    break
            else:
                raise SystemExit(f"no track order between {lower} and {upper}")
        regions.append(("gap", None))
        regions.append(("band", bands[lower], "up"))
        channels.append({"index": len(regions), "pins": []})
        regions.append(("channel", len(channels) - 1))
        if upper:
            regions.append(("band", bands[upper], "down"))
        for net, x, _ in bands[lower].pins:
            channels[-1]["pins"].append((net, x, "below"))
        if upper:
            for net, x, _ in bands[upper].pins:
                channels[-1]["pins"].append((net, x, "above"))
    regions.append(("gap", None))
    return regions, channels


def nets_of(channel):
    nets = {}
    for net, x, side in channel["pins"]:
        nets.setdefault(net, []).append((x, side))
    return nets


def assign_lines(regions, channels, bands):
    """Pick a band for every met4 line, near the channels that use its net."""
    slots = {}
    for index, region in enumerate(regions):
        if region[0] == "band" and region[1].kind not in ("mim",):
            band = region[1]
            count = int((band.height - 0.6) / LINE_PITCH)
            slots[index] = count
    wanted = {}
    for channel in channels:
        for net in nets_of(channel):
            wanted.setdefault(net, []).append(channel["index"])
    choice = {}
    big = {"VSS": "pgm_n", "VDD": "res_b"}
    for net, band_name in big.items():
        for index, region in enumerate(regions):
            if region[0] == "band" and region[1].name == band_name:
                choice[net] = index
                slots[index] -= 2
    for net in LINE_NETS:
        places = wanted.get(net)
        if not places:
            raise SystemExit(f"line {net} has no device")
        owners = [index for index in slots if slots[index] > 0 and any(pin[0] == net for pin in regions[index][1].pins)]
        centre = sum(places) / len(places)
        best = min((abs(index - centre), index) for index, free in slots.items() if free > 0)[1]
        if owners:
            best = min(owners, key=lambda index: abs(index - centre))
        choice[net] = best
        slots[best] -= 1
    return choice


def owns(band, net):
    return any(pin[0] == net for pin in band.pins)


def spine_ranges(regions, channels, line_band):
    ranges = {}
    for channel in channels:
        for net in nets_of(channel):
            ranges.setdefault(net, set()).add(channel["index"])
    spans = {}
    for net, places in ranges.items():
        if net in line_band and not owns(regions[line_band[net]][1], net):
            places = places | {line_band[net]}
        if net in BOTTOM_PINS:
            places = places | {0}
        if net == "X":
            places = places | {len(regions) - 1}
        if len(places) > 1:
            spans[net] = (min(places), max(places))
    return spans


def blocked_x(regions, channels, low, high, net):
    """met2 verticals between two regions: (x, same net)."""
    taken = []
    for index in range(low, high + 1):
        kind = regions[index][0]
        if kind == "band":
            taken += [(x, other == net) for other, x, _ in regions[index][1].pins]
        elif kind == "channel":
            channel = channels[regions[index][1]]
            taken += [(x, other == net) for other, x, _ in channel["pins"]]
    return taken


def pins_of(channels, net):
    return [pin for channel in channels for pin in channel["pins"] if pin[0] == net]


def place_spines(regions, channels, spans):
    spines = {}
    order = sorted(spans, key=lambda net: -(spans[net][1] - spans[net][0]))
    for net in order:
        low, high = spans[net]
        taken = blocked_x(regions, channels, low, high, net)
        for other, x in spines.items():
            a, b = spans[other]
            if a <= high and low <= b:
                taken.append((x, False))
        pins = [x for channel in channels for other, x, _ in channel["pins"] if other == net]
        centre = sum(pins) / len(pins) if pins else PITCH_UM / 2
        steps = int((PITCH_UM - 2 * SPINE_EDGE) / 0.05 + 1e-6) + 1
        candidates = [snap(x) for _, x, _ in pins_of(channels, net)] + [SPINE_EDGE + 0.05 * k for k in range(steps)]
        facing = VREF_SIDE if net in BITLINE_SIDE else BITLINE_SIDE if net in VREF_SIDE else ()
        apart = [spines[other] for other in facing if other in spines
                 and spans[other][0] <= high and low <= spans[other][1]]
        free = [x for x in candidates
                if all(abs(x - other) >= (0.42 if same else RISER_PITCH) or (same and abs(x - other) < 0.01)
                       for other, same in taken)
                and all(abs(x - other) >= SIDE_APART for other in apart)]
        if not free:
            raise SystemExit(f"no room for the spine of {net} across regions {low}..{high}")
        if high - low > 8:
            # long spines hug the slice sides to leave the middle to short ones
            spines[net] = snap(min(free, key=lambda x: min(x - SPINE_EDGE, PITCH_UM - SPINE_EDGE - x)))
        else:
            spines[net] = snap(min(free, key=lambda x: abs(x - centre)))
    return spines


def assign_tracks(channel, spines, spans):
    nets = nets_of(channel)
    intervals = {}
    for net, pins in nets.items():
        xs = [x for x, _ in pins]
        if net in spines and spans[net][0] <= channel["index"] <= spans[net][1]:
            xs.append(spines[net])
        if len(xs) < 2 and net not in spines:
            continue
        left, right = min(xs) - 0.17, max(xs) + 0.17
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        intervals[net] = (left, right)
    # a pin from below must reach its track before a pin from above that shares its x
    below = {}
    for net_a, x_a, side_a in channel["pins"]:
        for net_b, x_b, side_b in channel["pins"]:
            if net_a != net_b and side_a == "below" and side_b == "above" and abs(x_a - x_b) < RISER_PITCH:
                if net_a in intervals and net_b in intervals:
                    below.setdefault(net_b, set()).add(net_a)
    tracks, placed, row = {}, set(), 0
    pending = sorted(intervals, key=lambda net: intervals[net][0])
    while pending:
        right_edge = -1e9
        chosen = []
        for net in pending:
            if below.get(net, set()) - placed:
                continue
            if intervals[net][0] > right_edge + 0.5:
                chosen.append(net)
                right_edge = intervals[net][1]
        if not chosen:
            raise SystemExit(f"channel {channel['index']}: cyclic pin order among {pending}")
        for net in chosen:
            tracks[net] = row
            placed.add(net)
        pending = [net for net in pending if net not in placed]
        row += 1
    return intervals, tracks, row


# Assembly

def build_slice(devices):
    bands = build_bands(devices)
    regions, channels = routing_plan(bands)
    line_band = assign_lines(regions, channels, bands)
    spans = spine_ranges(regions, channels, line_band)
    spines = place_spines(regions, channels, spans)
    for channel in channels:
        channel["intervals"], channel["tracks"], channel["rows"] = assign_tracks(channel, spines, spans)

    # heights bottom to top
    y = 0.0
    frames = []
    for index, region in enumerate(regions):
        kind = region[0]
        if kind == "gap":
            height = 1.4 if index == 0 else PAIR_GAP
            frames.append((y, y + height))
        elif kind == "band":
            band = region[1]
            frames.append((y, y + band.height))
            height = band.height
        else:
            channel = channels[region[1]]
            height = max(1.2, 0.6 + channel["rows"] * TRACK_PITCH)
            frames.append((y, y + height))
        y += height
    content_top = y

    out = Shapes()
    line_y = {}
    # Bands
    for index, region in enumerate(regions):
        if region[0] != "band":
            continue
        band, facing = region[1], region[2]
        y0, y1 = frames[index]
        if facing == "up":
            dy, mirror = y0 - band.bottom, False
        else:
            dy, mirror = y0 + band.top, True
        out.extend(band.shapes.moved(0, dy, mirror))
        band.frame = (y0, y1, dy, mirror)
        # risers to the channel side
        for net, x, py in band.pins:
            ay = (-py if mirror else py) + dy
            if facing == "up":
                out.add("met2", x - RISER / 2, ay - 0.185, x + RISER / 2, y1)
            else:
                out.add("met2", x - RISER / 2, y0, x + RISER / 2, ay + 0.185)
        if band.hv or band.kind == "hv_p":
            out.add("hvi", 0, y0 - 0.3, PITCH_UM, y1 + 0.3)

    # Channels
    for channel in channels:
        index = channel["index"]
        y0, y1 = frames[index]
        channel["y"] = {}
        for net, row in channel["tracks"].items():
            ty = y0 + 0.3 + TRACK / 2 + row * TRACK_PITCH
            channel["y"][net] = ty
            left, right = channel["intervals"][net]
            out.add("met3", left - 0.1, ty - TRACK / 2, right + 0.1, ty + TRACK / 2)
        for net, ty in channel["y"].items():
            xs = sorted({snap(x) for other, x, _ in channel["pins"] if other == net})
            if net in spines and spans[net][0] <= index <= spans[net][1]:
                xs = sorted(set(xs) | {spines[net]})
            last = None
            for x in xs:
                # stubs closer than a via pitch share one via
                if last is not None and x - last < 0.42:
                    out.add("met2", last - RISER / 2, ty - 0.185, x + RISER / 2, ty + 0.185)
                    continue
                via2(out, x, ty)
                last = x
        for net, x, side in channel["pins"]:
            if net not in channel["y"]:
                # a control line already taken down on this riser needs no track
                if net not in line_band:
                    print(f"note: {net} has one pin in channel {index}")
                continue
            ty = channel["y"][net]
            if side == "below":
                out.add("met2", x - RISER / 2, y0, x + RISER / 2, ty + 0.185)
            else:
                out.add("met2", x - RISER / 2, ty - 0.185, x + RISER / 2, y1)
        # hv channels keep their thick-oxide marker
        below = regions[index - 1][1] if regions[index - 1][0] == "band" else None
        above = regions[index + 1][1] if index + 1 < len(regions) and regions[index + 1][0] == "band" else None
        if below and below.hv and (above is None or above.hv):
            out.add("hvi", 0, y0 - 0.3, PITCH_UM, y1 + 0.3)

    # Met4 lines over their bands, from the channel side
    used_rows = {}
    risers = {}
    for net in list(SUPPLY_NETS) + list(LINE_NETS):
        index = line_band[net]
        y0, y1 = frames[index]
        row = used_rows.get(index, 0)
        height = POWER_LINE if net in SUPPLY_NETS else LINE
        band, facing = regions[index][1], regions[index][2]
        if facing == "up":
            ly = y1 - 0.5 - row - height / 2
        else:
            ly = y0 + 0.5 + row + height / 2
        used_rows[index] = row + (2 if net in SUPPLY_NETS else 1)
        line_y[net] = ly
        out.add("met4", 0, ly - height / 2, PITCH_UM, ly + height / 2)
        if net not in SUPPLY_NETS:
            out.label("met4", net, 0.4, ly)

        # a riser of the same net that crosses the line takes it down
        if owns(band, net):
            _, _, dy, mirror = band.frame
            for pin_net, x, py in band.pins:
                ay = (-py if mirror else py) + dy
                covered = ay + 0.2 < ly - 0.35 if facing == "up" else ay - 0.2 > ly + 0.35
                if pin_net == net and covered:
                    via2(out, x, ly)
                    out.box("met3", x, ly, 0.25, 0.25)
                    via3(out, x, ly)
                    break
            else:
                raise SystemExit(f"no riser of {net} crosses its line")

    # Straps, SL on the top edge
    height = max(content_top + 1.0, line_y["VSS"] + 0.8 + STRAP_GAP + SL_STRAP_WIDTH_UM)
    sl_low = height - SL_STRAP_WIDTH_UM
    vss_low = min(line_y["VSS"] - VSS_STRAP_WIDTH_UM / 2, sl_low - STRAP_GAP - VSS_STRAP_WIDTH_UM)
    vdd_low = min(line_y["VDD"] - VDD_STRAP_WIDTH_UM / 2, vss_low - STRAP_GAP - VDD_STRAP_WIDTH_UM)
    if vss_low + VSS_STRAP_WIDTH_UM < line_y["VSS"] + 0.8 or vdd_low + VDD_STRAP_WIDTH_UM < line_y["VDD"] + 0.8 or vdd_low < 0:
        raise SystemExit("a supply line is not under its strap")
    out.add("met5", 0, sl_low, PITCH_UM, height)
    out.add("met5", 0, vss_low, PITCH_UM, vss_low + VSS_STRAP_WIDTH_UM)
    out.add("met5", 0, vdd_low, PITCH_UM, vdd_low + VDD_STRAP_WIDTH_UM)
    out.label("met5", "VSS", 0.8, vss_low + VSS_STRAP_WIDTH_UM / 2)
    out.label("met5", "VDD", 0.8, vdd_low + VDD_STRAP_WIDTH_UM / 2)
    for net in SUPPLY_NETS:
        x = 0.8
        while x + 0.4 <= PITCH_UM - 0.4:
            out.box("via4", x, line_y[net], 0.4, 0.4)
            x += 1.6

    # Spines
    for net, x in spines.items():
        low, high = spans[net]
        ys = []
        for channel in channels:
            if low <= channel["index"] <= high and net in channel["y"]:
                ys.append(channel["y"][net])
        if net in line_y and not owns(regions[line_band[net]][1], net):
            ys.append(line_y[net])
            via2(out, x, line_y[net])
            out.box("met3", x, line_y[net], 0.25, 0.25)
            via3(out, x, line_y[net])
        y0, y1 = min(ys) - 0.185, max(ys) + 0.185
        if net in BOTTOM_PINS:
            y0 = 0.0
            out.label("met2", net, x, 0.2)
        if net == "X":
            y1 = height
            out.label("met2", net, x, height - 0.2)
        out.add("met2", x - RISER / 2, y0, x + RISER / 2, y1)

    # Guard ring around MN1 and its level shifter
    pgm_low = [frames[i][0] for i, r in enumerate(regions) if r[0] == "band" and r[1].name == "pgm_n"][0]
    pgm_high = [frames[i][1] for i, r in enumerate(regions) if r[0] == "band" and r[1].name == "pgm_p"][0]
    ring(out, 0.5, pgm_low - 0.6, PITCH_UM - 0.5, pgm_high + 0.6)
    out.add("hvi", 0, pgm_low - 1.0, PITCH_UM, pgm_high + 1.0)

    # Probe labels on inner nets
    for net in PROBED:
        for channel in channels:
            if net in channel.get("y", {}):
                left, right = channel["intervals"][net]
                out.label("met3", net, (left + right) / 2, channel["y"][net])
                break
    out.add("boundary", 0, 0, PITCH_UM, height)
    resistors = [frames[i] for i, r in enumerate(regions) if r[0] == "band" and r[1].kind == "res"]
    return out, height, resistors


def ring(shapes, x0, y0, x1, y1):
    """p+ tap ring, 0.41 um wide, strapped in li."""
    w = 0.41
    for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        shapes.add("tap", rx0, ry0, rx1, ry1)
        shapes.add("psdm", rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
        shapes.add("li", rx0 + 0.12, ry0 + 0.12, rx1 - 0.12, ry1 - 0.12)
        horizontal = (rx1 - rx0) > (ry1 - ry0)
        length = (rx1 - rx0) if horizontal else (ry1 - ry0)
        count = int((length - 1.2 - 0.17) / 0.5) + 1
        for k in range(count):
            t = 0.6 + 0.085 + k * 0.5
            if horizontal:
                shapes.box("licon", rx0 + t, (ry0 + ry1) / 2, 0.085, 0.085)
            else:
                shapes.box("licon", (rx0 + rx1) / 2, ry0 + t, 0.085, 0.085)


# GDS

def to_cell(gdstk, name, shapes):
    cell = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in shapes.rects:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for layer, text, x, y in shapes.labels:
        number, texttype = TEXT[layer]
        cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
    return cell


def end_cell(height, resistors, unit_length, outside):
    """Row end: dummy resistor strips tied to a closing p+ tap strip."""
    shapes = Shapes()
    width = 6.0
    tap_x = 1.0 if outside == "left" else width - 1.2
    shapes.add("tap", tap_x, 0.3, tap_x + 0.41, height - 0.3)
    shapes.add("psdm", tap_x - 0.125, 0.175, tap_x + 0.535, height - 0.175)
    shapes.add("li", tap_x + 0.12, 0.4, tap_x + 0.29, height - 0.4)
    y = 0.6
    while y + 0.085 < height - 0.5:
        shapes.box("licon", tap_x + 0.205, y, 0.085, 0.085)
        y += 0.5
    length = unit_length + 2 * 2.08
    for y0, y1 in resistors:
        base = (y0 + y1) / 2 - length / 2
        for k in range(2):
            x = (2.4 if outside == "left" else 0.6) + k * 1.89
            shapes.add("poly", x, base, x + 1.41, base + length)
            shapes.add("polyres", x, base + 2.08, x + 1.41, base + 2.08 + unit_length)
            shapes.add("npc", x - 0.095, base - 0.095, x + 1.505, base + length + 0.095)
            for low in (base, base + length - 2.16):
                for dx in (0.35, 1.06):
                    shapes.add("licon", x + dx - 0.095, low + 0.08, x + dx + 0.095, low + 2.08)
                shapes.add("li", x, low, x + 1.41, low + 2.16)
                # strap each head to the tap strip
                if outside == "left":
                    shapes.add("li", tap_x + 0.12, low + 0.8, x + 0.3, low + 1.3)
                else:
                    shapes.add("li", x + 1.1, low + 0.8, tap_x + 0.29, low + 1.3)
        first = 2.4 if outside == "left" else 0.6
        shapes.add("rpm", first - 0.2, base - 0.2, first + 1.89 + 1.41 + 0.2, base + length + 0.2)
        shapes.add("psdm", first - 0.2, base - 0.2, first + 1.89 + 1.41 + 0.2, base + length + 0.2)
    shapes.add("boundary", 0, 0, width, height)
    return shapes, width


def main():
    import gdstk
    devices = read_schematic()
    print(f"read {len(devices)} devices from {os.path.relpath(SCHEMATIC, ROOT)}")
    shapes, height, resistors = build_slice(devices)
    print(f"slice is {PITCH_UM:g} x {height:.2f} um")
    os.makedirs(OUTPUT, exist_ok=True)

    # Slice
    library = gdstk.Library("slice", unit=1e-6, precision=5e-9)
    slice_cell = to_cell(gdstk, "slice", shapes)
    library.add(slice_cell)
    library.write_gds(os.path.join(OUTPUT, "slice.gds"))
    print("wrote build/gds/slice.gds")

    # Row of slices between two end cells
    unit_length = devices[sorted(name for name in devices if re.fullmatch(r"RS\d+", name))[0]]["l"]
    left, end_width = end_cell(height, resistors, unit_length, "left")
    right, _ = end_cell(height, resistors, unit_length, "right")
    library = gdstk.Library("slice_row", unit=1e-6, precision=5e-9)
    slice_cell = to_cell(gdstk, "slice", shapes)
    slice_cell.remove(*slice_cell.labels)
    left_cell = to_cell(gdstk, "slice_row_end_left", left)
    right_cell = to_cell(gdstk, "slice_row_end_right", right)
    row = gdstk.Cell("slice_row")
    row.add(gdstk.Reference(left_cell, (0, 0)))
    for column in range(COLUMNS):
        row.add(gdstk.Reference(slice_cell, (end_width + column * PITCH_UM, 0)))
    row.add(gdstk.Reference(right_cell, (end_width + COLUMNS * PITCH_UM, 0)))

    # Row ports on the top cell
    for layer, text, x, y in shapes.labels:
        number, texttype = TEXT[layer]
        if text in ("X",) + BOTTOM_PINS:
            for column in range(COLUMNS):
                row.add(gdstk.Label(f"{text}{column}", (end_width + column * PITCH_UM + x, y), layer=number, texttype=texttype))
        elif text not in PROBED:
            row.add(gdstk.Label(text, (end_width + x, y), layer=number, texttype=texttype))
    number, texttype = TEXT["met5"]
    row.add(gdstk.Label("SL", (end_width + 0.8, height - SL_STRAP_WIDTH_UM / 2), layer=number, texttype=texttype))
    library.add(row, slice_cell, left_cell, right_cell)
    library.write_gds(os.path.join(OUTPUT, "slice_row.gds"))
    print(f"wrote build/gds/slice_row.gds, {2 * end_width + COLUMNS * PITCH_UM:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
