import os
import re
from collections import defaultdict

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "RES": (24, 0), "Via2": (29, 0), "Metal3": (30, 0), "EmWind": (33, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "HeatRes": (52, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
VIA_RULES = {  # size, space inside arrays, enclosure
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}

# DC CURRENT LIMITS
# DCCURRENTDENSITY AVERAGE of the technology LEF of the kit's standard cells.
# The kit's DRC deck checks none of them.
METAL_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                   "TopMetal1": 15.0, "TopMetal2": 16.0}
CUT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# NO-FILL LAYERS
# Datatype 23 of each metal, as the kit's NoFillerStack cell draws them. Its
# Activ and GatPoly no-fill layers are left out: Magic reads them as
# obstructions over the devices and then extracts no device under them.
NO_FILL = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}


class DrawError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def substrate_ring(drawing, margin, width, net=None):
    """ptap1 strips with their Metal1 around everything drawn so far; returns the ring's outer corners."""
    inner = drawing.top.dbbox()
    x0, y0 = inner.left - margin - width, inner.bottom - margin - width
    x1, y1 = inner.right + margin + width, inner.top + margin + width
    strips = [(x0, y0, x1 - x0, width), (x0, y1 - width, x1 - x0, width),
              (x0, y0 + width, width, y1 - y0 - 2 * width), (x1 - width, y0 + width, width, y1 - y0 - 2 * width)]
    for left, bottom, w, h in strips:
        drawing.place(drawing.pcell("ptap1", {"w": f"{snap(w):.3f}u", "l": f"{snap(h):.3f}u"}), left, bottom)
    for left, bottom, right, top in [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1),
                                     (x1 - width, y0, x1, y1)]:
        drawing.box("Metal1", left + 0.14, bottom + 0.14, right - 0.14, top - 0.14, net=net)
    return x0, y0, x1, y1


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    return float(found[1]) * scale.get(found[2], 1.0)


# SCHEMATIC

def read_block(path, name):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, ports, devices, ideal = False, [], [], []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0], "nodes": plain[:-1], "model": plain[-1], "params": params})
        elif inside and not words[0].startswith("."):
            ideal.append(words[0])
    if not ports:
        raise DrawError(f"{path} holds no subcircuit {name}")
    return ports, devices, ideal


def pcell_params(device):
    params = {key.lower(): value for key, value in device["params"].items()}
    if device["model"].startswith("npn13G2"):
        return "npn13G2", {"Nx": int(params.get("nx", 1))}
    if device["model"] == "cap_cmim":
        return "cmim", {"w": params["w"], "l": params["l"]}
    # The PCells put the far head at l plus a fixed offset, so an l off the
    # 5 nm grid draws off-grid shapes. l is rounded to the grid, within LVS's 1%.
    found = {"w": params["w"], "l": f"{snap(number(params['l']) * 1e6):.3f}u"}
    if "b" in params:
        found["b"] = params["b"]
    return device["model"], found


# DRAWING

