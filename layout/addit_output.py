import gdstk

from primitives import (M1, M2, M3, M4, M5, SPACE, TERMINALS, Device as KitDevice,
                        WiredDrawing as Drawing, box, device_calls, devices, main, npn_terminals, snap)

CELL = "addit_output"

# device sizes in um, as in spice/addit_output.spice
SIZES = {
    "pair": ("npn", 2),
    "xqr": ("npn", 4),
    "xqa": ("npn", 1),
    "xqb": ("npn", 1),
    "xrt": ("rppd", 20, 2.2),
    "xrr": ("rppd", 1, 3),
    "xrk": ("rhigh", 0.5, 7.7),
    "xrbp": ("rppd", 1, 1.65),
    "xrbn": ("rppd", 1, 1.65),
    "xpd": ("pmos", 24, 0.5, 2),
    "xpm": ("pmos", 132, 0.5, 11),
    "xmpoff": ("pmos", 1, 0.45, 1),
    "xminvp": ("pmos", 1, 0.45, 1),
    "xmoff": ("nmos", 1, 0.45, 1),
    "xminvn": ("nmos", 1, 0.45, 1),
    "xccp": ("cmim", 9),
    "xccn": ("cmim", 9),
    "xcmid": ("cmim", 2),
    "xcref": ("cmim", 10),
    "xcoutp": ("cmim", 7.6),
    "xcoutn": ("cmim", 7.6),
}

# terminals in schematic order, for the devices that the trunks connect
NETS = {
    "xqr": ("REF", "RBASE", "REPE"),
    "xqa": ("IBO", "IBO", "VSS"),
    "xqb": ("PGATE", "IBO", "VSS"),
    "xrr": ("REPE", "VSS"),
    "xrk": ("REF", "RBASE"),
    "xrbp": ("REF", "BP"),
    "xrbn": ("REF", "BN"),
    "xpd": ("PGATE", "PGATE", "VDD"),
    "xpm": ("REF", "PGATE", "VDD"),
    "xmpoff": ("PGATE", "ENL", "VDD"),
    "xminvp": ("ENL", "ENB", "VDD"),
    "xmoff": ("IBO", "ENB", "VSS"),
    "xminvn": ("ENL", "ENB", "VSS"),
    "xccp": ("C3P", "BP"),
    "xccn": ("C3N", "BN"),
    "xcmid": ("C3P", "C3N"),
    "xcref": ("REF", "VSS"),
    "xcoutp": ("OUTP", "VSS"),
    "xcoutn": ("OUTN", "VSS"),
}
PORTS = "VDD VSS C3P C3N OUTP OUTN BP BN IBO ENB".split()
PROBES = ["REF"]

WIRE = 0.3


def make_cells(scratch):
    return devices(device_calls(SIZES, "output_npn1"), scratch)


# placed devices

def Device(name, x, y, mode="R0"):
    size = SIZES[name]
    return KitDevice(name, size, x, y, mode, cell="output_npn1" if size[:2] == ("npn", 1) else None,
                     shift=CAP_SHIFT.get(name))


# floorplan
# the pair row sits at y = 0 with its collector tracks above, the tail resistor and the output
# capacitors above those; bases, coupling and bias run downwards from the row
PAIR = ["xq1a", "xq2a", "xq2b", "xq1b"]
PAIR_NETS = {"xq1": ("OUTP", "BP"), "xq2": ("OUTN", "BN")}
TRACK = 3.5
GAP = 2.0

