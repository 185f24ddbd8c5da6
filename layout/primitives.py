import math
import os
import sys
import time

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Substrate": (40, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
# via size and the spacing used in arrays
VIA = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
       "TopVia1": (0.42, 0.42)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return f"{value:g}u"


def layer_of(layer):
    return LAYERS[layer] if isinstance(layer, str) else layer


# kit devices

def devices(calls, scratch):
    """Make every kit cell of a block in one KLayout process and read them back with gdstk.

    calls maps a cell name of the block's own to (pcell, parameters); the pcell "npn13G2_fixed"
    copies the kit's fixed Nx = 1 cell instead of calling the PCell."""
    os.makedirs(scratch, exist_ok=True)
    os.environ["TMPDIR"] = scratch
    klayout = os.path.join(KIT, "libs.tech", "klayout")
    os.environ.setdefault("KLAYOUT_PATH", klayout)
    sys.path += [os.path.join(klayout, "python"),
                 os.path.join(klayout, "python", "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = pya.Layout()
    made = []
    kit = None
    for name, (pcell, params) in calls.items():
        wrapper = layout.create_cell(name)
        if pcell == "npn13G2_fixed":
            if kit is None:
                kit = pya.Layout()
                kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
            wrapper.copy_tree(kit.cell("npn13G2"))
        else:
            device = layout.create_cell(pcell, "SG13_dev", params)
            wrapper.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        wrapper.flatten(True)
        made.append(wrapper)
    path = os.path.join(scratch, "devices.gds")
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    for cell in made:
        options.add_cell(cell.cell_index())
    layout.write(path, options)
    return {cell.name: cell for cell in gdstk.read_gds(path).cells if cell.name in calls}


def box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def shapes(cell, layer):
    layer = layer_of(layer)
    return sorted(tuple(coordinate for corner in polygon.bounding_box() for coordinate in corner)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def npn_terminals(npn):
    """Collector and base bars in Metal1 and the emitter bar in Metal2, as (x0, y0, x1, y1)."""
    metal1 = shapes(npn, "Metal1")
    collector = max(metal1, key=lambda shape: shape[1])
    base = min(metal1, key=lambda shape: shape[1])
    emitter = shapes(npn, "Metal2")[0]
    return collector, base, emitter


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = layer_of(layer)
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def vias(self, via, x0, y0, x1, y1, margin=0.06):
        """Fill a rectangle with vias, kept margin inside its edges."""
        size, space = VIA[via]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        columns = max(1, int((x1 - x0 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y1 - y0 - 2 * margin + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                self.rect(via, x, y, x + size, y + size)

    def place(self, device, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def pin(self, layer, name, x0, y0, x1, y1):
        number = layer_of(layer)[0]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=number, datatype=2))
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=25))

    def tap(self, x, y, well=False, width=1):
        """A tie 1 um high and width um wide with its lower left corner at (x, y), in Metal1: to the
        substrate, or to an NWell."""
        self.rect("Activ", x, y, x + width, y + 1)
        self.rect("Metal1", x + 0.08, y + 0.03, x + width - 0.08, y + 0.97)
        for i in range(int((width - 0.32) / 0.34 + 1e-6) + 1):
            for j in range(3):
                cx, cy = x + 0.08 + 0.34 * i, y + 0.08 + 0.34 * j
                self.rect("Cont", cx, cy, cx + 0.16, cy + 0.16)
        if well:
            self.rect("NWell", x - 0.24, y - 0.24, x + width + 0.24, y + 1.24)
        else:
            self.rect("pSD", x - 0.03, y - 0.03, x + width + 0.03, y + 1.03)
            self.rect("Substrate", x, y, x + width, y + 1)

    def gate_contact(self, x, y, length):
        """Poly pad, contact and Metal1 over the gate of a one-finger nmosHV placed at (x, y),
        which the PCell leaves out; returns the Metal1 pad."""
        self.rect("GatPoly", x + 0.34, y + 1.1, x + 0.34 + length, y + 1.48)
        middle = x + 0.34 + length / 2
        self.rect("Cont", middle - 0.08, y + 1.25, middle + 0.08, y + 1.41)
        pad = (middle - 0.23, y + 1.2, middle + 0.23, y + 1.5)
        self.rect("Metal1", *pad)
        return pad


# output

def picture(gds, png, extent, hidden=(51, 52, 63)):
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_layer in hidden:
            layer.visible = False
    view.zoom_fit()
    (x0, y0), (x1, y1) = extent
    view.save_image(png, 800, max(200, round(800 * (y1 - y0) / (x1 - x0))))


def main(cell_name, build):
    """Command line of every layout script: OUTPUT.gds [--png]; build(cells_dir) returns the top cell
    and a list of problems, and any problem fails the script after the GDS is written."""
    started = time.time()
    args = [arg for arg in sys.argv[1:] if not arg.startswith("--")]
    output = args[0] if args else os.path.join(ROOT, "build", "layout", cell_name + ".gds")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    top, problems = build(os.path.join(ROOT, "build", "layout", cell_name + ".tmp"))
    library = gdstk.Library(cell_name)
    library.add(top, *top.dependencies(True))
    library.write_gds(output)
    extent = top.bounding_box()
    (x0, y0), (x1, y1) = extent
    for problem in problems:
        print(problem)
    print(f"{output}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(problems)} problems, {time.time() - started:.1f} s")
    if "--png" in sys.argv:
        picture(output, os.path.join(ROOT, "doc", cell_name + "_layout.png"), extent)
    sys.exit(1 if problems else 0)


# placed kit devices and their wiring, for the scripts that join pins by trunks

M1, M2, M3, M4, M5, TM1 = (LAYERS[name] for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"))
VIA_ABOVE = {M1: LAYERS["Via1"], M2: LAYERS["Via2"], M3: LAYERS["Via3"], M4: LAYERS["Via4"]}
ABOVE = {M1: M2, M2: M3, M3: M4, M4: M5}
SPACE = {M2: 0.22, M3: 0.22, M4: 0.22}
BUILDER = {"pmos": "mos", "nmos": "mos", "npn": "npn", "rppd": "res", "rhigh": "res", "cmim": "cmim"}
TERMINALS = {"pmos": "dgs", "nmos": "dgs", "npn": "cbe", "rppd": "ab", "rhigh": "ab", "cmim": "tb"}


def device_calls(sizes, npn1):
    """PCell calls for a block's SIZES, each device's cell named NAME_dev; every Nx = 1 npn13G2
    shares the kit's fixed cell, named npn1."""
    calls = {}
    for name, size in sizes.items():
        kind = size[0]
        if kind == "npn" and size[1] == 1:
            calls[npn1] = ("npn13G2_fixed", {})
        elif kind in ("pmos", "nmos"):
            calls[name + "_dev"] = (kind + "HV", {"w": um(size[1]), "l": um(size[2]), "ng": str(size[3])})
        elif kind == "npn":
            calls[name + "_dev"] = ("npn13G2", {"Nx": size[1]})
        elif kind == "cmim":
            calls[name + "_dev"] = ("cmim", {"w": um(size[1]), "l": um(size[1])})
        else:
            calls[name + "_dev"] = (kind, {"w": um(size[1]), "l": um(size[2]), "b": "0"})
    return calls


class Device:
    """A kit cell placed at (x, y), upright (R0), mirrored in y (MX) or transposed (T), with the
    straps that bring its terminals out as pins. size is the block's SIZES entry; shift moves a
    capacitor's top-plate stack off its centre."""

    def __init__(self, name, size, x, y, mode="R0", cell=None, shift=None):
        self.name, self.size, self.x, self.y, self.mode = name, size, x, y, mode
        self.kind = size[0]
        self.cell = cell or name + "_dev"
        self.shift = shift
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
        cell = cells[self.cell]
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
            self.box(LAYERS["GatPoly"], g, top, g + l, top + 0.50)
            self.box(LAYERS["Cont"], g + l / 2 - 0.08, top + 0.27, g + l / 2 + 0.08, top + 0.43)
        self.box(LAYERS["GatPoly"], gates[0], top + 0.20, gates[-1] + l, top + 0.50)
        bar0 = min(gates[0] + l / 2 - 0.13, (gates[0] + gates[-1] + l) / 2 - 0.30)
        bar1 = max(gates[-1] + l / 2 + 0.13, (gates[0] + gates[-1] + l) / 2 + 0.30)
        self.box(M1, bar0, top + 0.22, bar1, top + 0.48)
        self.pin("g", M1, bar0, top + 0.22, bar1, top + 0.48)
        # p+ poly under the gate contacts too
        if self.kind == "pmos":
            self.box(LAYERS["pSD"], -0.18, top, width + 0.18, top + 0.60)
        for terminal, chosen, yc in (("s", strips[0::2], top - 0.30), ("d", strips[1::2], 0.30)):
            for x in chosen:
                self.box(M1, x - 0.105, yc - 0.145, x + 0.105, yc + 0.145)
                self.box(VIA_ABOVE[M1], x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)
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
        shift = -w / 4 if self.shift is None else self.shift
        xt, xb = snap(w / 2 + shift), snap(w / 2 - shift)
        yt, yb = w + 1.25, -1.5
        if w < 3:
            # the kit's plate strap of a small capacitor is narrower than TM1.a
            self.box(TM1, min(xt - 0.82, 0.37), 0.37, max(xt + 0.82, w - 0.37), yt + 0.63)
        else:
            self.box(TM1, xt - 0.82, w - 1.0, xt + 0.82, yt + 0.63)
        self.box(LAYERS["TopVia1"], xt - 0.21, yt - 0.21, xt + 0.21, yt + 0.21)
        self.box(M5, xt - 0.35, yt - 0.35, xt + 0.35, yt + 0.35)
        self.box(M5, xb - 0.35, yb - 0.35, xb + 0.35, -0.5)
        for x, y in ((xt, yt), (xb, yb)):
            for layer in (M3, M4):
                self.box(layer, x - 0.35, y - 0.35, x + 0.35, y + 0.35)
                for dx in (-0.205, 0.205):
                    for dy in (-0.205, 0.205):
                        self.box(VIA_ABOVE[layer], x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)
        self.pin("t", M3, xt, yt, xt, yt)
        self.pin("b", M3, xb, yb, xb, yb)


class WiredDrawing(Drawing):
    """A drawing that remembers which net each Metal2 to Metal4 shape carries, to check their spacing."""

    def __init__(self, cell):
        super().__init__(cell)
        self.wires = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        super().rect(layer, x0, y0, x1, y1)
        if net is not None and layer in SPACE:
            self.wires.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def via(self, lower, x, y, net):
        self.rect(VIA_ABOVE[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if lower != M1:
            self.rect(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self.rect(ABOVE[lower], x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def check(self):
        """Pairs of shapes of different nets, or of one net that do not touch, closer than the metal's space."""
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
