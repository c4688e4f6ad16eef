import os
import sys
from collections import defaultdict

import klayout.db as db

KLAYOUT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# DEVICES
# Sizes as in the schematic: w and l in um, ng fingers. Nets are the core's, or a block's own
# behind its prefix (in., drv., out.). The plan below says how each device is cut into units.
MOS = {
    # input stage
    "xin.xmb": ("p", "IB_IN", "IB_IN", "VDD_IN", "VDD_IN", 36, 2, 2),
    "xin.xmboff": ("p", "IB_IN", "EN", "VDD_IN", "VDD_IN", 1, 0.4, 1),
    "xin.xmbn": ("p", "in.VBN", "IB_IN", "VDD_IN", "VDD_IN", 36, 2, 2),
    "xin.xmnd": ("n", "in.VBN", "in.VBN", "VSS", "VSS", 12, 24, 1),
    "xin.xmbc": ("p", "in.VBNC", "IB_IN", "VDD_IN", "VDD_IN", 36, 2, 2),
    "xin.xmncd": ("n", "in.VBNC", "in.VBNC", "VSS", "VSS", 1, 5, 1),
    "xin.xmpc": ("n", "in.VBPC", "in.VBN", "VSS", "VSS", 12, 24, 1),
    "xin.xmpcd": ("p", "in.VBPC", "in.VBPC", "VDD_IN", "VDD_IN", 2, 4, 1),
    "xin.xmnoff1": ("n", "in.VBN", "ENB", "VSS", "VSS", 1, 0.45, 1),
    "xin.xmnoff2": ("n", "in.VBNC", "ENB", "VSS", "VSS", 1, 0.45, 1),
    "xin.xmpoff": ("p", "in.VBPC", "EN", "VDD_IN", "VDD_IN", 1, 0.4, 1),
    "xin.xmtail": ("p", "in.T", "IB_IN", "VDD_IN", "VDD_IN", 108, 2, 6),
    "xin.xm1": ("p", "in.F1", "INP", "in.S1", "in.T", 100, 10, 4),
    "xin.xm2": ("p", "in.F2", "INN", "in.S2", "in.T", 100, 10, 4),
    "xin.xm5": ("n", "in.F1", "in.VBN", "VSS", "VSS", 30, 24, 1),
    "xin.xm6": ("n", "in.F2", "in.VBN", "VSS", "VSS", 30, 24, 1),
    "xin.xm7": ("n", "X", "in.VBNC", "in.F1", "VSS", 8, 2, 1),
    "xin.xm8": ("n", "in.A", "in.VBNC", "in.F2", "VSS", 8, 2, 1),
    "xin.xm9": ("p", "in.P9", "in.A", "VDD_IN", "VDD_IN", 36, 8, 1),
    "xin.xm10": ("p", "in.P10", "in.A", "VDD_IN", "VDD_IN", 36, 8, 1),
    "xin.xm11": ("p", "X", "in.VBPC", "in.P9", "VDD_IN", 9, 1, 1),
    "xin.xm12": ("p", "in.A", "in.VBPC", "in.P10", "VDD_IN", 9, 1, 1),
    "xin.xmaoff": ("p", "in.A", "EN", "VDD_IN", "VDD_IN", 1, 0.4, 1),
    # driver stack
    "xdrv.xmb": ("p", "IB_DRV", "IB_DRV", "VDD_DRV", "VDD_DRV", 9, 2, 1),
    "xdrv.xmbn": ("p", "drv.VBN", "IB_DRV", "VDD_DRV", "VDD_DRV", 9, 2, 1),
    "xdrv.xmnd": ("n", "drv.VBN", "drv.VBN", "VSS", "VSS", 20, 2, 1),
    "xdrv.xmbc": ("p", "drv.VBNC", "IB_DRV", "VDD_DRV", "VDD_DRV", 9, 2, 1),
    "xdrv.xmncd": ("n", "drv.VBNC", "drv.VBNC", "VSS", "VSS", 3, 3, 1),
    "xdrv.xmpc": ("n", "drv.VBPC", "drv.VBN", "VSS", "VSS", 20, 2, 1),
    "xdrv.xmpcd": ("p", "drv.VBPC", "drv.VBPC", "VDD_DRV", "VDD_DRV", 4, 1.5, 1),
    "xdrv.xmbx": ("p", "drv.VCX", "IB_DRV", "VDD_DRV", "VDD_DRV", 9, 2, 1),
    "xdrv.xmcxd": ("n", "drv.VCX", "drv.VCX", "VSS", "VSS", 1, 8, 1),
    "xdrv.xmnoff2": ("n", "drv.VBNC", "ENB", "VSS", "VSS", 1, 0.45, 1),
    "xdrv.xmnoff3": ("n", "drv.VCX", "ENB", "VSS", "VSS", 1, 0.45, 1),
    "xdrv.xmpoff": ("p", "drv.VBPC", "EN", "VDD_DRV", "VDD_DRV", 1, 0.4, 1),
    "xdrv.xmpre": ("p", "drv.XR", "IB_DRV", "VDD_DRV", "VDD_DRV", 9, 2, 1),
    "xdrv.xmxr": ("n", "drv.XR", "drv.XR", "VSS", "VSS", 2, 2, 1),
    "xdrv.xmxsw": ("n", "X", "ENB", "drv.XR", "VSS", 2, 0.45, 1),
    "xdrv.xmx": ("n", "drv.DX", "X", "drv.XS", "VSS", 2, 2, 1),
    "xdrv.xmxc": ("n", "drv.D", "drv.VCX", "drv.DX", "VSS", 4, 0.5, 1),
    "xdrv.xmxen": ("n", "drv.XS", "EN", "VSS", "VSS", 10, 0.45, 1),
    "xdrv.xmd": ("p", "drv.D", "drv.D", "VDD_DRV", "VDD_DRV", 36, 1, 4),
    "xdrv.xmdoff": ("p", "drv.D", "EN", "VDD_DRV", "VDD_DRV", 1, 0.4, 1),
    "xdrv.xmo1": ("p", "drv.CSP", "drv.D", "VDD_DRV", "VDD_DRV", 36, 1, 4),
    "xdrv.xmo2": ("p", "drv.CSP", "drv.D", "VDD_DRV", "VDD_DRV", 36, 1, 4),
    "xdrv.xmo3": ("p", "drv.CSP", "drv.D", "VDD_DRV", "VDD_DRV", 36, 1, 4),
    "xdrv.xmo4": ("p", "drv.CSP", "drv.D", "VDD_DRV", "VDD_DRV", 36, 1, 4),
    "xdrv.xmcp": ("p", "PDRV", "drv.VBPC", "drv.CSP", "VDD_DRV", 80, 0.5, 8),
    "xdrv.xmsn": ("n", "CSN", "drv.VBNF", "VSS", "VSS", 80, 2, 8),
    "xdrv.xmrf": ("n", "drv.VBN", "VDD_DRV", "drv.VBNF", "VSS", 0.3, 20, 1),
    "xdrv.xmcn": ("n", "NDRV", "drv.VBNC", "CSN", "VSS", 40, 0.5, 4),
    # output stage
    "xout.xmp": ("p", "OUT", "PDRV", "VDD_OUT", "VDD_OUT", 800, 0.5, 40),
    "xout.xmn": ("n", "OUT", "NDRV", "VSS", "VSS", 280, 0.5, 40),
    "xout.xmabp": ("p", "NDRV", "out.VBP", "PDRV", "PDRV", 8, 1, 1),
    "xout.xmabn": ("n", "PDRV", "out.RN", "NDRV", "VSS", 4, 1, 1),
    "xout.xmb": ("p", "IB_AB", "IB_AB", "VDD_OUT", "VDD_OUT", 9, 2, 1),
    "xout.xmr": ("p", "out.RG", "VSS", "IB_AB", "VDD_OUT", 0.3, 80, 1),
    "xout.xmroff": ("p", "out.RG", "EN", "VDD_OUT", "VDD_OUT", 1, 0.4, 1),
    "xout.xmboff": ("p", "IB_AB", "EN", "VDD_OUT", "VDD_OUT", 1, 0.4, 1),
    "xout.xmrp1": ("p", "out.RN", "out.RG", "VDD_OUT", "VDD_OUT", 9, 2, 1),
    "xout.xmrp2": ("p", "out.SD", "out.RG", "VDD_OUT", "VDD_OUT", 9, 2, 1),
    "xout.xmsd": ("n", "out.SD", "out.SD", "VSS", "VSS", 1.5, 2, 1),
    "xout.xmsnoff": ("n", "out.SD", "ENB", "VSS", "VSS", 1, 0.45, 1),
    "xout.xmrpo": ("p", "out.RPA", "out.RPA", "VDD_OUT", "VDD_OUT", 20, 0.5, 1),
    "xout.xmrpab": ("p", "out.VBP", "out.VBP", "out.RPA", "out.RPA", 4, 1, 1),
    "xout.xmrps": ("n", "out.VBP", "out.SD", "VSS", "VSS", 1.5, 2, 1),
    "xout.xmrno": ("n", "out.RNA", "out.RNA", "VSS", "VSS", 7, 0.5, 1),
    "xout.xmrnab": ("n", "out.RN", "out.RN", "out.RNA", "VSS", 2, 1, 1),
    "xout.xmpark": ("p", "PDRV", "EN", "VDD_OUT", "VDD_OUT", 10, 0.4, 1),
    "xout.xmnpark": ("n", "NDRV", "ENB", "VSS", "VSS", 10, 0.45, 1),
}
RESISTORS = {  # rppd: ends, w, l
    "xin.xrs1": ("in.T", "in.S1", 1, 19),
    "xin.xrs2": ("in.T", "in.S2", 1, 19),
}
CAPACITORS = {  # cmim: top plate, bottom plate, w, l
    "xcm1": ("X", "OUTER", 68, 68),
    "xcm2": ("CSN", "INNER", 37, 37),
    "xdrv.xcf": ("drv.VBNF", "VSS", 58, 58),
    "xout.xcr": ("VDD_OUT", "out.RG", 40, 40),
}

