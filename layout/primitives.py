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

    def tap(self, x, y, well=False):
        """A 1 x 1 um tie with its lower left corner at (x, y), in Metal1: to the substrate, or to an NWell."""
        self.rect("Activ", x, y, x + 1, y + 1)
        self.rect("Metal1", x + 0.08, y + 0.03, x + 0.92, y + 0.97)
        for i in range(3):
            for j in range(3):
                cx, cy = x + 0.08 + 0.34 * i, y + 0.08 + 0.34 * j
                self.rect("Cont", cx, cy, cx + 0.16, cy + 0.16)
        if well:
            self.rect("NWell", x - 0.24, y - 0.24, x + 1.24, y + 1.24)
        else:
            self.rect("pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)
            self.rect("Substrate", x, y, x + 1, y + 1)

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