class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.nets = defaultdict(lambda: defaultdict(pya.Region))
        self.merged = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, left, bottom, right, top, cell=None, net=None):
        """A box; with net, it is also kept as part of that net for the current table."""
        shape = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
        (cell or self.top).shapes(self.layer(layer)).insert(shape)
        if net:
            self.nets[net][layer].insert(shape.to_itype(self.layout.dbu))
            self.merged.pop((net, layer), None)
        return shape

    def half(self, layer, side, left, near, right, far, net=None):
        """A box given by its distances from the centre line, in the upper (side 1) or lower half."""
        bottom, top = sorted((side * near, side * far))
        return self.box(layer, left, bottom, right, top, net=net)

    def no_fill(self, left, bottom, right, top):
        """Keeps the chip's fill out of a box on every layer that fill reaches."""
        for number in NO_FILL.values():
            box = pya.DBox(snap(left), snap(bottom), snap(right), snap(top))
            self.top.shapes(self.layout.layer(number, 23)).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise DrawError(f"the kit has no PCell {name}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DTrans(rotation, mirror, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def put(self, cell, side, left, near):
        """Places a cell with its own +y towards the centre line, outline's left edge at left and inner edge at near."""
        outline = cell.dbbox()
        return self.place(cell, left - outline.left, side * (near + outline.top), mirror=side > 0)

    def pins(self, cell, layer="Metal1", trans=None):
        """A PCell's pin boxes, lowest first."""
        index = self.layout.layer(LAYERS[layer][0], 2)
        boxes = [shape.dbbox().transformed(trans or pya.DTrans()) for shape in cell.shapes(index).each()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def vias(self, cut, left, bottom, right, top, net=None):
        size, space, enclosure = VIA_RULES[cut]
        pitch = size + space
        width, height = right - left - 2 * enclosure, top - bottom - 2 * enclosure
        if width < size or height < size:
            raise DrawError(f"no room for {cut} in ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f})")
        columns, rows = int((width - size) // pitch) + 1, int((height - size) // pitch) + 1
        x0 = snap((left + right - (columns - 1) * pitch - size) / 2)
        y0 = snap((bottom + top - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                self.box(cut, x0 + column * pitch, y0 + row * pitch, x0 + column * pitch + size, y0 + row * pitch + size,
                         net=net)
        return columns * rows

    def count(self, layer, left, bottom, right, top):
        inside = pya.Region(pya.DBox(left, bottom, right, top).to_itype(self.layout.dbu))
        return pya.Region(self.top.shapes(self.layer(layer))).inside(inside).count()

    def stack(self, bottom, top, left, lower, right, upper, net=None):
        """Metals from bottom to top over one box, joined by via arrays."""
        first, last = METALS.index(bottom), METALS.index(top)
        for n in range(first, last + 1):
            self.box(METALS[n], left, lower, right, upper, net=net)
        for n in range(first, last):
            self.vias(CUTS[n], left, lower, right, upper, net=net)

    # CURRENT CAPACITY
    # Only shapes drawn with a net count towards it.

    def net_layer(self, net, layer):
        """The net's shapes on one layer, merged."""
        if (net, layer) not in self.merged:
            self.merged[(net, layer)] = self.nets[net][layer].merged()
        return self.merged[(net, layer)]

    def across(self, net, layers, x0, y0, x1, y1):
        """mA that the net's metals carry across the cut line from (x0, y0) to (x1, y1), which runs along x or y."""
        if x0 != x1 and y0 != y1:
            raise DrawError("a cut line runs along x or along y")
        grow = 0.001
        line = pya.DBox(min(x0, x1) - grow, min(y0, y1) - grow, max(x0, x1) + grow, max(y0, y1) + grow)
        total = 0.0
        for layer in layers:
            crossed = (self.net_layer(net, layer) & pya.Region(line.to_itype(self.layout.dbu))).merged()
            for polygon in crossed.each():
                box = polygon.bbox().to_dtype(self.layout.dbu)
                total += METAL_MA_PER_UM[layer] * (box.height() if x0 == x1 else box.width())
        return total

    def through(self, net, cut, left, bottom, right, top):
        """mA that the net's cuts of one kind inside a box carry."""
        inside = pya.Region(pya.DBox(left, bottom, right, top).to_itype(self.layout.dbu))
        return CUT_MA[cut] * self.net_layer(net, cut).inside(inside).count()


class CurrentTable:
    """Each net's sections against the current they must carry; a short section fails the drawing."""

    def __init__(self, block):
        self.block, self.rows = block, []

    def add(self, net, section, need_ma, have_ma):
        self.rows.append((net, section, need_ma, have_ma))

    def lines(self):
        found = [f"{self.block}: current table (kit DC limits), net, section, needed mA, capacity mA"]
        for net, section, need, have in self.rows:
            mark = "" if have >= need else "  SHORT"
            found.append(f"{self.block}:   {net:4s} {section:44s} {need:7.2f} {have:8.2f}{mark}")
        return found

    def check(self):
        short = [f"{net} {section}" for net, section, need, have in self.rows if have < need]
        if short:
            raise DrawError(f"{self.block}: short of current capacity at " + ", ".join(short))
