import math

import gdstk

from primitives import Drawing as Primitives, devices, main, snap

CELL = "addit_detector"

# device sizes in um, as in spice/addit_detector.spice
SIZES = {
    "xmpb": ("pmos", 8, 0.45, 2),
    "xmnb": ("nmos", 4, 0.45, 1),
    "xmpe": ("pmos", 16, 0.45, 2),
    "xmne": ("nmos", 8, 0.45, 2),
    "xmnref": ("nmos", 40, 1, 2),
    "xmnp": ("nmos", 40, 1, 2),
    "xswp": ("nmos", 10, 0.45, 2),
    "xmpref": ("pmos", 30, 0.5, 1),
    "xpup": ("pmos", 2, 0.45, 1),
    "xmpin": ("pmos", 60, 0.5, 2),
    "xmpc": ("pmos", 60, 0.5, 2),
    "xmpo": ("pmos", 30, 0.5, 1),
    "xmpb1": ("pmos", 30, 0.5, 1),
    "xmsp": ("nmos", 80, 1, 2),
    "xmsn": ("nmos", 80, 1, 2),
    "xmsr": ("nmos", 320, 1, 4),
    "xswsp": ("nmos", 20, 0.45, 2),
    "xswsn": ("nmos", 20, 0.45, 2),
    "xswsr": ("nmos", 40, 0.45, 4),
    "xqbias": ("npn", 4),
    "xqdp1": ("npn", 2),
    "xqdp2": ("npn", 2),
    "xqdn1": ("npn", 2),
    "xqdn2": ("npn", 2),
    "xqr1": ("npn", 1),
    "xqr2": ("npn", 1),
    "xrbias": ("rppd", 1, 13),
    "xrbp": ("rhigh", 0.5, 1.8),
    "xrbn": ("rhigh", 0.5, 1.8),
    "xrbr": ("rhigh", 0.5, 1.8),
    "xrep": ("rppd", 1, 1.14),
    "xren": ("rppd", 1, 1.14),
    "xrhigh": ("rhigh", 12, 0.5),
    "xr2": ("rppd", 1, 1.59),
    "xr1": ("rppd", 1, 1.31),
    "xrf2": ("rppd", 1, 1.0),
    "xrf1": ("rppd", 1, 1.0),
    "xcbias": ("cmim", 7),
    "xcsp": ("cmim", 5.2),
    "xcsn": ("cmim", 5.2),
    "xctp": ("cmim", 4.3),
    "xctn": ("cmim", 4.3),
    "xctr": ("cmim", 7.4),
    "xchp": ("cmim", 14),
    "xchn": ("cmim", 14),
    "xc2": ("cmim", 11),
    "xc1": ("cmim", 15),
    "xcf2": ("cmim", 9.5),
    "xcf1": ("cmim", 9.5),
}