PORTS = ["VDD_IN", "VDD_DRV", "VDD_OUT", "VSS", "EN", "ENB", "IB_IN", "IB_DRV", "IB_AB", "INP", "INN", "OUT", "INNER", "OUTER"]
PROBED = {"X": "X", "PDRV": "PDRV", "NDRV": "NDRV", "CSN": "CSN", "drv.CSP": "xdrv/CSP", "drv.VBNF": "xdrv/VBNF"}

# 25 mA peak at 2 mA/um in Metal2 and Metal3
STRAP = 13.0
STRAPPED = {"OUT", "VDD_OUT", "VSS"}
SUPPLIES = {"VDD_IN", "VDD_DRV", "VDD_OUT", "VSS"}

# GUARDED NETS
# X and drv.VBNF are high-impedance nodes referenced to VSS, and a few fF from either to a net that
# follows VDD (the input mirror's gate, the driver's cascode bias, VDD_OUT) cost PSRR at 20 and
# 100 kHz. CSN and NDRV are referenced to VSS too. PDRV and RG must follow VDD_OUT, in.A (the input
# mirror's gate) VDD_IN, and drv.D and drv.CSP (the driver's mirror) VDD_DRV. A capacitor from any of
# these to a quiet net puts the ripple into the stack; the driver's mirror did so at 1 MHz. Each
# guarded net runs between tracks of its own supply, and its spine column between columns of that
# supply. Guarded tracks come last in each channel, grouped by supply, so neighbours share a shield.
GUARDS = {
    "X": "VSS", "drv.VBNF": "VSS", "CSN": "VSS", "NDRV": "VSS",
    "PDRV": "VDD_OUT", "out.RG": "VDD_OUT",
    "in.A": "VDD_IN",
    "drv.D": "VDD_DRV", "drv.CSP": "VDD_DRV",
}
# Spine columns after the others, from the rows outwards. A supply named again is a shield column.
# EN follows VDD in RUN, so it stands with the supplies, away from the input stage's columns.
SPINE_END = ["EN", "VDD_DRV", "VDD_IN", "in.A", "VDD_IN",
             "VDD_OUT", "out.RG", "VDD_OUT", "PDRV", "VDD_OUT",
             "VSS", "NDRV", "VSS", "CSN", "VSS", "X"]
