import gdstk

from primitives import M1, M2, M3, M4, SPACE, TERMINALS, Device, WiredDrawing as Drawing, device_calls, devices, main, snap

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
    "xmpin": ("pmos", 70, 0.5, 2),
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

PORTS = "VDD VSS D1P D1N IREF EN ENB VB1 VB2 IBIN IBC IBO".split()
PROBES = "basep basen baser holdp holdn repemit detcol repcol pgate enable".split()

WIRE = 0.3


# kit device cells

def make_cells(scratch):
    return devices(device_calls(SIZES, "detector_npn1"), scratch)


# placed devices

def place(name, x, y, mode="R0"):
    size = SIZES[name]
    return Device(name, size, x, y, mode, cell="detector_npn1" if size[:2] == ("npn", 1) else None,
                  shift=CAP_SHIFT.get(name))


# floorplan: pmos rows at the bottom, nmos rows, resistors, followers, capacitors on top

PLACE = [
    # pmos, one nwell
    ("xmpin", -36.5, 0.0, "T"), ("xmpc", 3.1, 0.0, "T"),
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

# substrate ties, one beside the switches and a strip between the sink rows and the mirror row
# the strip keeps every part of N+ Activ within 13.2 um of a tie, where LU.b allows 20 um. It lies
# inside the nmos thick oxide (TGO.a), and its VSS leaves at the right end, clear of the device columns.
# the nwell gets three ties, because LU.a wants every p+ diffusion within 20 um of one
PTAPS = [(-41.4, 27.2, 82.6), (-0.5, 33.0, 1)]
NTAPS = [(-22.5, -2.1), (0.6, -2.1), (22.0, -2.1)]


def connect(drawing, devices):
    columns = {}
    extra_pins = {"VSS": [(M1, x + width - 0.5, y + 0.5) for x, y, width in PTAPS],
                  "VDD": [(M1, x + 0.5, y + 0.5) for x, y in NTAPS]}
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

    devices = {name: place(name, x, y, mode) for name, x, y, mode in PLACE}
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
                   for corner in cells[device.cell].bounding_box()]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        drawing.rect("ThickGateOx", min(xs), min(ys), max(xs), max(ys))
        if kind == "pmos":
            drawing.rect("NWell", min(xs), min(y for _, y in NTAPS) - 0.24, max(xs), max(ys))
    for x, y, width in PTAPS:
        drawing.tap(x, y, width=width)
    for x, y in NTAPS:
        drawing.tap(x, y, well=True)

    connect(drawing, devices)
    return top, drawing.check()


if __name__ == "__main__":
    main(CELL, build)
