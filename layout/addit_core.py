import gdstk

from primitives import Drawing, box, devices, main, npn_terminals as terminals, shapes, um

CELL = "addit_core"

# device sizes of spice/addit_core.spice (um)
SIZES = {
    "quad": 2,            # npn13G2 Nx of xq1a .. xq4b
    "neutral": 3,         # xqn1, xqn2
    "sink": 4,            # xqs1 .. xqs9
    "diode": 1,           # xqd
    "xcc": 14.1,          # cap_cmim, square
    "xca": 6.3,
    "xcb34": 8.9,
    "xcb": 36.5,
    "xrb": (0.5, 4.54),   # rppd w, l
    "xmpd": (1.0, 0.45),  # sg13_hv_nmos w, l, one finger
}


def kit_cells(scratch):
    resistor_w, resistor_l = SIZES["xrb"]
    mos_w, mos_l = SIZES["xmpd"]
    calls = {
        "core_rppd": ("rppd", {"w": um(resistor_w), "l": um(resistor_l), "b": "0"}),
        "core_nmos": ("nmosHV", {"w": um(mos_w), "l": um(mos_l), "ng": "1"}),
        "core_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
        "core_m1_tm1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}),
        "core_m2_m5": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    }
    for name in ("quad", "neutral", "sink", "diode"):
        calls["core_npn_" + name] = ("npn13G2", {"Nx": SIZES[name]})
    for name in ("xcc", "xca", "xcb34", "xcb"):
        calls["core_" + name] = ("cmim", {"w": um(SIZES[name]), "l": um(SIZES[name])})
    return devices(calls, scratch)