# xcr's bottom plate is RG, and 16 fF of it face the substrate: Metal4 on VDD_OUT lies under it.
SHIELDED = {"xout.xcr"}
# xcf's top plate is drv.VBNF: TopMetal1 on its bottom plate (VSS) runs along its top edge, between
# it and xcr.
SCREENED = {"xdrv.xcf"}
OUTPUT_PAIR = {"xout.xmp", "xout.xmn"}
FINGER_STUB = 0.63  # 1.25 mA of two output fingers


# PLACEMENT
# A row holds groups of units side by side; a group shares one well (PMOS, by its body net)
# or the substrate (NMOS). A unit is one PCell: (device, units the device is cut into, fingers
# a unit). Letters in a pattern take the devices in order, so "ABBA" interleaves two devices
# in two units each. Every row has a routing channel above it.
def units(device, count=1, fingers=None):
    return [(device, count, fingers)] * count


def pattern(devices, letters, fingers=None):
    count = {letter: letters.count(letter) for letter in letters}
    return [(devices[ord(letter) - ord("A")], count[letter], fingers) for letter in letters]


def dummy(unit, net):
    return ("dummy", unit, net)


PAIR_UNITS = pattern(["xin.xm1", "xin.xm2"], "ABBAABBA", 1)
ROWS = [
    ("output", [
        ("VDD_OUT", units("xout.xmp", 2, 20)[:1] + units("xout.xmrpo") + units("xout.xmp", 2, 20)[1:]),
        ("VSS", units("xout.xmn", 2, 20)[:1] + units("xout.xmrno") + units("xout.xmn", 2, 20)[1:]),
    ]),
    ("driver and output bias, NMOS; driver, PMOS", [
        ("VSS", units("xout.xmabn") + units("xout.xmrnab") + units("xout.xmsd") + units("xout.xmrps")
         + units("xout.xmsnoff") + units("xout.xmnpark")
         + units("xdrv.xmnd") + units("xdrv.xmpc") + units("xdrv.xmncd") + units("xdrv.xmcxd")
         + units("xdrv.xmnoff2") + units("xdrv.xmnoff3") + units("xdrv.xmxr") + units("xdrv.xmxsw")
         + units("xdrv.xmx") + units("xdrv.xmxc") + units("xdrv.xmxen") + units("xdrv.xmsn") + units("xdrv.xmcn")
         + units("xdrv.xmrf")),
        ("VDD_DRV", units("xdrv.xmb") + units("xdrv.xmbn") + units("xdrv.xmbc") + units("xdrv.xmbx") + units("xdrv.xmpre")
         + units("xdrv.xmpcd") + units("xdrv.xmpoff") + units("xdrv.xmdoff")
         + pattern(["xdrv.xmo1", "xdrv.xmo2", "xdrv.xmd", "xdrv.xmo3", "xdrv.xmo4"], "ABCDEEDCBA", 2)
         + units("xdrv.xmcp")),
    ]),
    ("output bias, PMOS", [
        ("VDD_OUT", units("xout.xmb") + units("xout.xmboff") + units("xout.xmrp1") + units("xout.xmrp2")
         + units("xout.xmroff") + units("xout.xmpark") + units("xout.xmr")),
        ("PDRV", units("xout.xmabp")),
        ("out.RPA", units("xout.xmrpab")),
    ]),
    ("input stage, NMOS", [
        ("VSS", units("xin.xmnd") + units("xin.xmpc") + units("xin.xmncd") + units("xin.xmnoff1")
         + units("xin.xmnoff2") + pattern(["xin.xm5", "xin.xm6"], "ABBA") + units("xin.xm7") + units("xin.xm8")),
    ]),
    ("input stage, PMOS", [
        ("VDD_IN", units("xin.xmb") + units("xin.xmboff") + units("xin.xmbn") + units("xin.xmbc")
         + units("xin.xmpcd") + units("xin.xmpoff") + units("xin.xmtail") + units("xin.xmaoff")
         + pattern(["xin.xm9", "xin.xm10"], "ABBAABBA") + units("xin.xm11") + units("xin.xm12")),
    ]),
    ("input pair", [
        ("in.T", [dummy(PAIR_UNITS[0], "in.T")] + PAIR_UNITS + [dummy(PAIR_UNITS[0], "in.T")]),
        (None, ["xin.xrs1", "xin.xrs2"]),
    ]),
]
CAPS = ["xcm1", "xcm2", "xdrv.xcf", "xout.xcr"]
# xcr's plates follow VDD_OUT and xcf's top plate is drv.VBNF, so xcr stands further off.
CAP_SPACE = {"xout.xcr": 6.0}
CAP_LIFT = 5.0  # at most, to clear a wider row below

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.label": (30, 25),
}
VIA = 0.19
TRACK = 0.2
TRACK_SPACE = 0.3
COLUMN_SPACE = 0.4


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.pins = []  # (channel, net, x, y of the lowest via, layer of the stub, width, strapped)
        self.tracks = {}  # (channel, net): (y, width)
        self.shields = []  # [channel, supply, y, guarded nets beside it] of each shield track
        self.dy = 0.0  # rows are drawn from y = 0 and placed by this offset

    def box(self, layer, x0, y0, x1, y1):
        y0, y1 = y0 + self.dy, y1 + self.dy
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", values)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y + self.dy))))

    def pin(self, channel, net, x, y, layer="Metal2", width=TRACK, strapped=False):
        self.pins.append((channel, net, x, y + self.dy, layer, width, strapped))


