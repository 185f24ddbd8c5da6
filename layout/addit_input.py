import math

import gdstk

from primitives import Drawing, devices, main, npn_terminals as terminals, um

CELL = "addit_input"

# device sizes of spice/addit_input.spice (um)
SIZES = {
    "pair": 4,                  # npn13G2 Nx of xq1, xq2
    "sink": 10,                 # xqsink1 .. xqsink6
    "reference": 2,             # xqref
    "xrterm1": (16, 0.5),       # rppd w, l
    "xrterm2": (10, 1.17),
    "xresink": (10, 0.5),
    "xreref": (2, 0.58),
    "xrbias": (1, 1.65),
    "xrtop": (2, 4.0),
    "xrbot": (1, 18),
    "xrbeta": (0.5, 20),
    "xcc": 14,                  # cap_cmim, square
    "xcbias": 10,
    "xcmirror": 8,
    "xmbot": ("nmosHV", 20, 0.45, 2),
    "xmclamp": ("nmosHV", 1, 0.45, 1),
    "xminvp": ("pmosHV", 1, 0.45, 1),
    "xminvn": ("nmosHV", 0.5, 0.45, 1),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

# tail array rows, top to bottom, and the inner edge of its columns
ROWS = (-15.3, -25.3, -35.3)
COLUMN_EDGE = 7.0


def kit_cells(scratch):
    calls = {
        "input_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
        "input_m1_tm1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
    }
    for name in ("pair", "sink", "reference"):
        calls["input_npn_" + name] = ("npn13G2", {"Nx": SIZES[name]})
    for name in ("xrterm1", "xrterm2", "xresink", "xreref", "xrbias", "xrtop", "xrbot", "xrbeta"):
        width, length = SIZES[name]
        calls["input_" + name] = ("rppd", {"w": um(width), "l": um(length), "b": "0"})
    for name in ("xcc", "xcbias", "xcmirror"):
        calls["input_" + name] = ("cmim", {"w": um(SIZES[name]), "l": um(SIZES[name])})
    for name in ("xmbot", "xmclamp", "xminvp", "xminvn"):
        pcell, width, length, fingers = SIZES[name]
        calls["input_" + name] = (pcell, {"w": um(width), "l": um(length), "ng": str(fingers)})
    return devices(calls, scratch)


class Block(Drawing):
    def stack(self, low, high, x0, y0, x1, y1):
        """The metals from low to high over one rectangle, with a via array between each pair."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            self.vias(CUTS[level], x0, y0, x1, y1)

    def mirrored(self, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, -x0, y0, -x1, y1)

    def mirrored_place(self, cell, x, y):
        """A device at x and its mirror image about the axis."""
        self.place(cell, x, y)
        self.place(cell, -x, y, rotation=math.pi, x_reflection=True)

    def gate(self, x, y, top, length, fingers=1, below=False):
        """Poly bar, contact and Metal1 over the gates of an HV MOS placed at (x, y), beyond the active
        edge at top, or below the bottom edge at y; returns the Metal1 pad."""
        left, right = x + 0.34, x + 0.34 + (fingers - 1) * (length + 0.38) + length
        middle = (left + right) / 2
        edge, step = (y, -1) if below else (top, 1)
        self.rect("GatPoly", left, edge + step * 0.1, right, edge + step * 0.48)
        self.rect("Cont", middle - 0.08, edge + step * 0.25, middle + 0.08, edge + step * 0.41)
        low, high = sorted((edge + step * 0.2, edge + step * 0.5))
        self.rect("Metal1", middle - 0.23, low, middle + 0.23, high)
        return middle - 0.23, low, middle + 0.23, high


def build(scratch):
    cells = kit_cells(scratch)
    top = gdstk.Cell(CELL)
    draw = Block(top)
    m1_m5, m1_tm1 = cells["input_m1_m5"], cells["input_m1_tm1"]

    # input pair mirrored about the axis, xq2 on the right
    pair = cells["input_npn_pair"]
    collector, base, emitter = terminals(pair)
    pair_x = 1.0 - pair.bounding_box()[0][0]
    draw.mirrored_place(pair, pair_x, 0)
    c0, c1 = pair_x + collector[0], pair_x + collector[2]
    for sign, drive in ((-1, "D1P"), (1, "D1N")):
        x0, x1 = sorted((sign * c0, sign * c1))
        draw.rect("Metal1", x0, collector[1], x1, 7.4)
        draw.stack("Metal1", "Metal3", x0, 4.4, x1, 7.4)
        draw.pin("Metal3", drive, x0, 4.4, x1, 7.4)

    # tail bus and spine
    # the spine is stacked in Metal4 and Metal5 because it carries the whole tail current (5.5 mA at tt)
    spine = (-2.0, 2.0)
    draw.stack("Metal2", "Metal4", -c1, emitter[1], c1, emitter[3])
    draw.stack("Metal4", "Metal5", spine[0], ROWS[-1] + 1.1, spine[1], emitter[3])
    draw.pin("Metal4", "TAIL", spine[0], -6.0, spine[1], -4.0)

    # base straps, bias resistors and the bias track
    base_x = pair_x + (base[0] + base[2]) / 2
    bias_track = (-10.5, -10.0)
    rbias_y = -7.68
    draw.mirrored_place(cells["input_xrbias"], base_x - 0.5, rbias_y)
    for sign, net in ((-1, "BASEP"), (1, "BASEN")):
        x = sign * base_x
        draw.rect("Metal1", x - 0.5, rbias_y + 1.78, x + 0.5, base[3])
        track = sorted((x, sign * 15.35))
        draw.rect("Metal1", track[0], -5.3, track[1], -4.7)
        draw.pin("Metal1", net, track[0] + 1.0, -5.3, track[1] - 1.0, -4.7)
        draw.place(m1_tm1, sign * 15.0, -5.0)
        draw.rect("TopMetal1", sign * 14.18, -5.82, sign * 17.6, -4.18)
        draw.rect("Metal1", x - 0.35, bias_track[0], x + 0.35, rbias_y - 0.13)
        draw.stack("Metal1", "Metal3", x - 0.35, bias_track[0], x + 0.35, bias_track[1])
    draw.rect("Metal3", -49.35, bias_track[0], base_x + 0.35, bias_track[1])

    # coupling capacitors
    cc = SIZES["xcc"]
    cap_left, cap_bottom = 17.0, -8.0
    draw.mirrored_place(cells["input_xcc"], cap_left, cap_bottom)

    # termination legs, xrterm1 above xrterm2
    leg_left = 35.0
    lower_y = -6.0
    lower_top = lower_y + SIZES["xrterm2"][1] + 0.43
    upper_y = lower_top + 1.0 + 0.43
    input_top = upper_y + SIZES["xrterm1"][1] + 0.43
    draw.mirrored_place(cells["input_xrterm2"], leg_left, lower_y)
    draw.mirrored_place(cells["input_xrterm1"], leg_left, upper_y)
    tap_stack = cap_left + cc + 0.6 + 0.55 + 0.35
    tap_y = (lower_top - 0.3 + upper_y - 0.13) / 2
    upper_far = leg_left + SIZES["xrterm1"][0] - 0.02
    lower_far = leg_left + SIZES["xrterm2"][0] - 0.02
    for sign, source in ((-1, "INP"), (1, "INN")):
        far = sign * upper_far
        draw.rect("Metal1", sign * (tap_stack - 0.35), lower_top - 0.3, sign * lower_far, lower_top)
        draw.rect("Metal1", sign * (tap_stack - 0.35), lower_top, far, upper_y - 0.13)
        draw.place(m1_m5, sign * tap_stack, tap_y)
        draw.rect("Metal5", sign * (cap_left + cc), tap_y - 0.31, sign * (tap_stack + 0.35), tap_y + 0.31)
        x0, x1 = sorted((sign * (leg_left + 0.02), far))
        draw.stack("Metal1", "Metal2", x0, input_top - 0.3, x1, input_top + 0.7)
        draw.pin("Metal2", source, x0, input_top - 0.3, x1, input_top + 0.7)

    # vss spines, bus and the substrate tie
    bus = (-42.5, -40.27)
    spine_x = (32.0, 34.5)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * spine_x[0], sign * spine_x[1]))
        draw.stack("Metal1", "Metal2", x0, bus[0], x1, lower_y - 0.13)
        far = sign * lower_far
        draw.rect("Metal1", min(x0, far), lower_y - 1.2, max(x1, far), lower_y - 0.13)
    draw.rect("Metal1", -55.0, bus[0], spine_x[1], bus[1])
    draw.pin("Metal1", "VSS", 5.0, bus[0], 9.0, bus[1])
    draw.tap(10.0, bus[0] + 0.3)

    # tail array, reference in the centre
    sink = cells["input_npn_sink"]
    collector, base, emitter = terminals(sink)
    sink_x = COLUMN_EDGE - sink.bounding_box()[0][0]
    ibin = (4.0, 5.0)
    emitter_centre = sink_x + (emitter[0] + emitter[2]) / 2
    for row, y in enumerate(ROWS):
        draw.mirrored_place(sink, sink_x, y)
        draw.mirrored_place(cells["input_xresink"], emitter_centre - 5.0, y - 4.84)

        # collector to the spine
        draw.mirrored("Metal1", COLUMN_EDGE + 0.6, y + collector[1], sink_x + collector[2], y + 2.6)
        draw.rect("Metal3", -COLUMN_EDGE - 2.2, y + 1.1, COLUMN_EDGE + 2.2, y + 2.5)
        draw.vias("Via3", spine[0], y + 1.1, spine[1], y + 2.5)

        # base to the ibin spine
        draw.mirrored("Metal1", ibin[0], y + base[1], sink_x + base[0] + 0.2, y + base[3])
        draw.mirrored("Metal1", ibin[0], y - 1.5, ibin[1], y - 0.85)

        # emitter to its resistor, resistor to vss
        for sign in (-1, 1):
            x0, x1 = sorted((sign * (COLUMN_EDGE + 0.6), sign * (COLUMN_EDGE + 2.2)))
            draw.stack("Metal1", "Metal3", x0, y + 1.1, x1, y + 2.5)
            x0, x1 = sorted((sign * ibin[0], sign * ibin[1]))
            draw.vias("Via1", x0, y - 1.5, x1, y - 0.85)
            x0, x1 = sorted((sign * (emitter_centre - 4.0), sign * (emitter_centre + 4.0)))
            draw.rect("Metal3", x0, y - 4.21, x1, y + emitter[3])
            draw.vias("Via2", x0, y + emitter[1], x1, y + emitter[3])
            draw.rect("Metal2", x0, y - 4.21, x1, y - 3.91)
            draw.vias("Via1", x0, y - 4.21, x1, y - 3.91, margin=0.055)
            draw.vias("Via2", x0, y - 4.21, x1, y - 3.91, margin=0.055)
            name = f"SINKE{row + 1 if sign < 0 else row + 4}"
            draw.pin("Metal3", name, x0 + 1.0, y - 3.0, x1 - 1.0, y - 1.6)
            x0, x1 = sorted((sign * (emitter_centre - 4.98), sign * spine_x[1]))
            draw.rect("Metal1", x0, y - 6.0, x1, y - 4.97)
    draw.rect("Metal2", ibin[0], ROWS[-1] - 1.5, ibin[1], ROWS[0] - 0.85)
    draw.rect("Metal2", -ibin[1], -53.0, -ibin[0], ROWS[0] - 0.85)
    draw.pin("Metal2", "IBIN", -ibin[1], -45.0, -ibin[0], -44.0)

    # reference and its emitter resistor, placed as in each sink
    reference = cells["input_npn_reference"]
    ref_collector, ref_base, ref_emitter = terminals(reference)
    middle = ROWS[1]
    ref_x = -(ref_emitter[0] + ref_emitter[2]) / 2
    draw.place(reference, ref_x, middle)
    draw.place(cells["input_xreref"], -1.0, middle - 4.92)
    draw.rect("Metal1", -ibin[1], middle + ref_collector[1], ibin[1], middle + ref_collector[3])
    draw.mirrored("Metal1", ibin[0], middle + 0.9, ibin[1], middle + 1.6)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * ibin[0], sign * ibin[1]))
        draw.vias("Via1", x0, middle + 0.9, x1, middle + 1.6)
    draw.rect("Metal3", -0.8, middle - 4.21, 0.8, middle + ref_emitter[3])
    draw.vias("Via2", -0.8, middle + ref_emitter[1], 0.8, middle + ref_emitter[3])
    draw.rect("Metal2", -0.8, middle - 4.21, 0.8, middle - 3.91)
    draw.vias("Via1", -0.8, middle - 4.21, 0.8, middle - 3.91, margin=0.055)
    draw.vias("Via2", -0.8, middle - 4.21, 0.8, middle - 3.91, margin=0.055)
    draw.rect("Metal1", -0.5, bus[1], 0.5, middle - 5.05)

    # reference base to xrbeta
    mirror = (2.3, 2.8)
    draw.rect("Metal1", ref_x + ref_base[0], middle + ref_base[1], mirror[1] + 0.05, middle + ref_base[3])
    draw.rect("Metal1", mirror[0] - 0.05, middle - 1.5, mirror[1] + 0.05, middle - 0.85)
    draw.vias("Via1", mirror[0] - 0.05, middle - 1.5, mirror[1] + 0.05, middle - 0.85)
    draw.rect("Metal2", mirror[0], -45.4, mirror[1], middle - 0.85)
    beta_x, beta_y = 15.83, -47.5
    draw.place(cells["input_xrbeta"], beta_x, beta_y, rotation=math.pi / 2)
    draw.rect("Metal2", mirror[0], -45.4, beta_x + 0.43, -44.9)
    draw.rect("Metal2", beta_x + 0.13, -45.4, beta_x + 0.43, beta_y + 0.02)
    draw.vias("Via1", beta_x + 0.13, beta_y + 0.02, beta_x + 0.43, beta_y + 0.48, margin=0.055)
    draw.vias("Via1", beta_x - 20.43, beta_y + 0.02, beta_x - 20.13, beta_y + 0.48, margin=0.055)

    # xcmirror
    draw.place(cells["input_xcmirror"], -16.0, -58.0)
    draw.place(m1_tm1, -4.5, -52.0)
    draw.rect("TopMetal1", -9.0, -52.82, -3.68, -51.18)
    draw.place(m1_m5, -17.5, -54.0)
    draw.rect("Metal5", -17.85, -54.31, -16.5, -53.69)
    draw.rect("Metal1", -17.85, -54.31, -17.15, bus[1])

    # power-down clamp
    clamp_x, clamp_y = -6.9, -50.0
    draw.place(cells["input_xmclamp"], clamp_x, clamp_y)
    enb = draw.gate(clamp_x, clamp_y, clamp_y + 1.0, SIZES["xmclamp"][2])
    draw.rect("Metal1", clamp_x + 0.9, clamp_y + 0.1, -ibin[0], clamp_y + 0.4)
    draw.vias("Via1", -ibin[1], clamp_y + 0.1, -ibin[0], clamp_y + 0.4, margin=0.055)
    draw.rect("Metal1", clamp_x - 0.7, clamp_y + 0.1, clamp_x + 0.23, clamp_y + 0.4)
    draw.rect("Metal1", clamp_x - 0.7, clamp_y + 0.1, clamp_x - 0.4, bus[1])
    draw.stack("Metal1", "Metal3", enb[0], enb[1], enb[2], enb[1] + 0.6)

    # base divider and its sleep switch
    draw.place(cells["input_xrtop"], -40.5, -17.0)
    draw.place(cells["input_xrbot"], -37.5, -31.0)
    draw.rect("Metal1", -40.48, -12.87, -36.52, -12.57)
    draw.rect("Metal1", -39.0, -12.87, -38.0, bias_track[1])
    draw.stack("Metal1", "Metal3", -39.0, bias_track[0], -38.0, bias_track[1])
    bias_cap = SIZES["xcbias"]
    draw.place(cells["input_xcbias"], -54.0, -14.0 - bias_cap)
    draw.place(m1_tm1, -49.0, -11.6)
    draw.rect("Metal3", -49.35, -11.9, -48.65, bias_track[1])
    draw.rect("TopMetal1", -49.82, -14.5, -48.18, -10.78)
    draw.place(m1_m5, -49.0, -25.6)
    draw.rect("Metal5", -49.35, -25.91, -48.65, -24.5)
    draw.rect("Metal1", -49.35, bus[1], -48.65, -25.6)

    switch_x, switch_y = -44.0, -36.0
    draw.place(cells["input_xmbot"], switch_x, switch_y)
    switch_gate = draw.gate(switch_x, switch_y, switch_y + 10.0, SIZES["xmbot"][2], fingers=2)
    for strip in (0.07, 1.73):
        draw.rect("Metal1", switch_x + strip, switch_y - 0.9, switch_x + strip + 0.16, switch_y)
    draw.rect("Metal1", switch_x + 0.07, switch_y - 1.2, switch_x + 1.89, switch_y - 0.9)
    draw.rect("Metal1", switch_x + 0.5, bus[1], switch_x + 1.5, switch_y - 1.2)
    draw.rect("Metal1", switch_x + 0.82, -31.43, switch_x + 1.14, -31.1)
    draw.vias("Via1", switch_x + 0.82, -31.43, switch_x + 1.14, -31.1, margin=0.06)
    draw.rect("Metal2", switch_x + 0.82, -31.43, -36.52, -31.1)
    draw.vias("Via1", -37.48, -31.43, -36.52, -31.13, margin=0.055)

    # enable inverter
    invert_x = -47.0
    draw.place(cells["input_xminvp"], invert_x, -30.0)
    draw.place(cells["input_xminvn"], invert_x, -33.0)
    draw.rect("GatPoly", invert_x + 0.34, -32.32, invert_x + 0.79, -30.18)
    enb_inverter = draw.gate(invert_x, -33.0, -32.5, SIZES["xminvn"][2], below=True)
    draw.tap(invert_x - 0.2, -28.0, well=True)
    draw.rect("NWell", invert_x - 0.62, -30.62, invert_x + 1.75, -26.76)
    draw.rect("Metal1", invert_x + 0.07, -29.0, invert_x + 0.23, -27.9)
    draw.rect("Metal1", invert_x + 0.9, -32.5, invert_x + 1.06, -30.0)
    draw.rect("Metal1", invert_x + 0.9, -31.5, switch_x - 0.5, -31.2)
    draw.rect("Metal1", switch_x - 0.8, -31.5, switch_x - 0.5, switch_gate[3])
    draw.rect("Metal1", switch_x - 0.8, switch_gate[1], switch_gate[2], switch_gate[3])
    draw.rect("Metal1", invert_x - 0.6, -32.95, invert_x + 0.23, -32.55)
    draw.rect("Metal1", invert_x - 0.6, bus[1], invert_x - 0.3, -32.55)

    # vdd
    draw.vias("Via1", invert_x - 0.12, -27.8, invert_x + 0.72, -27.2)
    draw.rect("Metal2", invert_x - 0.12, -27.8, -39.7, -27.2)
    draw.rect("Metal2", -40.3, -27.8, -39.7, -17.13)
    draw.vias("Via1", -40.3, -17.43, -39.7, -17.13, margin=0.055)
    draw.pin("Metal2", "VDD", -40.3, -24.0, -39.7, -22.0)

    # enb to the clamp
    x0, x1 = enb_inverter[0] + 0.05, enb_inverter[2] - 0.05
    draw.rect("Metal1", x0, -39.0, x1, enb_inverter[3])
    draw.stack("Metal1", "Metal3", x0 - 0.2, -39.0, x1 + 0.2, -38.4)
    draw.rect("Metal3", x0 - 0.2, enb[1], x1 + 0.2, -38.4)
    draw.rect("Metal3", x0 - 0.2, enb[1], enb[2], enb[1] + 0.6)
    draw.pin("Metal3", "ENB", x0 - 0.2, -46.0, x1 + 0.2, -44.0)
    return top, []


if __name__ == "__main__":
    main(CELL, build)