def build(scratch):
    cells = kit_cells(scratch)
    top = gdstk.Cell(CELL)
    draw = Drawing(top)

    quad, neutral, sink, diode = (cells["core_npn_" + name] for name in ("quad", "neutral", "sink", "diode"))
    quad_box, neutral_box, sink_box, diode_box = (box(cell) for cell in (quad, neutral, sink, diode))
    quad_width = quad_box[2] - quad_box[0]
    neutral_width = neutral_box[2] - neutral_box[0]
    sink_width = sink_box[2] - sink_box[0]
    npn_height = quad_box[3] - quad_box[1]
    order = ["xq1a", "xq3a", "xq2a", "xq4a", "xq4b", "xq2b", "xq3b", "xq1b"]
    row_left = -len(order) / 2 * quad_width
    half_width = -row_left + neutral_width

    # tracks as (bottom, top): collectors above the row, bases below
    wire = 0.3
    base_pitch = 1.5
    inner_c = (quad_box[3] + 0.6, quad_box[3] + 1.8)
    outer_c = (inner_c[1] + 1.2, inner_c[1] + 2.4)
    t1 = (quad_box[1] - 0.8 - wire, quad_box[1] - 0.8)
    t2, t3, t4 = ((t1[0] - k * base_pitch, t1[1] - k * base_pitch) for k in (1, 2, 3))
    # every pair swaps tracks on the axis, net A runs inner on the left
    pairs = {"C3P": ("A", inner_c, outer_c), "C3N": ("B", inner_c, outer_c),
             "b3": ("A", t1, t2), "b4": ("B", t1, t2),
             "b1": ("A", t3, t4), "b2": ("B", t3, t4)}

    def track(net, x):
        side, inner, outer = pairs[net]
        return inner if (side == "A") == (x < 0) else outer

    def land(net, x, y, width=wire):
        band = track(net, x)
        draw.rect("Metal1", x - width / 2, y, x + width / 2, band[1] if band[1] > y else band[0])
        draw.vias("Via1", x - width / 2, band[0], x + width / 2, band[1])

    def twisted_pair(inner, outer, reach, width, gap=0.6):
        """Two tracks that swap on the axis, reaching reach[0] (inner) and reach[1] (outer) from it."""
        jog0 = gap / 2
        jog1 = jog0 + width
        low, high = min(inner[0], outer[0]), max(inner[1], outer[1])
        # net B stays in Metal2
        draw.rect("Metal2", -reach[1], outer[0], jog1, outer[1])
        draw.rect("Metal2", jog0, low, jog1, high)
        draw.rect("Metal2", jog0, inner[0], reach[0], inner[1])
        # net A crosses over in Metal3
        landing = jog1 + gap
        draw.rect("Metal2", -reach[0], inner[0], -jog0, inner[1])
        draw.rect("Metal3", -jog1, low, -jog0, high)
        draw.rect("Metal3", -jog1, outer[0], landing + width, outer[1])
        draw.rect("Metal2", landing, outer[0], reach[1], outer[1])
        draw.vias("Via2", -jog1, inner[0], -jog0, inner[1])
        draw.vias("Via2", landing, outer[0], landing + width, outer[1])

    # quad row in common centroid, neutralization devices at both ends
    quad_nets = {"xq1": ("C3N", "b1"), "xq2": ("C3P", "b2"), "xq3": ("C3P", "b3"), "xq4": ("C3N", "b4")}
    devices = [(neutral, -half_width - neutral_box[0], "C3P", "b1")]
    for index, name in enumerate(order):
        devices.append((quad, row_left + index * quad_width - quad_box[0]) + quad_nets[name[:3]])
    devices.append((neutral, -row_left - neutral_box[0], "C3N", "b2"))

    centres = []
    for cell, origin, collector, base in devices:
        draw.place(cell, origin, 0)
        collector_bar, base_bar, emitter_bar = terminals(cell)
        centre = origin + (emitter_bar[0] + emitter_bar[2]) / 2
        centres.append(centre)
        land(collector, centre, collector_bar[1], 1.6)
        land(base, centre, base_bar[3])

    # emitter of each neutralization device tied to its base beyond the outer emitter
    collector_bar, base_bar, emitter_bar = terminals(neutral)
    for origin in (devices[0][1], devices[-1][1]):
        if origin < 0:
            outer, emitter_edge, base_edge = origin + neutral_box[0] + 0.55, emitter_bar[0], base_bar[0]
        else:
            outer, emitter_edge, base_edge = origin + neutral_box[2] - 0.55, emitter_bar[2], base_bar[2]
        inward = 0.7 if origin < 0 else -0.7
        draw.rect("Metal2", outer, emitter_bar[1], origin + emitter_edge, emitter_bar[3])
        draw.rect("Metal1", outer, base_bar[1], origin + base_edge, base_bar[3])
        draw.rect("Metal1", outer, base_bar[1], outer + inward, 0.6)
        draw.vias("Via1", outer, emitter_bar[1], outer + inward, 0.6)

    # TAIL: the quad's emitter bars joined in Metal2 and doubled in Metal3
    emitter_bar = terminals(quad)[2]
    tail_left = devices[1][1] + emitter_bar[0]
    draw.rect("Metal2", tail_left, emitter_bar[1], -tail_left, emitter_bar[3])
    draw.rect("Metal3", tail_left, emitter_bar[1], -tail_left, emitter_bar[3])
    draw.vias("Via2", tail_left, emitter_bar[1], -tail_left, emitter_bar[3])
    draw.pin("Metal2", "TAIL", -1.0, emitter_bar[1], 1.0, emitter_bar[3])

    # outer tracks end at the last unit that lands on them
    neutral_centre, end_unit = centres[-1], centres[-2]
    twisted_pair(inner_c, outer_c, (neutral_centre + 0.8, end_unit + 0.8), inner_c[1] - inner_c[0])
    twisted_pair(t3, t4, (neutral_centre + wire / 2, end_unit + wire / 2), wire)
    draw.pin("Metal2", "C3P", -neutral_centre - 0.8, inner_c[0], -neutral_centre + 0.8, inner_c[1])
    draw.pin("Metal2", "C3N", neutral_centre - 0.8, inner_c[0], neutral_centre + 0.8, inner_c[1])

    # bias resistors in mirror pairs, between the stubs of the two outer units
    resistor = cells["core_rppd"]
    resistor_box = box(resistor)
    bottom_pin, top_pin = shapes(resistor, "Metal1")
    pin_x = (bottom_pin[0] + bottom_pin[2]) / 2
    resistor_y = t4[0] - 0.9 - resistor_box[3]
    vb1 = (resistor_y + resistor_box[1] - 1.1, resistor_y + resistor_box[1] - 0.6)
    vb2 = (vb1[0] - 0.9, vb1[1] - 0.9)
    between = (centres[1] + centres[2]) / 2
    resistors = {"xrb1": (between - 1.5, "b1", vb2), "xrb2": (-between + 1.5, "b2", vb2),
                 "xrb3": (between + 1.5, "b3", vb1), "xrb4": (-between - 1.5, "b4", vb1)}
    for x, base, bias in resistors.values():
        draw.place(resistor, x - pin_x, resistor_y)
        land(base, x, resistor_y + top_pin[1])
        draw.rect("Metal1", x - wire / 2, bias[0], x + wire / 2, resistor_y + bottom_pin[3])
        draw.vias("Via1", x - wire / 2, bias[0], x + wire / 2, bias[1])
    inner_reach = resistors["xrb4"][0] + wire / 2
    outer_reach = resistors["xrb2"][0] + wire / 2
    draw.rect("Metal2", -inner_reach, vb1[0], inner_reach, vb1[1])
    draw.rect("Metal2", -outer_reach, vb2[0], outer_reach, vb2[1])
    draw.pin("Metal2", "VB1", -1.0, vb1[0], 1.0, vb1[1])
    draw.pin("Metal2", "VB2", -1.0, vb2[0], 1.0, vb2[1])
    twisted_pair(t1, t2, (inner_reach, centres[-3] + wire / 2), wire)

    # capacitors mirrored about the axis, Metal5 tops at cap_top
    stack_y = vb2[0] - 1.31
    cap_top = stack_y - 2.1
    m1_m5, m1_tm1 = cells["core_m1_m5"], cells["core_m1_tm1"]

    def capacitor(name, left):
        size = SIZES[name]
        draw.place(cells["core_" + name], left + 0.6, cap_top - 0.6 - size)
        return left + 0.6, cap_top - 0.6 - size, size

    def bottom_plate(x, tab_from, net):
        draw.rect("Metal5", min(tab_from, x - 0.35), cap_top - 0.1, max(tab_from, x + 0.35), stack_y + 0.31)
        draw.place(m1_m5, x, stack_y)
        land(net, x, stack_y)

    centre_half = SIZES["xcb34"] / 2 + 0.6
    divider_inner = centre_half + 3.0
    coupling_inner = divider_inner + SIZES["xca"] + 1.2 + 2.5
    mim_left, mim_bottom, size = capacitor("xcb34", -centre_half)
    tab = centre_half + 1.45
    bottom_plate(tab, centre_half - 1.05, "b4")
    draw.place(m1_tm1, -tab, stack_y)
    draw.rect("TopMetal1", mim_left + 0.05, mim_bottom + size - 0.5, mim_left + 1.69, stack_y + 0.82)
    draw.rect("TopMetal1", -tab - 0.82, stack_y - 0.82, mim_left + 1.69, stack_y + 0.82)
    land("b3", -tab, stack_y)

    for sign, drive, coupling_base, divider_base in ((-1, "D1P", "b1", "b3"), (1, "D1N", "b2", "b4")):
        divider_x = -divider_inner - SIZES["xca"] - 1.2 if sign < 0 else divider_inner
        coupling_x = -coupling_inner - SIZES["xcc"] - 1.2 if sign < 0 else coupling_inner
        divider = capacitor("xca", divider_x)
        coupling = capacitor("xcc", coupling_x)
        bottom_plate(sign * (divider_inner + 2.0), sign * (divider_inner + 2.0), divider_base)
        coupling_tab = sign * (coupling_inner + SIZES["xcc"] + 1.2 - 2.5)
        bottom_plate(coupling_tab, coupling_tab, coupling_base)
        strap_y = divider[1] + divider[2] / 2
        if sign < 0:
            x0, x1 = coupling[0] + coupling[2] - 0.5, divider[0] + 0.5
        else:
            x0, x1 = divider[0] + divider[2] - 0.5, coupling[0] + 0.5
        draw.rect("TopMetal1", x0, strap_y - 0.82, x1, strap_y + 0.82)
        draw.pin("TopMetal1", drive, x0 + 0.5, strap_y - 0.82, x1 - 0.5, strap_y + 0.82)

    # tail sink: five rows of two with the diode in the middle row, wired as combs
    block_top = cap_top - max(SIZES[name] for name in ("xcc", "xca", "xcb34")) - 1.2 - 3.0
    bypass_left = half_width - SIZES["xcb"] - 1.2
    bypass_bottom = block_top - SIZES["xcb"] - 1.2
    tailb = (bypass_left - 3.4, bypass_left - 1.4)
    column_left = tailb[0] - 0.3 - 2 * sink_width
    ibc = (column_left - 1.6, column_left - 0.4)
    vss = (column_left - 7.4, column_left - 5.4)
    collector_bar, base_bar, emitter_bar = terminals(sink)
    diode_collector = terminals(diode)[0]
    rows = 5
    emitter_rows = []
    for row in range(rows):
        y = block_top - sink_box[3] - row * npn_height
        emitter_rows.append(y)
        origins = [column_left + column * sink_width - sink_box[0] for column in range(2)]
        if row == rows // 2:
            diode_origin = column_left + sink_width - diode_box[2]
            draw.place(diode, diode_origin, y)
            draw.place(sink, origins[1], y)
            draw.rect("Metal1", ibc[0], y + diode_collector[1], diode_origin + diode_collector[2], y + diode_collector[3])
            collector_from = origins[1] + collector_bar[0]
        else:
            for origin in origins:
                draw.place(sink, origin, y)
            collector_from = origins[0] + collector_bar[0]
        draw.rect("Metal1", collector_from, y + collector_bar[1], tailb[1], y + collector_bar[1] + 1.4)
        draw.rect("Metal1", ibc[0], y + base_bar[1], origins[1] + base_bar[2], y + base_bar[3])
        draw.rect("Metal2", vss[0], y + emitter_bar[1], origins[1] + emitter_bar[2], y + emitter_bar[3])
    draw.rect("Metal1", tailb[0], emitter_rows[-1] + collector_bar[1], tailb[1], block_top - 1.0)
    draw.rect("Metal1", ibc[0], emitter_rows[-1] + base_bar[1], ibc[1], emitter_rows[0] + 2.0)
    draw.pin("Metal1", "TAILB", tailb[0], emitter_rows[2] - 1.0, tailb[1], emitter_rows[2] + 1.0)
    draw.pin("Metal1", "IBC", ibc[0], emitter_rows[3] - 0.5, ibc[1], emitter_rows[3] + 0.5)

    # CB from TAILB to VSS
    draw.place(cells["core_xcb"], bypass_left + 0.6, bypass_bottom + 0.6)
    strap = (block_top - 15.0, block_top - 4.0)
    draw.rect("TopMetal1", tailb[0] + 0.18, strap[0], bypass_left + 1.2, strap[1])
    for y in (strap[0] + 1.5, strap[0] + 4.0, strap[1] - 4.0, strap[1] - 1.5):
        draw.place(m1_tm1, (tailb[0] + tailb[1]) / 2, y)
    bus = (bypass_bottom - 2.5, bypass_bottom - 0.5)
    bus_centre = (bus[0] + bus[1]) / 2
    draw.rect("Metal5", bypass_left + 1.0, bus_centre - 0.31, half_width - 1.0, bypass_bottom + 0.1)
    x = bypass_left + 2.5
    while x < half_width - 1.5:
        draw.place(cells["core_m2_m5"], x, bus_centre)
        x += 5.0

    # VSS: emitter comb, bus to CB, power-down source and the substrate tie
    draw.rect("Metal2", vss[0], bus[0], vss[1], block_top - 1.0)
    draw.rect("Metal2", vss[0], bus[0], half_width - 1.0, bus[1])
    draw.pin("Metal2", "VSS", vss[0], emitter_rows[3] - 3.0, vss[1], emitter_rows[3] - 1.5)
    tie_x, tie_y = (vss[0] + vss[1]) / 2, emitter_rows[1] - 3.0
    draw.tap(tie_x - 0.5, tie_y - 0.5)
    draw.vias("Via1", tie_x - 0.42, tie_y - 0.47, tie_x + 0.42, tie_y + 0.47)

    # power-down switch on IBC, with the gate contact the PCell leaves out
    mos_x, mos_y = ibc[0] - 2.5, emitter_rows[0] + 1.5
    draw.place(cells["core_nmos"], mos_x, mos_y)
    gate = draw.gate_contact(mos_x, mos_y, SIZES["xmpd"][1])
    draw.pin("Metal1", "ENB", *gate)
    draw.rect("Metal1", vss[0], mos_y, mos_x + 0.23, mos_y + 0.5)
    draw.vias("Via1", vss[0], mos_y, vss[1], mos_y + 0.5)
    draw.rect("Metal1", mos_x + 0.9, mos_y, ibc[1], mos_y + 0.5)

    # VDD has no device in this cell
    vdd = (-half_width + 0.2, outer_c[1] + 0.6, -half_width + 1.2, outer_c[1] + 1.4)
    draw.rect("Metal2", *vdd)
    draw.pin("Metal2", "VDD", *vdd)
    return top, []


if __name__ == "__main__":
    main(CELL, build)