# terminals in schematic order
NETS = {
    "xmpb": ("ENB", "EN", "VDD"),
    "xmnb": ("ENB", "EN", "VSS"),
    "xmpe": ("enable", "ENB", "VDD"),
    "xmne": ("enable", "ENB", "VSS"),
    "xmnref": ("IREF", "IREF", "VSS"),
    "xmnp": ("pdrain", "IREF", "VSS"),
    "xswp": ("pgate", "enable", "pdrain"),
    "xmpref": ("pgate", "pgate", "VDD"),
    "xpup": ("pgate", "enable", "VDD"),
    "xmpin": ("IBIN", "pgate", "VDD"),
    "xmpc": ("IBC", "pgate", "VDD"),
    "xmpo": ("IBO", "pgate", "VDD"),
    "xmpb1": ("bias_top", "pgate", "VDD"),
    "xmsp": ("sinkp", "IREF", "VSS"),
    "xmsn": ("sinkn", "IREF", "VSS"),
    "xmsr": ("sinkr", "IREF", "VSS"),
    "xswsp": ("holdp", "enable", "sinkp"),
    "xswsn": ("holdn", "enable", "sinkn"),
    "xswsr": ("repemit", "enable", "sinkr"),
    "xqbias": ("bias_mid", "bias_mid", "VSS"),
    "xqdp1": ("detcol", "basep", "holdp"),
    "xqdp2": ("detcol", "basep", "holdp"),
    "xqdn1": ("detcol", "basen", "holdn"),
    "xqdn2": ("detcol", "basen", "holdn"),
    "xqr1": ("repcol", "baser", "repemit"),
    "xqr2": ("repcol", "baser", "repemit"),
    "xrbias": ("bias_top", "bias_mid"),
    "xrbp": ("bias_top", "basep"),
    "xrbn": ("bias_top", "basen"),
    "xrbr": ("bias_top", "baser"),
    "xrep": ("holdp", "remid"),
    "xren": ("holdn", "remid"),
    "xrhigh": ("remid", "repemit"),
    "xr2": ("VDD", "detcol"),
    "xr1": ("VDD", "repcol"),
    "xrf2": ("detcol", "VB2"),
    "xrf1": ("repcol", "VB1"),
    "xcbias": ("bias_top", "VSS"),
    "xcsp": ("D1P", "basep"),
    "xcsn": ("D1N", "basen"),
    "xctp": ("basep", "VSS"),
    "xctn": ("basen", "VSS"),
    "xctr": ("baser", "VSS"),
    "xchp": ("holdp", "VSS"),
    "xchn": ("holdn", "VSS"),
    "xc2": ("VDD", "detcol"),
    "xc1": ("VDD", "repcol"),
    "xcf2": ("VB2", "VSS"),
    "xcf1": ("VB1", "VSS"),
}
TERMINALS = {"pmos": "dgs", "nmos": "dgs", "npn": "cbe", "rppd": "ab", "rhigh": "ab", "cmim": "tb"}

PORTS = "VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO".split()
PROBES = "basep basen baser holdp holdn repemit detcol repcol pgate enable".split()

M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA = {M1: (19, 0), M2: (29, 0), M3: (49, 0), M4: (66, 0)}
ABOVE = {M1: M2, M2: M3, M3: M4, M4: M5}
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO, TOPVIA1 = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0), (125, 0)
WIRE = 0.3
SPACE = {M2: 0.22, M3: 0.22, M4: 0.22}
BUILDER = {"pmos": "mos", "nmos": "mos", "npn": "npn", "rppd": "res", "rhigh": "res", "cmim": "cmim"}


# kit device cells

def make_cells(scratch):
    calls = {}
    for name, size in SIZES.items():
        kind = size[0]
        if kind == "npn" and size[1] == 1:
            calls["detector_npn1"] = ("npn13G2_fixed", {})
        elif kind in ("pmos", "nmos"):
            calls[name + "_dev"] = (kind + "HV", {"w": f"{size[1]}u", "l": f"{size[2]}u", "ng": str(size[3])})
        elif kind == "npn":
            calls[name + "_dev"] = ("npn13G2", {"Nx": size[1]})
        elif kind == "cmim":
            calls[name + "_dev"] = ("cmim", {"w": f"{size[1]}u", "l": f"{size[1]}u"})
        else:
            calls[name + "_dev"] = (kind, {"w": f"{size[1]}u", "l": f"{size[2]}u", "b": "0"})
    return devices(calls, scratch)


# placed devices