PLACE = [
    # coupling, mirrored about the axis
    ("xccp", -21.0, -22.0, "R0"), ("xccn", 12.0, -22.0, "R0"), ("xcmid", -1.0, -17.0, "R0"),
    ("xrbp", -6.225, -24.0, "R0"), ("xrbn", 5.225, -24.0, "R0"),
    # replica and reference mirror
    ("xqa", -16.0, -34.0, "R0"), ("xqb", -9.3, -34.0, "R0"), ("xqr", 2.0, -34.0, "R0"),
    ("xrk", 13.0, -38.0, "R0"), ("xrr", 17.0, -38.0, "R0"),
    ("xcref", 22.0, -42.5, "R0"),
    # pmos row in one nwell
    ("xpd", -18.0, -58.0, "R0"), ("xpm", -12.0, -58.0, "R0"),
    ("xmpoff", 2.0, -58.0, "R0"), ("xminvp", 6.0, -58.0, "R0"),
    # nmos
    ("xmoff", 2.0, -66.0, "R0"), ("xminvn", 6.0, -66.0, "R0"),
]
CAP_SHIFT = {"xcoutp": 1.9}

# metal4 trunks of each net, with the x of the metal3 riser that joins them
ROUTES = {
    "BP": ([-7.0], None), "BN": ([-7.7], None),
    "C3P": ([-9.2], None), "C3N": ([-10.0], None),
    "REF": ([-27.2, -44.0], 24.5),
    "VSS": ([-28.3, -68.0], -24.0), "IBO": ([-29.0, -68.8], -20.5),
    "RBASE": ([-31.0], None), "REPE": ([-41.7], None),
    "PGATE": ([-45.0], None),
    "VDD": ([-61.0], None),
    "ENL": ([-62.0], None), "ENB": ([-63.0], None),
}
PIN_T = {"xpd.s": 0.0, "xpd.d": 1.0, "xpm.s": 0.1, "xpm.d": 0.9}

PTAP = (-12.0, -70.0)
NTAPS = [(-15.5, -61.5), (3.5, -61.5)]


def connect(drawing, devices, extra_pins):
    columns = {}
    for device in devices.values():
        for index, terminal in enumerate(TERMINALS[device.kind]):
            key = f"{device.name}.{terminal}"
            columns.setdefault(NETS[device.name][index], []).append(
                (key,) + device.point(terminal, PIN_T.get(key, 0.5)))
    for net, points in extra_pins.items():
        columns.setdefault(net, []).extend((net + ".extra",) + point for point in points)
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
            if not xs:
                continue
            if max(xs) - min(xs) < 0.5:
                xs.append(min(xs) + 0.5)
            drawing.rect(M4, min(xs) - WIRE / 2, trunk - WIRE / 2, max(xs) + WIRE / 2, trunk + WIRE / 2, net)
        if net in PORTS or net in PROBES:
            x, y = min(spans[trunks[0]]), trunks[0]
            drawing.cell.add(gdstk.rectangle((snap(x - 0.15), snap(y - 0.15)), (snap(x + 0.15), snap(y + 0.15)),
                                             layer=M4[0], datatype=2))
            drawing.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=M4[0], texttype=25))


def twisted_pair(draw, inner, outer, reach, gap, nets):
    """Two tracks that swap on the axis; net A runs inner on the left, net B stays in Metal2."""
    width = inner[1] - inner[0]
    jog0 = gap / 2
    jog1 = jog0 + width
    low, high = min(inner[0], outer[0]), max(inner[1], outer[1])
    a, b = nets
    draw.rect(M2, -reach, outer[0], jog1, outer[1], b)
    draw.rect(M2, jog0, low, jog1, high, b)
    draw.rect(M2, jog0, inner[0], reach, inner[1], b)
    landing = jog1 + gap
    draw.rect(M2, -reach, inner[0], -jog0, inner[1], a)
    draw.rect(M3, -jog1, low, -jog0, high, a)
    draw.rect(M3, -jog1, outer[0], landing + width, outer[1], a)
    draw.rect(M2, landing, outer[0], reach, outer[1], a)
    draw.vias("Via2", -jog1, inner[0], -jog0, inner[1])
    draw.vias("Via2", landing, outer[0], landing + width, outer[1])