def micron(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def finger_width(device, count, fingers):
    _kind, *_nets, width, length, ng = MOS[device]
    fingers = fingers or max(1, ng // count)
    finger = width / count / fingers
    if abs(finger * 100 - round(finger * 100)) > 1e-6 or finger < 0.3:
        raise SystemExit(f"{device}: a finger of {finger:g} um is under 0.3 um or no multiple of 10 nm")
    return round(finger, 3), length, fingers


def mos_unit(core, channel, x, device, count, fingers, nets=None):
    """One PCell of a transistor, its gate contact and its pins: the right edge it takes, and its height."""
    kind, drain, gate, source, _body, *_ = MOS[device]
    finger, length, fingers = finger_width(device, count, fingers)
    if nets:
        drain = gate = source = nets
    cell = core.pcell("pmosHV" if kind == "p" else "nmosHV", w=micron(finger * fingers), l=micron(length), ng=str(fingers))
    core.place(cell, x, 0)
    pitch = length + 0.38
    right = x + fingers * pitch + 0.3
    strapped = device in OUTPUT_PAIR
    stub = FINGER_STUB if strapped else TRACK

    # SOURCE AND DRAIN
    if strapped:
        rows = [snap(0.25 + 0.41 * n) for n in range(int((finger - 0.5) / 0.41) + 1)]
    else:
        rows = [snap(max(finger / 2, finger - 0.25))]
    for strip in range(fingers + 1):
        strip_x = x + 0.15 + strip * pitch
        net = source if strip % 2 == 0 else drain
        # at least 0.09 um2 of Metal1 on the narrowest fingers
        core.box("Metal1", strip_x - 0.105, min(rows[0] - 0.145, rows[-1] - 0.305), strip_x + 0.105, rows[-1] + 0.145)
        for row in rows:
            core.square("Via1", strip_x, row, VIA)
        core.pin(channel, net, strip_x, rows[0], width=stub, strapped=strapped)

    # GATE
    # Fingers join in a poly bar above the active; the contact sits right of it.
    contact_x = right - 0.15 + stub / 2 + 0.45
    for finger_index in range(fingers):
        poly_x = x + 0.34 + finger_index * pitch
        core.box("GatPoly", poly_x, finger, poly_x + length, finger + 0.5)
    core.box("GatPoly", x + 0.34, finger + 0.2, contact_x + 0.15, finger + 0.5)
    core.square("Cont", contact_x, finger + 0.35, 0.16)
    core.box("Metal1", contact_x - 0.15, finger + 0.2, contact_x + 0.15, finger + 0.5)
    core.square("Via1", contact_x, finger + 0.35, VIA)
    core.pin(channel, gate, contact_x, finger + 0.35)
    return contact_x + 0.15, finger + 0.5


def resistor_unit(core, channel, x, device):
    first, second, width, length = RESISTORS[device]
    cell = core.pcell("rppd", w=micron(width), l=micron(length), b="0")
    # Turned a quarter, the body lies along the row with one contact at each end.
    core.place(cell, x + 0.43 + length, 0, 1)
    for net, end_x in ((first, x + 0.15), (second, x + 0.71 + length)):
        core.square("Via1", end_x, width / 2, VIA)
        core.pin(channel, net, end_x, width / 2)
    return x + length + 1.3, width + 0.2


def well_taps(core, channel, kind, body, left, right, bottom, top):
    """Tie strips below and above a group, under its well or in the substrate, and the group's well."""
    for y in (bottom, top):
        core.box("Activ", left, y, right, y + 0.6)
        core.box("Metal1", left, y + 0.1, right, y + 0.5)
        count = int((right - left - 0.38) / 0.36)
        for n in range(count + 1):
            core.square("Cont", left + 0.23 + n * 0.36, y + 0.3, 0.16)
        if kind == "n":
            core.box("pSD", left - 0.1, y - 0.1, right + 0.1, y + 0.7)
    core.square("Via1", left + 0.25, top + 0.3, VIA)
    core.pin(channel, body, left + 0.25, top + 0.3)
    if kind == "p":
        core.box("NWell", left - 0.7, bottom - 0.7, right + 0.7, top + 1.3)
    core.box("ThickGateOx", left - 0.7, bottom - 0.7, right + 0.7, top + 1.3)


def draw_row(core, channel, groups):
    """A row of groups with its active regions from y = 0: its height up to the channel, and its right edge."""
    x, spans, heights = 0.0, [], [0.0]
    for body, members in groups:
        left = x
        x += 1.2
        for member in members:
            if isinstance(member, str):
                x, height = resistor_unit(core, channel, x, member)
            elif member[0] == "dummy":
                _, unit, net = member
                x, height = mos_unit(core, channel, x, *unit, nets=net)
            else:
                x, height = mos_unit(core, channel, x, *member)
            heights.append(height)
            x += 0.9
        spans.append((body, members, left, x))
        x += 4.0
    top = max(heights) + 0.6
    for body, members, left, right in spans:
        if body is None:
            continue
        kinds = {MOS[member[1][0] if member[0] == "dummy" else member[0]][0] for member in members}
        (kind,) = kinds
        well_taps(core, channel, kind, body, left, right - 0.3, -1.6, top)
    return top + 1.4, x - 4.0


def build(assigned=None):
    """The rows and their channels; assigned gives each capacitor the channel that its plates join.
    Returns the core and each row's bottom, channel top and right edge."""
    core, y, rows = Core(), 0.0, []
    for index, (_name, groups) in enumerate(ROWS):
        core.dy = y + 2.6
        height, right = draw_row(core, index, groups)
        core.dy = 0.0
        above = {net for device, channel in (assigned or {}).items() if channel == index for net in CAPACITORS[device][:2]}
        top = route_channel(core, index, y + 2.6 + height, above)
        rows.append((y, top, right))
        y = top
    return core, rows


def stack_caps(rows):
    """Capacitors one above another from the bottom, each just right of the rows beside it and
    joined to the nearest channel: {device: (channel, x, y)}. A capacitor that would only just
    reach down beside a wider row is lifted clear of it."""

    def right_of(y, length):
        return max((right for bottom, top, right in rows if bottom < y + length + 0.6 and top > y - 3.2), default=0.0)

    placed, y = {}, 1.0
    for device in CAPS:
        length = CAPACITORS[device][3]
        y += CAP_SPACE.get(device, 0.0)
        lifts = [top + 3.2 for _bottom, top, _right in rows if y < top + 3.2 <= y + CAP_LIFT]
        y = min([y] + lifts, key=lambda start: (right_of(start, length), start))
        channel = min(range(len(rows)), key=lambda index: abs(rows[index][1] - 1.0 - (y - 2.0)))
        placed[device] = (channel, right_of(y, length) + 5.0, y)
        y += length + 0.6 + 1.4 + 3.2
    return placed


def draw_caps(core, placed):
    """Each plate reaches its capacitor's channel in Metal4, at an x of its own."""
    for index, (device, (channel, x, bottom)) in enumerate(placed.items()):
        top_net, bottom_net, width, length = CAPACITORS[device]
        core.place(core.pcell("cmim", w=micron(width), l=micron(length)), x, bottom)
        # bottom plate
        plate = x + 1.0 + 0.8 * index
        core.square("Via4", plate, bottom - 0.35, VIA)
        core.pin(channel, bottom_net, plate, bottom - 0.35, "Metal4")
        # top plate, down through TopMetal1 to an island of Metal5 below the plate
        tab = x + width - 2.0 - 0.8 * index
        # TopMetal1 covers the whole MIM with 0.6 um to spare, so no edge of it lies near the
        # MIM's edge (MIM.e), and runs on down to the via.
        core.box("TopMetal1", x - 0.6, bottom - 2.7, x + width + 0.6, bottom + length + 0.6)
        core.box("Metal5", tab - 0.5, bottom - 1.6, tab + 0.5, bottom - 3.2)
        core.square("TopVia1", tab, bottom - 2.0, 0.42)
        core.square("Via4", tab, bottom - 2.9, VIA)
        core.pin(channel, top_net, tab, bottom - 2.9, "Metal4")
        if device in SHIELDED:
            # Metal4 on the top plate's net under the bottom plate, in strips of at most 9 um
            # (Slt.c) joined along the bottom through the top plate's via
            core.box("Metal4", plate + 0.9, bottom - 3.045, tab + 0.1, bottom - 2.6)
            left = plate + 0.9
            while left < tab + 0.1:
                core.box("Metal4", left, bottom - 2.6, min(left + 9.0, tab + 0.1), bottom + length)
                left += 10.2
        if device in SCREENED:
            # The bottom plate's Metal5 reaches up under a strip of TopMetal1, 1.7 um (TM1.b) above the
            # top plate's cover.
            top = bottom + length + 0.6
            core.box("Metal5", x - 0.6, top, x + width + 0.6, top + 4.0)
            core.box("TopMetal1", x - 0.6, top + 1.7, x + width + 0.6, top + 3.7)
            for n in range(int((width - 1.0) / 2.0) + 1):
                core.square("TopVia1", x + 0.5 + n * 2.0, top + 2.7, 0.42)


def draw():
    # A first pass finds where the rows lie, so each capacitor can join the channel nearest it.
    _first, rows = build()
    placed = stack_caps(rows)
    core, _rows = build({device: channel for device, (channel, _x, _y) in placed.items()})
    draw_caps(core, placed)
    connect(core)
    return core


def route_channel(core, channel, y, above=()):
    """Tracks of Metal3 above a row, one a net, with room for the nets that drop in from above."""
    pins = [pin for pin in core.pins if pin[0] == channel]
    nets = sorted({pin[1] for pin in pins} | set(above),
                  key=lambda net: (net not in STRAPPED, net in GUARDS, GUARDS.get(net, ""), net))
    y += 0.6
    below = None  # the shield track just below, while the last track drawn is one
    for net in nets:
        width = STRAP if net in STRAPPED and any(pin[6] for pin in pins if pin[1] == net) else TRACK
        supply = GUARDS.get(net)
        if supply and not (below and below[1] == supply):
            below = [channel, supply, y + TRACK / 2, []]
            core.shields.append(below)
            y += TRACK + TRACK_SPACE
        if supply:
            below[3].append(net)
        core.tracks[channel, net] = (y + width / 2, width)
        y += width + (1.0 if width > TRACK else TRACK_SPACE)
        below = None
        if supply:
            below = [channel, supply, y + TRACK / 2, [net]]
            core.shields.append(below)
            y += TRACK + TRACK_SPACE
    return y + 1.0


def connect(core):
    spans = defaultdict(list)
    for channel, net, x, y, layer, width, strapped in core.pins:
        track_y, track_width = core.tracks[channel, net]
        strapped = strapped and track_width > TRACK
        spans[channel, net].append(x)
        if layer == "Metal2":
            top = track_y + (track_width / 2 if strapped else VIA / 2 + 0.05)
            core.box("Metal2", x - width / 2, y - VIA / 2 - 0.05, x + width / 2, top)
            if strapped:
                count = int((track_width - 0.3) / 0.41) + 1
                for n in range(count):
                    core.square("Via2", x, track_y - track_width / 2 + 0.25 + n * 0.41, VIA)
            else:
                core.square("Via2", x, track_y, VIA)
        else:
            # at least 0.144 um2 of Metal4 where a plate lies just beside its track
            reach = max(VIA / 2 + 0.05, 0.4 - abs(y - track_y) / 2)
            core.box("Metal4", x - width / 2, min(y, track_y) - reach, x + width / 2, max(y, track_y) + reach)
            core.square("Via3", x, track_y, VIA)

    # SPINE
    # Nets in more than one channel meet in Metal4 columns left of the rows, and every supply
    # that shields a net has one. A supply's second column holds only its shield tracks.
    channels = defaultdict(set)
    for channel, net in core.tracks:
        channels[net].add(channel)
    for channel, supply, _y, _guarded in core.shields:
        channels[supply].add(channel)
    spined = [net for net in SPINE_END if len(channels[net]) > 1 or net in GUARDS.values()]
    spined = sorted(net for net in channels if len(channels[net]) > 1 and net not in SPINE_END) + spined
    column, columns = -1.7, defaultdict(list)
    for net in spined:
        half = 0.2 if net in SUPPLIES else 0.1
        column -= half + COLUMN_SPACE
        ys = [y for _channel, supply, y, _guarded in core.shields if supply == net]
        if not columns[net]:
            ys += [core.tracks[channel, net][0] for channel in channels[net] if (channel, net) in core.tracks]
            for channel in channels[net]:
                if (channel, net) in core.tracks:
                    spans[channel, net].append(column)
        columns[net].append(column)
        core.box("Metal4", column - half, min(ys) - 0.145, column + half, max(ys) + 0.145)
        for y in ys:
            core.square("Via3", column, y, VIA)
        column -= half
    for channel, supply, y, guarded in core.shields:
        right = max(max(spans[channel, net]) for net in guarded)
        core.box("Metal3", min(columns[supply]) - 0.25, y - TRACK / 2, right + 0.5, y + TRACK / 2)
    for (channel, net), xs in spans.items():
        track_y, width = core.tracks[channel, net]
        core.box("Metal3", min(xs) - 0.25, track_y - width / 2, max(max(xs), min(xs) + 0.5) + 0.25, track_y + width / 2)

    # LABELS
    labelled = {net: net for net in PORTS} | PROBED
    for net, text in labelled.items():
        found = [(channel, net) for channel, found_net in core.tracks if found_net == net]
        if not found:
            raise SystemExit(f"nothing is drawn on the net {net}")
        track_y, _ = core.tracks[found[0]]
        left = min(spans[found[0]])
        core.top.shapes(core.layers["Metal3.label"]).insert(db.DText(text, snap(left + 0.1), snap(track_y)))


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    core = draw()
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    core.layout.write(output)
    box = core.top.dbbox()
    print(f"{output}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