class Device:
    def __init__(self, name, x, y, mode="R0"):
        self.name, self.x, self.y, self.mode = name, x, y, mode
        self.size = SIZES[name]
        self.kind = self.size[0]
        self.extras = []
        self.pins = {}
        getattr(self, "build_" + BUILDER[self.kind])()

    def at(self, x, y):
        if self.mode == "T":
            return self.x + y, self.y + x
        if self.mode == "MX":
            return self.x + x, self.y - y
        return self.x + x, self.y + y

    def reference(self, cells):
        cell = cells["detector_npn1" if self.size[:2] == ("npn", 1) else self.name + "_dev"]
        if self.mode == "T":
            return gdstk.Reference(cell, (self.x, self.y), rotation=math.pi / 2, x_reflection=True)
        if self.mode == "MX":
            return gdstk.Reference(cell, (self.x, self.y), x_reflection=True)
        return gdstk.Reference(cell, (self.x, self.y))

    def box(self, layer, x0, y0, x1, y1):
        self.extras.append((layer, x0, y0, x1, y1))

    def pin(self, terminal, layer, x0, y0, x1, y1):
        self.pins[terminal] = (layer, x0, y0, x1, y1)

    def point(self, terminal, t=0.5):
        layer, x0, y0, x1, y1 = self.pins[terminal]
        margin = 0.2
        if max(x1 - x0, y1 - y0) < 2 * margin:
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
        elif x1 - x0 >= y1 - y0:
            x = x0 + margin + t * max(x1 - x0 - 2 * margin, 0)
            y = (y0 + y1) / 2
        else:
            x = (x0 + x1) / 2
            y = y0 + margin + t * max(y1 - y0 - 2 * margin, 0)
        gx, gy = self.at(x, y)
        return layer, snap(gx), snap(gy)

    def shapes(self):
        for layer, x0, y0, x1, y1 in self.extras:
            ax, ay = self.at(x0, y0)
            bx, by = self.at(x1, y1)
            yield layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def pin_shapes(self):
        for terminal, (layer, x0, y0, x1, y1) in self.pins.items():
            ax, ay = self.at(x0, y0)
            bx, by = self.at(x1, y1)
            yield terminal, layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    # hv mos: fingers along y, gates joined by a contacted poly bar above the active
    def build_mos(self):
        _, w, l, ng = self.size
        pitch = l + 0.38
        top = w / ng
        width = ng * pitch + 0.30
        gates = [0.34 + j * pitch for j in range(ng)]
        strips = [0.15 + i * pitch for i in range(ng + 1)]
        for g in gates:
            self.box(GATPOLY, g, top, g + l, top + 0.50)
            self.box(CONT, g + l / 2 - 0.08, top + 0.27, g + l / 2 + 0.08, top + 0.43)
        self.box(GATPOLY, gates[0], top + 0.20, gates[-1] + l, top + 0.50)
        bar0 = min(gates[0] + l / 2 - 0.13, (gates[0] + gates[-1] + l) / 2 - 0.30)
        bar1 = max(gates[-1] + l / 2 + 0.13, (gates[0] + gates[-1] + l) / 2 + 0.30)
        self.box(M1, bar0, top + 0.22, bar1, top + 0.48)
        self.pin("g", M1, bar0, top + 0.22, bar1, top + 0.48)
        # p+ poly under the gate contacts too
        if self.kind == "pmos":
            self.box(PSD, -0.18, top, width + 0.18, top + 0.60)
        for terminal, chosen, yc in (("s", strips[0::2], top - 0.30), ("d", strips[1::2], 0.30)):
            for x in chosen:
                self.box(M1, x - 0.105, yc - 0.145, x + 0.105, yc + 0.145)
                self.box(VIA[M1], x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
            x0, x1 = chosen[0] - 0.155, chosen[-1] + 0.155
            if x1 - x0 < 0.6:
                x0, x1 = (x0 + x1) / 2 - 0.3, (x0 + x1) / 2 + 0.3
            # upright devices get longer straps, so that source, gate and drain leave on separate columns
            if self.mode != "T":
                x0, x1 = (x0 - 0.8, x1) if terminal == "s" else (x0, x1 + 0.8)
            self.box(M2, x0, yc - 0.145, x1, yc + 0.145)
            self.pin(terminal, M2, x0, yc - 0.145, x1, yc + 0.145)

    # npn: collector and base brought out on Metal1 stubs above and below the device
    def build_npn(self):
        nx = self.size[1]
        span = 1.85 * (nx - 1)
        self.pin("c", M1, -0.6, 4.05, -0.6, 4.05)
        self.box(M1, -0.75, 1.10, -0.45, 4.25)
        self.pin("b", M1, 0.6 + span, -3.75, 0.6 + span, -3.75)
        self.box(M1, 0.45 + span, -3.95, 0.75 + span, -1.10)
        self.pin("e", M2, -0.5, 0, span + 0.5, 0)

    def build_res(self):
        _, w, l = self.size
        self.pin("a", M1, w / 2, -0.28, w / 2, -0.28)
        self.pin("b", M1, w / 2, l + 0.28, w / 2, l + 0.28)

    # mim: top plate strapped up to a stack above, bottom plate extended down to a stack below
    def build_cmim(self):
        w = self.size[1]
        shift = CAP_SHIFT.get(self.name, -w / 4)
        xt, xb = snap(w / 2 + shift), snap(w / 2 - shift)
        yt, yb = w + 1.25, -1.5
        self.box(TM1, xt - 0.82, w - 1.0, xt + 0.82, yt + 0.63)
        self.box(TOPVIA1, xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
        self.box(M5, xt - 0.35, yt - 0.35, xt + 0.35, yt + 0.35)
        self.box(M5, xb - 0.35, yb - 0.35, xb + 0.35, -0.5)
        for x, y in ((xt, yt), (xb, yb)):
            for layer in (M3, M4):
                self.box(layer, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
                for dx in (-0.205, 0.205):
                    for dy in (-0.205, 0.205):
                        self.box(VIA[layer], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
        self.pin("t", M3, xt, yt, xt, yt)
        self.pin("b", M3, xb, yb, xb, yb)


# floorplan: pmos rows at the bottom, nmos rows, resistors, followers, capacitors on top

PLACE = [
    # pmos, one nwell
    ("xmpin", -31.5, 0.0, "T"), ("xmpc", 3.1, 0.0, "T"),
    ("xmpref", -32.8, 3.6, "T"), ("xmpo", 1.8, 3.6, "T"),
    ("xmpb1", -30.2, 6.3, "T"), ("xmpe", 4.4, 6.3, "T"), ("xmpb", 13.4, 6.3, "T"), ("xpup", 18.9, 6.3, "T"),
    # nmos
    ("xmsr", -40.6, 14.0, "T"),
    ("xmsp", -41.2, 21.6, "T"), ("xmsn", 1.0, 21.6, "T"),
    ("xmnref", -38.8, 31.0, "T"), ("xmnp", 18.0, 31.0, "T"),
    ("xswp", -17.5, 31.0, "R0"), ("xmnb", -14.0, 31.0, "R0"), ("xswsr", -10.0, 41.0, "MX"),
    ("xswsp", -4.8, 41.0, "MX"), ("xswsn", 2.84, 41.0, "MX"), ("xmne", 7.5, 31.0, "R0"),
    # resistors
    ("xrf2", -20.5, 50.0, "MX"), ("xr2", -17.5, 48.0, "R0"), ("xr1", -14.5, 48.0, "R0"),
    ("xrf1", -11.5, 50.0, "MX"),
    ("xrep", -6.5, 48.0, "R0"), ("xrbp", -3.25, 48.0, "R0"), ("xrbr", -0.25, 48.0, "R0"),
    ("xrbn", 2.75, 48.0, "R0"), ("xren", 5.5, 48.0, "R0"), ("xrhigh", 12.0, 51.5, "R0"),
    ("xrbias", 10.0, 48.5, "T"),
    # followers and replica, common centroid about x = 0
    ("xqdp1", -21.95, 63.0, "R0"), ("xqdn1", -12.8, 63.0, "R0"), ("xqr1", -3.65, 63.0, "R0"),
    ("xqr2", 3.65, 63.0, "R0"), ("xqdn2", 10.95, 63.0, "R0"), ("xqdp2", 20.1, 63.0, "R0"),
    ("xqbias", 29.5, 63.0, "R0"),
    # capacitors, mirror pairs about x = 0
    ("xcsp", -36.2, 74.0, "R0"), ("xctp", -28.3, 74.0, "R0"), ("xchp", -20.4, 74.0, "R0"),
    ("xctr", -3.7, 74.0, "R0"),
    ("xchn", 6.4, 74.0, "R0"), ("xctn", 24.0, 74.0, "R0"), ("xcsn", 31.0, 74.0, "R0"),
    ("xcf2", -31.4, 93.0, "R0"), ("xc2", -19.2, 93.0, "R0"), ("xc1", -5.5, 93.0, "R0"),
    ("xcf1", 12.2, 93.0, "R0"), ("xcbias", 24.4, 93.0, "R0"),
]
CAP_SHIFT = {"xchn": 3.5, "xctn": 0.85, "xcsp": -0.5, "xcsn": 0.5}

# metal4 trunks of each net, with the x of the metal3 riser that joins them
# every pin climbs a via stack to metal3 and runs straight up or down to its nearest trunk
ROUTES = {
    "IBIN": ([-2.9], None), "IBC": ([-2.9], None), "IBO": ([-3.55], None),
    "VDD": ([-4.2, 46.6, 110.3], -43.6),
    "pgate": ([-4.85], None),
    "ENB": ([10.0], None), "EN": ([10.65], None),
    "IREF": ([25.6], None), "VSS": ([26.25, 70.6, 90.4], 43.6),
    "sinkr": ([26.9], None), "sinkp": ([27.55], None), "sinkn": ([28.2], None),
    "pdrain": ([28.85], None), "enable": ([29.5], None),
    "VB2": ([42.7], None), "VB1": ([43.35], None),
    "repemit": ([53.3], None), "remid": ([50.3], None), "holdn": ([44.65, 69.95], 24.0), "holdp": ([45.3, 69.3], -24.0),
    "bias_top": ([45.95], None),
    "detcol": ([56.3, 68.0], -17.9), "repcol": ([56.9, 68.65], -8.5),
    "bias_mid": ([56.3], None),
    "basep": ([57.6], None), "basen": ([58.25], None), "baser": ([58.9], None),
    "D1P": ([85.0], None), "D1N": ([85.0], None),
}
PIN_T = {}
for name in ("xswp", "xmnb", "xmne", "xswsr", "xswsp", "xswsn"):
    PIN_T[name + ".s"], PIN_T[name + ".d"] = 0.0, 1.0
PIN_T["xswp.s"], PIN_T["xswsr.d"] = 0.2, 0.75

# the block has a single substrate tie
# the nwell gets three ties, because LU.a wants every p+ diffusion within 20 um of one
PTAP = (-0.5, 33.0)
NTAPS = [(-22.5, -2.1), (0.6, -2.1), (22.0, -2.1)]


class Drawing(Primitives):
    def __init__(self, cell):
        super().__init__(cell)
        self.wires = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        super().rect(layer, x0, y0, x1, y1)
        if net is not None and layer in SPACE:
            self.wires.append((layer, x0, y0, x1, y1, net))

    def via(self, lower, x, y, net):
        self.rect(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if lower != M1:
            self.rect(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self.rect(ABOVE[lower], x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    # spacing between nets on metal2 to metal4
    def check(self):
        problems = []
        wires = sorted(self.wires, key=lambda wire: wire[1])
        for i, (layer, x0, y0, x1, y1, net) in enumerate(wires):
            gap = SPACE[layer]
            for other in wires[i + 1:]:
                if other[1] >= x1 + gap:
                    break
                if other[0] != layer:
                    continue
                dx = max(other[1] - x1, x0 - other[3], 0)
                dy = max(other[2] - y1, y0 - other[4], 0)
                if other[5] == net and dx == 0 and dy == 0:
                    continue
                if dx * dx + dy * dy < gap * gap - 1e-6:
                    problems.append(f"{layer} {net} ({x0:.2f},{y0:.2f},{x1:.2f},{y1:.2f}) near {other[5]} "
                                    f"({other[1]:.2f},{other[2]:.2f},{other[3]:.2f},{other[4]:.2f})")
        return problems


def connect(drawing, devices):
    columns = {}
    extra_pins = {"VSS": [(M1, PTAP[0] + 0.5, PTAP[1] + 0.5)], "VDD": [(M1, x + 0.5, y + 0.5) for x, y in NTAPS]}
    for device in devices.values():
        for index, terminal in enumerate(TERMINALS[device.kind]):
            key = f"{device.name}.{terminal}"
            columns.setdefault(NETS[device.name][index], []).append(
                (key,) + device.point(terminal, PIN_T.get(key, 0.5)))
    for net, points in extra_pins.items():
        columns[net] += [(net + ".tap",) + point for point in points]
    for net, pins in columns.items():
        trunks, riser = ROUTES[net]
        spans = {y: [] for y in trunks}
        for key, layer, x, y in pins:
            trunk = min(trunks, key=lambda t: abs(t - y))
            spans[trunk].append(x)
            if layer == M1:
                drawing.via(M1, x, y, net)
            if layer in (M1, M2):
                drawing.via(M2, x, y, net)
            low, high = min(y, trunk), max(y, trunk)
            if high - low < 0.3:
                high = low + 0.3
            drawing.rect(M3, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2, net)
            drawing.via(M3, x, trunk, net)
        if riser is not None:
            drawing.rect(M3, riser - WIRE / 2, min(trunks) - WIRE / 2, riser + WIRE / 2, max(trunks) + WIRE / 2, net)
            for trunk in trunks:
                drawing.via(M3, riser, trunk, net)
                spans[trunk].append(riser)
        for trunk, xs in spans.items():
            if max(xs) - min(xs) < 0.5:
                xs.append(min(xs) + 0.5)
            drawing.rect(M4, min(xs) - WIRE / 2, trunk - WIRE / 2, max(xs) + WIRE / 2, trunk + WIRE / 2, net)
        if net in PORTS or net in PROBES:
            x, y = min(spans[trunks[0]]), trunks[0]
            drawing.cell.add(gdstk.rectangle((snap(x - 0.15), snap(y - 0.15)), (snap(x + 0.15), snap(y + 0.15)),
                                             layer=M4[0], datatype=2))
            drawing.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=M4[0], texttype=25))


def build(scratch):
    cells = make_cells(scratch)
    top = gdstk.Cell(CELL)
    drawing = Drawing(top)

    devices = {name: Device(name, x, y, mode) for name, x, y, mode in PLACE}
    for device in devices.values():
        top.add(device.reference(cells))
        for layer, x0, y0, x1, y1 in device.shapes():
            drawing.rect(layer, x0, y0, x1, y1)
        for terminal, layer, x0, y0, x1, y1 in device.pin_shapes():
            net = NETS[device.name][TERMINALS[device.kind].index(terminal)]
            if layer in SPACE:
                drawing.wires.append((layer, x0, y0, x1, y1, net))

    # wells and thick oxide
    for kind in ("pmos", "nmos"):
        corners = [device.at(*corner) for device in devices.values() if device.kind == kind
                   for corner in cells[device.name + "_dev"].bounding_box()]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        drawing.rect(TGO, min(xs), min(ys), max(xs), max(ys))
        if kind == "pmos":
            drawing.rect(NWELL, min(xs), min(y for _, y in NTAPS) - 0.24, max(xs), max(ys))
    drawing.tap(*PTAP)
    for x, y in NTAPS:
        drawing.tap(x, y, well=True)

    connect(drawing, devices)
    return top, drawing.check()


if __name__ == "__main__":
    main(CELL, build)