def build(scratch):
    cells = make_cells(scratch)
    top = gdstk.Cell(CELL)
    draw = Drawing(top)

    # output pair in common centroid, A B B A
    unit = cells["pair_dev"]
    unit_box = box(unit)
    unit_width = unit_box[2] - unit_box[0]
    collector_bar, base_bar, emitter_bar = npn_terminals(unit)
    row_left = -len(PAIR) / 2 * unit_width
    inner = (unit_box[3] + 0.8, unit_box[3] + 0.8 + TRACK)
    outer = (inner[1] + GAP, inner[1] + GAP + TRACK)
    centres = []
    base_pins = {"BP": [], "BN": []}
    for index, name in enumerate(PAIR):
        origin = row_left + index * unit_width - unit_box[0]
        top.add(gdstk.Reference(unit, (snap(origin), 0)))
        centre = origin + (collector_bar[0] + collector_bar[2]) / 2
        centres.append(centre)
        collector, base = PAIR_NETS[name[:3]]
        band = inner if (collector == "OUTP") == (centre < 0) else outer
        draw.rect(M1, centre - 1.0, collector_bar[1], centre + 1.0, band[1])
        draw.vias("Via1", centre - 1.0, band[0], centre + 1.0, band[1])
        base_x = origin + base_bar[2] - 0.45
        draw.rect(M1, base_x - 0.15, -3.95, base_x + 0.15, base_bar[3])
        base_pins[base].append((M1, snap(base_x), -3.75))
    reach = centres[-1] + 1.5
    twisted_pair(draw, inner, outer, reach, GAP, ("OUTP", "OUTN"))

    # straight runs doubled in Metal3 for the collector current, clear of the crossover and the capacitor drops
    jog0 = GAP / 2
    jog1 = jog0 + TRACK
    landing = jog1 + GAP
    for net, band, x0, x1, vias in (("OUTP", inner, -reach, -jog0, (-reach + 2.0, -jog1 - 0.5)),
                                    ("OUTN", inner, jog0, reach, (jog0, reach - 2.0)),
                                    ("OUTN", outer, -reach + 2.5, -jog1 - GAP, (-reach + 2.5, -jog1 - GAP)),
                                    ("OUTP", outer, -jog1, reach - 2.5, (landing + TRACK + 0.5, reach - 2.5))):
        draw.rect(M3, x0, band[0], x1, band[1], net)
        draw.vias("Via2", vias[0], band[0], vias[1], band[1])
    draw.pin("Metal2", "OUTP", -reach, inner[0], -reach + 2.0, inner[1])
    draw.pin("Metal2", "OUTN", reach - 2.0, inner[0], reach, inner[1])

    # TAIL: emitter bars joined in Metal2 and Metal3, up in Metal4 and Metal5 to the resistor
    tail_left = row_left - unit_box[0] + emitter_bar[0]
    for layer in (M2, M3):
        draw.rect(layer, tail_left, emitter_bar[1], -tail_left, emitter_bar[3], "TAIL")
    draw.vias("Via2", tail_left, emitter_bar[1], -tail_left, emitter_bar[3])
    draw.pin("Metal2", "TAIL", -1.0, emitter_bar[1], 1.0, emitter_bar[3])

    # output capacitors above the track ends, top plates dropped onto the inner tracks
    size = SIZES["xcoutp"][1]
    cap_y = outer[1] + 3.0
    vss_points = []
    for name, net, left in (("xcoutp", "OUTP", -reach - 4.7), ("xcoutn", "OUTN", reach - 2.9)):
        cap = Device(name, left, cap_y + size, "MX")
        top.add(cap.reference(cells))
        for layer, x0, y0, x1, y1 in cap.shapes():
            draw.rect(layer, x0, y0, x1, y1)
        _, xt, yt = cap.point("t")
        draw.rect(M3, xt - 0.35, inner[0] + 1.0, xt + 0.35, yt, net)
        draw.vias("Via2", xt - 0.35, inner[0] + 1.0, xt + 0.35, inner[1] - 1.0)
        _, xb, yb = cap.point("b")
        vss_points.append((M3, xb, yb))

    # tail resistor on the axis above the capacitors
    resistor = cells["xrt_dev"]
    resistor_box = box(resistor)
    resistor_y = cap_y + size + 3.5 - resistor_box[1]
    draw.place(resistor, -10.0, resistor_y)
    tail_pad = (-10.0, resistor_y - 1.8, 10.0, resistor_y - 0.13)
    strap = 4.0
    # Metal5 alone over the tracks, because Metal4 there coupled OUTP's crossover to the tail by 3 fF more than OUTN
    draw.rect(M5, -strap, emitter_bar[1], strap, tail_pad[3])
    for bottom, top_edge in ((emitter_bar[1], inner[0] - 0.5), (outer[1] + 0.5, tail_pad[3])):
        draw.rect(M4, -strap, bottom, strap, top_edge, "TAIL")
        draw.vias("Via4", -strap, bottom, strap, top_edge)
    draw.vias("Via3", -strap, emitter_bar[1], strap, emitter_bar[3])
    draw.rect(M1, *tail_pad)
    for layer in (M2, M3, M4):
        draw.rect(layer, *tail_pad, "TAIL")
    for via in ("Via1", "Via2", "Via3"):
        draw.vias(via, *tail_pad)
    length = SIZES["xrt"][2]
    vss_pad = (-10.0, resistor_y + length + 0.13, 10.0, resistor_y + length + 1.4)
    draw.rect(M1, *vss_pad)
    vss_points.append((M1, 0.0, snap(vss_pad[3] - 0.3)))

    # bias and coupling devices on the trunks
    placed = {name: Device(name, x, y, mode) for name, x, y, mode in PLACE}
    for device in placed.values():
        top.add(device.reference(cells))
        for layer, x0, y0, x1, y1 in device.shapes():
            draw.rect(layer, x0, y0, x1, y1)
        for terminal, layer, x0, y0, x1, y1 in device.pin_shapes():
            net = NETS[device.name][TERMINALS[device.kind].index(terminal)]
            if layer in SPACE:
                draw.wires.append((layer, x0, y0, x1, y1, net))

    # wells and thick oxide
    for kind in ("pmos", "nmos"):
        corners = [device.at(*corner) for device in placed.values() if device.kind == kind
                   for corner in cells[device.name + "_dev"].bounding_box()]
        xs, ys = [x for x, _ in corners], [y for _, y in corners]
        draw.rect("ThickGateOx", min(xs), min(ys), max(xs), max(ys))
        if kind == "pmos":
            draw.rect("NWell", min(xs), min(y for _, y in NTAPS) - 0.24, max(xs), max(ys))
    draw.tap(*PTAP)
    for x, y in NTAPS:
        draw.tap(x, y, well=True)

    extra = dict(base_pins)
    extra["VSS"] = [(M1, PTAP[0] + 0.5, PTAP[1] + 0.5)]
    extra["VDD"] = [(M1, x + 0.5, y + 0.5) for x, y in NTAPS]
    connect(draw, placed, extra)

    # VSS at the top: resistor and output capacitors, down the left edge to the bias trunks
    edge = -reach - 9.0
    top_trunk = vss_pad[3] + 1.5
    for layer, x, y in vss_points:
        if layer == M1:
            draw.via(M1, x, y, "VSS")
            draw.via(M2, x, y, "VSS")
        draw.rect(M3, x - WIRE / 2, min(y, top_trunk) - WIRE / 2, x + WIRE / 2, max(y, top_trunk) + WIRE / 2, "VSS")
        draw.via(M3, x, top_trunk, "VSS")
    xs = [x for _, x, _ in vss_points] + [edge]
    draw.rect(M4, min(xs) - 1.0, top_trunk - 1.0, max(xs) + 1.0, top_trunk + 1.0, "VSS")
    draw.rect(M4, edge - 1.0, ROUTES["VSS"][0][0] - 1.0, edge + 1.0, top_trunk + 1.0, "VSS")
    draw.rect(M4, edge - 1.0, ROUTES["VSS"][0][0] - WIRE / 2, ROUTES["VSS"][1] + WIRE / 2, ROUTES["VSS"][0][0] + WIRE / 2, "VSS")
    return top, draw.check()


if __name__ == "__main__":
    main(CELL, build)
