import math
import os
from collections import Counter, defaultdict

import pya

from drawing import (METAL_MA_PER_UM, ROOT, CurrentTable, Drawing, DrawError, number, pcell_params, read_block, snap,
                     substrate_ring)

# ROWS
# Heights in a row run from the bottom of its fingers, which all start on the
# row's line, so the tap strip under them takes every source that sits on the
# segment's own bulk.
FINGER = 10.0                  # tallest finger in a row; wider ones are folded
TAP = (-1.75, -0.95)           # tap strip under each segment
TAP_METAL = (-1.65, -1.05)     # its Metal1
ROW_BOTTOM = -2.1
WELL = (-1.99, 0.31)           # NWell below the tap and above the fingers
RAIL_REACH = -1.2              # source strips on the rail run down to here
COMB = (-0.6, -0.3)            # Metal1 joining source strips that leave on a stub
GATE_POLY = (0.1, 0.6)         # above the fingers
GATE_CONTACT = (0.36, 0.52)
GATE_METAL = (0.31, 0.57)
PAD = 0.145                    # half height of a drain pad on a strip
STUB = 0.3                     # Metal2 stub width
SOURCE_STUB = (-0.55, -0.25)
DRAIN_STUB = 0.55              # leftmost start of a drain stub
TIE = 0.15                     # half width of a dummy's gate tie down to the rail, over its gate
GAP = 0.25                     # between pieces of a segment
RESISTOR_GAP = 0.8             # around a resistor
RESISTOR_LIFT = 0.7            # resistor outline above the row's line
SEGMENT_MARGIN = 0.3           # tap strip beyond the pieces
SEGMENT_GAP = 2.0              # between segments, room for the wells
COLUMN_GAP = 6.0               # between the main part of the rows and the side column

# CHANNELS AND TRUNKS
TRACK = 0.3
WIDE_TRACK = 0.6               # supplies
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
CHANNEL_LEAST = 1.5
SHORTEST = 0.6                 # shortest track, for Metal3's minimum area
TRUNK = 0.3
POWER_TRUNK = 1.0
TRUNK_SPACE = 0.4
TRUNK_STEP = 0.05
STACK = 1.0                    # width of a via stack onto a strap
STACK_PITCH = 12.0
STRAP_GAP = 1.0                # between Metal5 straps of neighbouring rows
STRAP_MOST = 28.0              # a wider strap would need slits
BAR_GAP = 2.0
MARGIN = 1.5                   # from the drawing to the substrate ring
RING = 0.78
ROW_PITCH_GUESS = 21.0         # array row with its channel, to choose the array's shape

# DESIGN CURRENTS
# Worst case at code 7 on the schematic, at ff with rppd bcs, 1.32 V and
# 85 C, every output into 0.85 V. All fingers of an output carry one
# current there, so a row's share follows its finger count.
OUTPUT_MA = {"IB1": 4.0, "IB2": 5.6, "IB3": 3.8, "IB4": 5.4}
CORE_MA = 1.0                  # all the rest, 0.95 mA there
HEADROOM = 1.1                 # metal sized over the design currents


class Piece:
    """Fingers of one device, a resistor, a dummy finger, or the stub of a tap, placed in a row.

    Coordinates are relative to the piece's origin: for a transistor the lower
    left corner of its active area, which sits on the row's line."""

    def __init__(self, role, name, nets, kind=None, fingers=1, width=0.0, length=0.0, device=None):
        self.role, self.name, self.nets, self.kind = role, name, nets, kind
        self.fingers, self.width, self.length, self.device = fingers, width, length, device

    def prepare(self, drawing, bulk):
        """Reads the kit's cell and works out the piece's extent."""
        self.rail = self.role == "dummy" or (self.role == "mos" and self.nets["source"] == bulk)
        if self.role in ("mos", "dummy"):
            self.cell = drawing.pcell(self.kind, {"w": f"{self.fingers * self.width:.3f}u", "l": f"{self.length:.3f}u",
                                                  "ng": str(self.fingers)})

            def boxes(layer):
                found = {(b.left, b.bottom, b.right, b.top) for b in (s.dbbox() for s in self.cell.shapes(drawing.layer(layer)).each())}
                return [pya.DBox(*b) for b in sorted(found)]

            self.strips, self.stripes = boxes("Metal1"), boxes("GatPoly")
            self.active = max(b.right for b in boxes("Activ"))
            self.drain_x = max(self.active - STUB, DRAIN_STUB)
            if self.role == "dummy":
                self.extent = (0.0, self.active)
            else:
                self.extent = (0.0 if self.rail else SOURCE_STUB[0], max(self.active, self.drain_x + STUB))
            self.top = self.width + GATE_POLY[1]
        elif self.role == "resistor":
            self.cell = drawing.pcell(*pcell_params(self.device))
            outline = self.cell.dbbox()
            self.turned = outline.height() + RESISTOR_LIFT > FINGER
            rotation = 1 if self.turned else 0
            placed = outline.transformed(pya.DTrans(rotation, False, 0, 0))
            self.trans = pya.DTrans(rotation, False, RESISTOR_GAP - placed.left, RESISTOR_LIFT - placed.bottom)
            self.extent = (0.0, placed.width() + 2 * RESISTOR_GAP)
            self.top = RESISTOR_LIFT + placed.height()
        else:
            self.extent, self.top = (0.0, STUB), 0.0

    def stubs(self, drawing, x):
        """(net, left, right, bottom above the row's line) of every stub that leaves the piece at x."""
        if self.role == "tap":
            return [(self.nets["bulk"], x, x + STUB, TAP_METAL[0] + 0.1)]
        if self.role == "resistor":
            found = []
            for n, (head, net) in enumerate(zip(self.heads(drawing, x, 0), self.nets["ends"])):
                if self.turned:
                    left = (head.left + head.right - STUB) / 2
                else:
                    left = head.left + 0.1 if n == 0 else head.right - 0.1 - STUB
                found.append((net, left, left + STUB, head.center().y - 0.15))
            return found
        if self.role == "dummy":
            return []
        found = [(self.nets["drain"], x + self.drain_x, x + self.drain_x + STUB, self.width / 2 - PAD),
                 (self.nets["gate"], x, x + STUB, self.width + GATE_METAL[0])]
        if not self.rail:
            found.append((self.nets["source"], x + SOURCE_STUB[0], x + SOURCE_STUB[1], COMB[0]))
        return found

    def heads(self, drawing, x, y):
        trans = pya.DTrans(x, y) * self.trans
        return sorted(drawing.pins(self.cell, trans=trans), key=lambda b: (b.left, b.bottom))

    def draw(self, drawing, x, y):
        if self.role == "tap":
            drawing.vias("Via1", x - 0.05, y + TAP_METAL[0], x + STUB + 0.05, y + TAP_METAL[1], net=self.nets["bulk"])
            return
        if self.role == "resistor":
            drawing.top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y) * self.trans))
            for net, left, right, bottom in self.stubs(drawing, x):
                drawing.vias("Via1", left - 0.05, y + bottom, right + 0.05, y + bottom + 0.3, net=net)
            return
        drawing.place(self.cell, x, y)
        width, even, odd = self.width, self.strips[0::2], self.strips[1::2]

        # GATE
        pad = max(0.0, (0.3 - self.length) / 2)
        drawing.box("GatPoly", x + self.stripes[0].left - pad, y + width + GATE_POLY[0],
                    x + self.stripes[-1].right + pad, y + width + GATE_POLY[1])
        centres = [(s.left + s.right) / 2 for s in self.stripes]
        for centre in centres:
            drawing.box("Cont", x + centre - 0.08, y + width + GATE_CONTACT[0], x + centre + 0.08, y + width + GATE_CONTACT[1])
        drawing.box("Metal1", x, y + width + GATE_METAL[0], x + max(centres[-1] + 0.13, STUB), y + width + GATE_METAL[1])

        # SOURCES AND DRAINS
        for strip in (self.strips if self.role == "dummy" else even):
            drawing.box("Metal1", x + strip.left, y + (RAIL_REACH if self.rail else COMB[0]), x + strip.right, y)
        if self.role == "dummy":
            drawing.box("Metal1", x + centres[0] - TIE, y + RAIL_REACH, x + centres[0] + TIE, y + width + GATE_METAL[1])
            return
        source, drain = self.nets["source"], self.nets["drain"]
        if not self.rail:
            drawing.box("Metal1", x + SOURCE_STUB[0], y + COMB[0], x + even[-1].right, y + COMB[1], net=source)
            drawing.vias("Via1", x + SOURCE_STUB[0], y + COMB[0], x + SOURCE_STUB[1], y + COMB[1], net=source)
        # Centres are snapped before the via is sized, since a finger width
        # such as 7.25 um puts the middle half a grid step off and the two
        # edges would then round apart to a 0.185 um cut.
        middle = snap(y + width / 2)
        for strip in odd:
            centre = snap(x + (strip.left + strip.right) / 2)
            drawing.box("Metal1", centre - 0.105, middle - PAD, centre + 0.105, middle + PAD, net=drain)
            drawing.box("Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095, net=drain)
        first = x + (odd[0].left + odd[0].right) / 2 - 0.105
        drawing.box("Metal2", first, middle - PAD, x + self.drain_x + STUB, middle + PAD, net=drain)
        drawing.box("Via1", x + 0.055, y + width + 0.345, x + 0.245, y + width + 0.535, net=self.nets["gate"])


class Segment:
    """Pieces on one tap strip and, for PMOS, in one well."""

    def __init__(self, kind, bulk, pieces):
        self.kind, self.bulk, self.pieces = kind, bulk, pieces

    def prepare(self, drawing, supply):
        self.plane = self.bulk == supply
        if not self.plane:
            self.pieces.insert(0, Piece("tap", "tap", {"bulk": self.bulk}))
        for piece in self.pieces:
            piece.prepare(drawing, self.bulk)
        self.measure()

    def measure(self):
        self.width = sum(p.extent[1] - p.extent[0] for p in self.pieces) + GAP * (len(self.pieces) - 1) + 2 * SEGMENT_MARGIN
        self.top = max(p.top for p in self.pieces)

    def place(self, left):
        """Origins of the pieces for a segment starting at left."""
        self.left, x = left, left + SEGMENT_MARGIN
        self.origins = []
        for piece in self.pieces:
            self.origins.append(x - piece.extent[0])
            x += piece.extent[1] - piece.extent[0] + GAP
        self.right = x - GAP + SEGMENT_MARGIN


# SCHEMATIC

def transistor(device):
    params = {key.lower(): value for key, value in device["params"].items()}
    width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
    fingers = int(number(params.get("ng", "1")))
    # A finger taller than a row is folded, on a 10 nm grid where possible.
    if width / fingers > FINGER + 1e-9:
        low = math.ceil(width / FINGER - 1e-9)
        fingers = next((n for n in range(low, low + 8) if abs(width / n * 100 - round(width / n * 100)) < 1e-6), low)
    drain, gate, source, bulk = device["nodes"][:4]
    return {"name": device["name"], "kind": "pmos" if "pmos" in device["model"] else "nmos",
            "width": snap(width / fingers), "length": length, "fingers": fingers,
            "nets": {"drain": drain, "gate": gate, "source": source, "bulk": bulk}}


def mos_piece(unit, fingers=None):
    return Piece("mos", unit["name"], unit["nets"], unit["kind"], fingers or unit["fingers"], unit["width"], unit["length"])


def dummy(unit, fingers=1):
    return Piece("dummy", "dummy", {}, unit["kind"], fingers, unit["width"], unit["length"])


def sized(ma, layer, least, step):
    """Narrowest width of a metal on a grid of step, and no less than least, that carries ma with headroom."""
    return max(least, snap(math.ceil(ma * HEADROOM / METAL_MA_PER_UM[layer] / step - 1e-9) * step))


def align(pieces):
    """Gives prepared pieces one margin on each side of their active area, so that equal ones line up in columns."""
    left = min(p.extent[0] for p in pieces)
    extra = max(p.extent[1] - p.active for p in pieces)
    for piece in pieces:
        piece.extent = (left, piece.active + extra)


def resistor(device):
    return Piece("resistor", device["name"], {"ends": device["nodes"][:2]}, device=device)


def units_of(unit, count):
    """A wide device as count equal units."""
    if unit["fingers"] % count:
        raise DrawError(f"{unit['name']} has {unit['fingers']} fingers, which do not split into {count} units")
    return [dict(unit, fingers=unit["fingers"] // count) for _ in range(count)]


def resistors_of(device, count):
    """A wide resistor as count parallel ones of the same length."""
    width = number(device["params"]["w"]) * 1e6 / count
    return [dict(device, params=dict(device["params"], w=f"{width:g}u")) for _ in range(count)]


def interleave(streams):
    """One list in which every stream is spread evenly."""
    streams = [s for s in streams if s]
    total, taken, merged = sum(len(s) for s in streams), [0] * len(streams), []
    for n in range(total):
        pick = max((i for i in range(len(streams)) if taken[i] < len(streams[i])),
                   key=lambda i: len(streams[i]) * (n + 1) / total - taken[i])
        merged.append(streams[pick][taken[pick]])
        taken[pick] += 1
    return merged


def matched(units):
    """Pieces in netlist order, each pair of equal devices on one gate drawn as A B B A."""
    pieces, left = [], list(units)
    while left:
        unit = left.pop(0)
        twin = next((u for u in left if u["kind"] == unit["kind"] and u["nets"]["gate"] == unit["nets"]["gate"]
                     and (u["width"], u["length"], u["fingers"]) == (unit["width"], unit["length"], unit["fingers"])), None)
        if twin and unit["fingers"] > 1:
            left.remove(twin)
            half = unit["fingers"] // 2
            pieces += [mos_piece(unit, half), mos_piece(twin, half), mos_piece(twin, unit["fingers"] - half),
                       mos_piece(unit, unit["fingers"] - half)]
        else:
            pieces.append(mos_piece(unit))
    return pieces


class Plan:
    """The bias core's devices sorted by role."""

    def __init__(self, ports, devices):
        self.vcc, self.gnd = ports[0], ports[1]
        units = [transistor(d) for d in devices if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
        resistors = [d for d in devices if d["model"] in ("rppd", "rsil", "rhigh")]
        if len(units) + len(resistors) != len(devices):
            raise DrawError("the bias core holds devices other than sg13_lv transistors and poly resistors")

        # OUTPUT ARRAY
        # Every PMOS on the supply with the fingers of the largest one: the
        # output mirrors' base groups and trim segments, the reference and the
        # start-up's copy of it.
        supplied = [u for u in units if u["kind"] == "pmos" and u["nets"]["source"] == self.vcc and u["nets"]["bulk"] == self.vcc]
        self.unit = max(supplied, key=lambda u: u["fingers"])
        self.array = [u for u in supplied if (u["width"], u["length"]) == (self.unit["width"], self.unit["length"])]
        gates = Counter()
        for u in self.array:
            gates[u["nets"]["gate"]] += u["fingers"]
        self.reference = gates.most_common(1)[0][0]
        segment_gates = {u["nets"]["gate"] for u in self.array} - {self.reference}

        # SWITCHES AND DECODER
        rest = [u for u in units if u not in self.array]
        self.switches = defaultdict(list)
        for u in rest:
            net = next((n for n in (u["nets"]["drain"], u["nets"]["source"]) if n in segment_gates), None)
            if net:
                self.switches[net].append(u)
        rest = [u for u in rest if not any(u in group for group in self.switches.values())]
        self.decoder, driven = [], set(ports[6:])
        while True:
            found = [u for u in rest if u["nets"]["gate"] in driven and u not in self.decoder]
            if not found:
                break
            self.decoder += found
            driven |= {u["nets"][end] for u in found for end in ("drain", "source")} - {self.vcc, self.gnd}
        self.decoder.sort(key=lambda u: units.index(u))
        rest = [u for u in rest if u not in self.decoder]

        # PTAT PAIR AND DISTRIBUTION
        # The gate line with the most NMOS fingers is the pair's. Its diode
        # is XM1, and the device with its source off ground is the wide one,
        # drawn as units of XM1's size around it. A grounded device whose drain
        # goes through a resistor to two stacked cascodes is a chain of copies,
        # drawn as unit chains of XM1's size whose inner nets join them again.
        nmos = [u for u in rest if u["kind"] == "nmos"]
        weight = Counter()
        for u in nmos:
            weight[u["nets"]["gate"]] += u["fingers"]
        self.line = weight.most_common(1)[0][0]
        self.centre = [u for u in nmos if u["nets"]["gate"] == self.line and u["nets"]["drain"] == self.line]
        wide = [u for u in nmos if u["nets"]["gate"] == self.line and u["nets"]["source"] != self.gnd]
        if len(self.centre) != 1 or len(wide) != 1 or wide[0]["fingers"] != 8 * self.centre[0]["fingers"]:
            raise DrawError(f"expected one diode on {self.line} and one device eight times its size for the 3 x 3 pair")
        self.pair = units_of(wide[0], 8)
        self.copies, taken = [], set()
        for u in nmos:
            if u["nets"]["gate"] != self.line or u["nets"]["source"] != self.gnd or u in self.centre:
                continue
            ballast = [r for r in resistors if u["nets"]["drain"] in r["nodes"][:2]]
            if len(ballast) != 1:
                continue
            far = next(n for n in ballast[0]["nodes"][:2] if n != u["nets"]["drain"])
            first = [c for c in nmos if c["nets"]["source"] == far]
            second = [c for c in nmos if len(first) == 1 and c["nets"]["source"] == first[0]["nets"]["drain"]]
            if len(first) == 1 and len(second) == 1:
                count = u["fingers"] // self.centre[0]["fingers"]
                for parts in zip(units_of(u, count), resistors_of(ballast[0], count),
                                 units_of(first[0], count), units_of(second[0], count)):
                    self.copies.append([mos_piece(parts[0]), resistor(parts[1]), mos_piece(parts[2]), mos_piece(parts[3])])
                taken |= {u["name"], first[0]["name"], second[0]["name"], ballast[0]["name"]}
        rest = [u for u in rest if u["name"] not in taken and u not in self.centre and u not in wide]
        self.core_nmos = [u for u in rest if u["kind"] == "nmos"]
        self.core_pmos = [u for u in rest if u["kind"] == "pmos"]
        self.core_resistors = [r for r in resistors if r["name"] not in taken]

    def grid(self):
        """The output array, rows of units (None for a dummy) from the bottom.

        Fingers go in twins placed point-symmetrically about the array's
        centre, so every group has its centroid there. The base groups are
        spread over the whole array, the segments on each shared gate line
        over a band of rows, and the four outputs' segments on one line are
        interleaved with each other."""
        twins = {u["name"]: [u] * (u["fingers"] // 2) for u in self.array}
        singles = [u for u in self.array if u["fingers"] % 2]
        base = interleave([twins[u["name"]] for u in self.array if u["nets"]["gate"] == self.reference])
        segments = []
        for gate in sorted(self.switches):
            segments += interleave([twins[u["name"]] for u in self.array if u["nets"]["gate"] == gate])
        order = interleave([base, segments])
        shared = (len(singles) + 1) // 2
        pitch = self.unit["length"] + 0.68 + GAP          # the kit's finger with its diffusion ends
        _, rows, columns = min((abs(-(-(len(order) + shared) // (r // 2)) * pitch - r * ROW_PITCH_GUESS), r,
                                -(-(len(order) + shared) // (r // 2))) for r in range(2, 80, 2))
        grid = [[None] * columns for _ in range(rows)]
        half = [(r, c) for r in range(rows // 2) for c in range(columns)]
        central = sorted(half, key=lambda rc: (rows / 2 - 1 - rc[0], abs(rc[1] - (columns - 1) / 2), rc[1]))[:shared]
        for n, (r, c) in enumerate(central):
            grid[r][c] = singles[2 * n]
            grid[rows - 1 - r][columns - 1 - c] = singles[2 * n + 1] if 2 * n + 1 < len(singles) else None
        slots = [rc for rc in half if rc not in central]
        for (r, c), unit in zip(slots, interleave([order, [None] * (len(slots) - len(order))])):
            grid[r][c] = grid[rows - 1 - r][columns - 1 - c] = unit
        return grid


def floorplan(drawing, plan):
    """Rows from the bottom up as (main segments, side segments, supply of the strap)."""
    vcc, gnd = plan.vcc, plan.gnd
    grid = plan.grid()

    # SWITCHES
    # A gate line's switch set goes to a row that holds its fingers, the one
    # with the least switch width so far.
    counts = [Counter(u["nets"]["gate"] for u in row if u) for row in grid]
    load = [0.0] * len(grid)
    switch_rows = defaultdict(list)
    for gate in sorted(plan.switches, key=lambda g: (sum(1 for row in counts if row[g]), g)):
        row = min((r for r in range(len(grid)) if counts[r][gate]), key=lambda r: (load[r], -counts[r][gate], r))
        switch_rows[row].append(gate)
        load[row] += sum(u["width"] * u["fingers"] for u in plan.switches[gate])

    # OUTPUT ARRAY ROWS
    # A dummy finger closes each end of every row.
    rows = []
    for r, line in enumerate(grid):
        fingers = [mos_piece(u, 1) if u else dummy(plan.unit) for u in line]
        main = [Segment("pmos", vcc, [dummy(plan.unit)] + fingers + [dummy(plan.unit)])]
        side = [Segment(kind, supply, [mos_piece(u) for gate in switch_rows.get(r, []) for u in plan.switches[gate]
                                       if u["kind"] == kind]) for kind, supply in (("pmos", vcc), ("nmos", gnd))]
        rows.append([main, [s for s in side if s.pieces], vcc])

    # CORE PMOS
    wells = defaultdict(list)
    for u in plan.core_pmos:
        wells[u["nets"]["bulk"]].append(u)
    rows.append([[Segment("pmos", bulk, matched(group)) for bulk, group in sorted(wells.items(), key=lambda i: i[0] != vcc)],
                 [], vcc])

    for main, side, supply in rows:
        for segment in main + side:
            segment.prepare(drawing, supply)
    width = max(sum(s.width for s in main) + SEGMENT_GAP * (len(main) - 1) for main, _, _ in rows)

    # PTAT PAIR, CORE NMOS AND COPIES
    # The pair's 3 x 3 array, XM1 in the centre, starts five rows: its own
    # three between a row of dummy units below and one above, and a dummy
    # finger at each end of all five. Every piece of the array keeps the same
    # margins round its active area, so the columns line up and XM2's units
    # have their centroid on XM1. The core NMOS and its resistors follow the
    # pair in the middle row, and the copies fill the rest beside them.
    unit = plan.centre[0]
    square = plan.pair[:4] + plan.centre + plan.pair[4:]
    blank = [None] * 3
    starts = [blank] + [square[3 * n:3 * n + 3] for n in range(3)] + [blank]
    starts = [[dummy(unit)] + [mos_piece(u) if u else dummy(unit, unit["fingers"]) for u in units] + [dummy(unit)]
              for units in starts]
    resistors = sorted((resistor(r) for r in plan.core_resistors), key=lambda p: (number(p.device["params"]["l"]), p.name))
    starts[2] += matched(plan.core_nmos) + resistors
    lower = len(rows)
    segments = [Segment("nmos", gnd, pieces) for pieces in starts]
    for segment in segments:
        segment.prepare(drawing, gnd)
    align([p for segment in segments for p in segment.pieces[:5]])
    for segment in segments:
        segment.measure()
        rows.append([[segment], [], gnd])
    pair_rows = range(lower, lower + len(segments))
    for copy in plan.copies:
        trial = Segment("nmos", gnd, copy)
        trial.prepare(drawing, gnd)
        target = next((row for row in rows[lower:] if row[0][0].width + trial.width - 2 * SEGMENT_MARGIN + GAP <= width), None)
        if target is None:
            rows.append([[trial], [], gnd])
        else:
            target[0][0].pieces += copy
            target[0][0].width += trial.width - 2 * SEGMENT_MARGIN + GAP
            target[0][0].top = max(target[0][0].top, trial.top)

    # DECODER
    # Spread over the side column of the pair's and copies' rows.
    upper = rows[lower:]
    for n, row in enumerate(upper):
        chunk = plan.decoder[n * len(plan.decoder) // len(upper):(n + 1) * len(plan.decoder) // len(upper)]
        for kind, supply in (("nmos", gnd), ("pmos", vcc)):
            pieces = [mos_piece(u) for u in chunk if u["kind"] == kind]
            if pieces:
                segment = Segment(kind, supply, pieces)
                segment.prepare(drawing, gnd)
                row[1].append(segment)
    return rows, grid, pair_rows


# DRAWING

def draw_bias_core(name="bias_core"):
    ports, devices, ideal = read_block(os.path.join(ROOT, "circuits", f"{name}.spice"), name)
    drawing = Drawing(name)
    plan = Plan(ports, devices)
    rows, grid, pair_rows = floorplan(drawing, plan)
    supplies, outputs = (plan.vcc, plan.gnd), ports[2:6]
    if sorted(outputs) != sorted(OUTPUT_MA):
        raise DrawError(f"{name}'s outputs {' '.join(outputs)} have no design currents")

    # OUTPUT SHARES
    # Each output's current in each row of the array at code 7.
    fingers = Counter(u["nets"]["drain"] for line in grid for u in line if u)
    share = [{net: OUTPUT_MA[net] * sum(1 for u in line if u and u["nets"]["drain"] == net) / fingers[net] for net in outputs}
             for line in grid]
    supply_ma = sum(OUTPUT_MA.values()) + CORE_MA

    # PLACEMENT ALONG THE ROWS
    side_x = max(sum(s.width for s in main) + SEGMENT_GAP * (len(main) - 1) for main, _, _ in rows) + COLUMN_GAP
    stubs = []
    for main, side, supply in rows:
        found = []
        for part, start in ((main, 0.0), (side, side_x)):
            x = start
            for segment in part:
                segment.place(x)
                x = segment.right + SEGMENT_GAP
                for piece, origin in zip(segment.pieces, segment.origins):
                    found += piece.stubs(drawing, origin)
        stubs.append(found)
    right_end = max(s.right for main, side, _ in rows for s in main + side)

    # TRUNKS
    # A net with stubs in several channels gets one vertical Metal4 trunk that
    # joins its tracks. A supply needs none where the row's strap is its own;
    # elsewhere its trunk runs on into the nearest row of its own strap.
    channels = defaultdict(set)
    for r, found in enumerate(stubs):
        for net, *_ in found:
            channels[net].add(r)
    trunks = {}
    for net, where in channels.items():
        plane = None
        if net in supplies:
            where = {r for r in where if rows[r][2] != net}
            if not where:
                continue
            own = [r for r in range(len(rows)) if rows[r][2] == net]
            plane = min(own, key=lambda r: min(abs(r - w) for w in where))
        elif len(where) < 2:
            continue
        low, high = 2 * min(where) + 1, 2 * max(where) + 1
        if plane is not None:
            low, high = (min(low, 2 * plane + 1), high) if plane < min(where) else (low, max(high, 2 * plane))
        xs = sorted((left + right) / 2 for r, found in enumerate(stubs) for n, left, right, _ in found if n == net and r in where)
        width = TRUNK
        if net in supplies:
            width = POWER_TRUNK
        elif net in outputs:
            # Sized for the whole output, which it carries at its pin on the bottom edge
            width, low = sized(OUTPUT_MA[net], "Metal4", TRUNK, 0.1), 0
        trunks[net] = {"where": where, "levels": (low, high), "prefer": xs[len(xs) // 2], "width": width, "plane": plane}
    # Each rail that meets its own strap keeps a via stack every STACK_PITCH,
    # and at least one, which the trunks go round.
    taken, rails = [], []
    for r, (main, side, supply) in enumerate(rows):
        for segment in main + side:
            if segment.plane:
                count = max(1, int((segment.right - segment.left - 1.0 - STACK) / STACK_PITCH) + 1)
                spare = segment.right - segment.left - 1.0 - STACK - (count - 1) * STACK_PITCH
                for n in range(count):
                    p = snap(segment.left + 0.5 + spare / 2 + n * STACK_PITCH)
                    rails.append((r, p))
                    taken.append((p, p + STACK, 2 * r, 2 * r))
    for net, trunk in sorted(trunks.items(), key=lambda item: (-item[1]["width"], item[1]["levels"][0] - item[1]["levels"][1], item[0])):
        half, (low, high) = trunk["width"] / 2, trunk["levels"]
        for step in range(20000):
            x = snap(trunk["prefer"] + (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1))
            if x - half < 0 or x + half > right_end:
                continue
            if all(x + half + TRUNK_SPACE <= left or x - half - TRUNK_SPACE >= right or level_high < low or level_low > high
                   for left, right, level_low, level_high in taken):
                break
        else:
            raise DrawError(f"no room for the trunk of {net}")
        trunk["x"] = x
        taken.append((x - half, x + half, low, high))

    def free(left, right, level):
        return all(right + TRUNK_SPACE <= t_left or left - TRUNK_SPACE >= t_right or not low <= level <= high
                   for t_left, t_right, low, high in taken)

    # TRACKS
    # Each net's track spans its stubs and its trunk; the left-edge rule packs
    # them into as few lines as it can.
    channel_tracks = []
    for r, found in enumerate(stubs):
        spans = {}
        for net, left, right, _ in found:
            low, high = spans.get(net, (left, right))
            spans[net] = (min(low, left), max(high, right))
        stacks = {}
        for net, (left, right) in list(spans.items()):
            if net in trunks and r in trunks[net]["where"]:
                x, half = trunks[net]["x"], trunks[net]["width"] / 2
                left, right = min(left, x - half), max(right, x + half)
            if net == rows[r][2]:
                places = [p for p in (left + n * STACK_PITCH for n in range(int((right - left) / STACK_PITCH) + 1))
                          if p + STACK <= right and free(p, p + STACK, 2 * r + 1)]
                step = 0
                while not places:
                    step += 1
                    for p in (left - step * TRUNK_STEP - STACK, right + step * TRUNK_STEP):
                        if not places and 0 <= p and p + STACK <= right_end and free(p, p + STACK, 2 * r + 1):
                            places = [p]
                stacks[net] = places
                left, right = min(left, min(places)), max(right, max(places) + STACK)
            if right - left < SHORTEST:
                left, right = (left + right - SHORTEST) / 2, (left + right + SHORTEST) / 2
            spans[net] = (left, right)
        lines = []
        for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            for line in lines:
                if line["right"] + TRACK_SPACE <= left:
                    break
            else:
                line = {"right": -math.inf, "nets": [], "width": TRACK}
                lines.append(line)
            line["right"] = right
            line["nets"].append(net)
            width = WIDE_TRACK if net in supplies else TRACK
            if net in outputs and r < len(grid):
                width = sized(share[r][net], "Metal3", TRACK, 0.05)
            line["width"] = max(line["width"], width)
        channel_tracks.append((spans, lines, stacks))

    # ROW HEIGHTS
    # The array's rows keep one pitch, so that its twins stay symmetric, and
    # so do the pair's rows, so that XM2's centroid stays on XM1.
    heights = []
    for r, (main, side, _) in enumerate(rows):
        top = max(s.top for s in main + side)
        tracks = sum(line["width"] + TRACK_SPACE for line in channel_tracks[r][1]) - TRACK_SPACE
        heights.append(top + max(tracks + 2 * CHANNEL_MARGIN, CHANNEL_LEAST) - ROW_BOTTOM)
    pitches = {}
    for group in (range(len(grid)), pair_rows):
        pitches.update((r, max(heights[n] for n in group)) for r in group)
    line_y, y = [], -ROW_BOTTOM
    for r, (main, side, _) in enumerate(rows):
        top = max(s.top for s in main + side)
        rows[r].append(y)
        placed, level = {}, y + top + CHANNEL_MARGIN
        for line in channel_tracks[r][1]:
            for net in line["nets"]:
                placed[net] = (level, level + line["width"])
            level += line["width"] + TRACK_SPACE
        y += pitches.get(r, heights[r])
        line_y.append((placed, y + ROW_BOTTOM))

    # DEVICES, TAPS AND WELLS
    for main, side, supply, y0 in rows:
        for segment in main + side:
            for piece, origin in zip(segment.pieces, segment.origins):
                piece.draw(drawing, origin, y0)
            if not any(p.role in ("mos", "dummy") for p in segment.pieces):
                continue
            tap = "ntap1" if segment.kind == "pmos" else "ptap1"
            drawing.place(drawing.pcell(tap, {"w": f"{snap(segment.right - segment.left):.3f}u", "l": f"{TAP[1] - TAP[0]:.3f}u"}),
                          segment.left, y0 + TAP[0])
            if segment.kind == "pmos":
                height = max(p.width for p in segment.pieces if p.role in ("mos", "dummy"))
                drawing.box("NWell", segment.left - 0.31, y0 + WELL[0], segment.right + 0.31, y0 + height + WELL[1])

    # STUBS, TRACKS AND TRUNKS
    for r, found in enumerate(stubs):
        y0 = rows[r][3]
        placed, _ = line_y[r]
        spans, _, stacks = channel_tracks[r]
        for net, (left, right) in spans.items():
            drawing.box("Metal3", left, placed[net][0], right, placed[net][1], net=net)
        for net, left, right, bottom in found:
            low, high = placed[net]
            drawing.box("Metal2", left, y0 + bottom, right, high, net=net)
            drawing.vias("Via2", left, low, right, high, net=net)
        for net, places in stacks.items():
            low, high = placed[net]
            for p in places:
                drawing.box("Metal4", p, low, p + STACK, high, net=net)
                for cut in ("Via3", "Via4"):
                    drawing.vias(cut, p, low, p + STACK, high, net=net)
    for net, trunk in trunks.items():
        x, half = trunk["x"], trunk["width"] / 2
        ends = [line_y[r][0][net] for r in trunk["where"]]
        bottom, top = min(e[0] for e in ends), max(e[1] for e in ends)
        for low, high in ends:
            drawing.vias("Via3", x - half, low, x + half, high, net=net)
        if trunk["plane"] is not None:
            p = trunk["plane"]
            if p < min(trunk["where"]):
                reach = (line_y[p][1] - 4.0, line_y[p][1] - 0.5)
            else:
                reach = (rows[p][3] + ROW_BOTTOM + 0.5, rows[p][3] + 3.0)
            drawing.vias("Via4", x - half, reach[0], x + half, reach[1], net=net)
            bottom, top = min(bottom, reach[0]), max(top, reach[1])
            trunk["reach"] = reach
        drawing.box("Metal4", x - half, bottom, x + half, top, net=net)
        trunk["span"] = (bottom, top)

    # RAILS ONTO THE STRAPS
    for r, p in rails:
        y0, supply = rows[r][3], rows[r][2]
        for layer in ("Metal2", "Metal3", "Metal4"):
            drawing.box(layer, p, y0 + TAP_METAL[0], p + STACK, y0 + TAP_METAL[1], net=supply)
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            drawing.vias(cut, p, y0 + TAP_METAL[0], p + STACK, y0 + TAP_METAL[1], net=supply)

    # STRAPS AND BARS
    # Metal5 over every row and its channel in the row's supply, joined by a
    # bar at each end of the rows of that supply, so the array is fed from
    # both sides alike. Each bar is sized for its supply's whole current.
    bar = sized(supply_ma, "Metal5", 1.0, 0.5)
    bars = [(-BAR_GAP - bar, -BAR_GAP), (right_end + BAR_GAP, right_end + BAR_GAP + bar)]
    reach = {net: [math.inf, -math.inf] for net in supplies}
    straps = []
    for r, (main, side, supply, y0) in enumerate(rows):
        bottom, top = y0 + ROW_BOTTOM + STRAP_GAP / 2, line_y[r][1] - STRAP_GAP / 2
        parts = math.ceil((top - bottom) / STRAP_MOST)
        size = (top - bottom - (parts - 1) * STRAP_GAP) / parts
        for n in range(parts):
            drawing.box("Metal5", bars[0][0], bottom + n * (size + STRAP_GAP), bars[1][1], bottom + n * (size + STRAP_GAP) + size,
                        net=supply)
        straps.append((bottom, top))
        reach[supply] = [min(reach[supply][0], bottom), max(reach[supply][1], top)]
    for net in supplies:
        for left, right in bars:
            drawing.box("Metal5", left, reach[net][0], right, reach[net][1], net=net)

    # SUBSTRATE RING
    # GND comes down onto it along both sides, through one via stack as long
    # as the GND rows on each side.
    x0, y0, x1, y1 = substrate_ring(drawing, MARGIN, RING, net=plan.gnd)
    low, high = reach[plan.gnd]
    sides = [("left", x0 + 0.14, bars[0][0], x0), ("right", bars[1][1], x1 - 0.14, x1 - RING)]
    for _, left, right, ring in sides:
        drawing.box("Metal5", left, low, right, high, net=plan.gnd)
        drawing.stack("Metal1", "Metal5", ring + 0.14, low + 0.5, ring + RING - 0.14, high - 0.5, net=plan.gnd)

    # OUTPUT PINS
    # Each output's trunk runs on over the ring to the bottom edge.
    for net in outputs:
        x, half = trunks[net]["x"], trunks[net]["width"] / 2
        drawing.box("Metal4", x - half, y0, x + half, trunks[net]["span"][0], net=net)

    # PORTS
    for net in supplies:
        drawing.label("Metal5", net, sum(bars[0]) / 2, sum(reach[net]) / 2)
    for net in ports[2:]:
        if net in outputs:
            drawing.label("Metal4", net, trunks[net]["x"], y0 + RING / 2)
        elif net in trunks:
            drawing.label("Metal4", net, trunks[net]["x"], sum(trunks[net]["span"]) / 2)
        else:
            r = min(channels[net])
            left, right = channel_tracks[r][0][net]
            low, high = line_y[r][0][net]
            drawing.label("Metal3", net, (left + right) / 2, (low + high) / 2)

    # CURRENT TABLE
    table = CurrentTable(name)
    for net in outputs:
        output_sections(table, drawing, net, rows, len(grid), stubs, line_y, trunks[net], share, y0)
    for net in supplies:
        supply_sections(table, drawing, net, plan, rows, len(grid), straps, bars, reach[net], trunks, share, supply_ma)
    low, high = reach[plan.gnd]
    for where, left, right, ring in sides:
        link = drawing.across(plan.gnd, ["Metal5"], (left + right) / 2, low, (left + right) / 2, high)
        cuts = min(drawing.through(plan.gnd, cut, ring, low, ring + RING, high) for cut in ("Via1", "Via2", "Via3", "Via4"))
        table.add(plan.gnd, f"ring, {where} side, Metal5 onto it", supply_ma, link)
        table.add(plan.gnd, f"ring, {where} side, stack cuts", supply_ma, cuts)

    # SUMMARY
    array_rows, array_columns = len(grid), len(grid[0])
    used = sum(1 for row in grid for u in row if u)
    spots = defaultdict(list)
    for r in range(array_rows):
        segment, y = rows[r][0][0], rows[r][3]
        for piece, origin in zip(segment.pieces[1:-1], segment.origins[1:-1]):
            spots[piece.name].append((origin, y))
    everywhere = [spot for found in spots.values() for spot in found]
    centre = [sum(s[n] for s in everywhere) / len(everywhere) for n in (0, 1)]
    offsets = {name: math.hypot(*(sum(s[n] for s in found) / len(found) - centre[n] for n in (0, 1)))
               for name, found in spots.items() if name != "dummy"}
    worst = max(offsets, key=offsets.get)
    pair = defaultdict(list)
    for r in pair_rows:
        segment, y = rows[r][0][0], rows[r][3]
        for piece, origin in zip(segment.pieces, segment.origins):
            if piece.role == "mos" and piece.name in (plan.centre[0]["name"], plan.pair[0]["name"]):
                pair[piece.name].append((origin + piece.active / 2, y + piece.width / 2))
    inner, outer = (pair[unit["name"]] for unit in (plan.centre[0], plan.pair[0]))
    shift = [sum(s[n] for s in outer) / len(outer) - inner[0][n] for n in (0, 1)]
    pair_dummies = sum(1 for r in pair_rows for p in rows[r][0][0].pieces if p.role == "dummy")
    summary = [
        f"{name}: {(x1 - x0):.1f} x {(y1 - y0):.1f} um, {len(rows)} rows, ideal elements left out: {' '.join(ideal) or 'none'}",
        f"{name}: output array {array_rows} x {array_columns} fingers of {plan.unit['width']:g} x {plan.unit['length']:g} um, "
        f"{used} in use, {array_rows * array_columns - used + 2 * array_rows} dummies, "
        f"centroids within {offsets[worst]:.2f} um of its centre ({worst})",
        f"{name}: PTAT pair 3 x 3 with {pair_dummies} dummies round it, {plan.pair[0]['name']}'s centroid "
        f"{shift[0]:+.2f} um in x and {shift[1]:+.2f} um in y from {plan.centre[0]['name']}",
        f"{name}: {len(trunks)} trunks, {sum(len(lines) for _, lines, _ in channel_tracks)} track lines in {len(rows)} channels",
        f"{name}: guarded by the ptap ring on {plan.gnd} round the block and the tap strip under every row of devices",
    ] + table.lines()
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.txt"), "w") as out:
        out.write("\n".join(summary) + "\n")
    print("\n".join(summary))

    # A drawing short of current leaves no GDS behind, old or new.
    gds = os.path.join(folder, f"{name}.gds")
    if os.path.exists(gds):
        os.remove(gds)
    table.check()
    drawing.layout.write(gds)


# CURRENT SECTIONS

def output_sections(table, drawing, net, rows, array_rows, stubs, line_y, trunk, share, edge):
    """An output from its fingers' drains through its tracks and trunk to its pin on the bottom edge."""
    x, half = trunk["x"], trunk["width"] / 2
    each = OUTPUT_MA[net] / sum(1 for r in range(array_rows) for piece in rows[r][0][0].pieces
                                if piece.role == "mos" and piece.nets["drain"] == net)

    # FINGERS
    fewest = math.inf
    for r in range(array_rows):
        segment, y0 = rows[r][0][0], rows[r][3]
        low, high = line_y[r][0][net]
        middle = y0 + segment.top + CHANNEL_MARGIN / 2
        for piece, origin in zip(segment.pieces, segment.origins):
            if piece.role != "mos" or piece.nets["drain"] != net:
                continue
            _, left, right, _ = piece.stubs(drawing, origin)[0]
            fewest = min(fewest, drawing.through(net, "Via1", origin, y0, origin + piece.active, y0 + piece.width),
                         drawing.across(net, ["Metal2"], left - 0.1, middle, right + 0.1, middle),
                         drawing.through(net, "Via2", left, low, right, high))
    table.add(net, "finger drain, Via1, stub, Via2", each, fewest)

    # TRACKS AND JUNCTIONS
    # The array's rows only. IB4's track in the core row feeds the level
    # shift's 10 uA and nothing else.
    for r in range(array_rows):
        low, high = line_y[r][0][net]
        ends = sorted({(left + right) / 2 for n, left, right, _ in stubs[r] if n == net} | {x - half - 0.1, x + half + 0.1})
        narrowest = min(drawing.across(net, ["Metal3"], (a + b) / 2, low - 0.05, (a + b) / 2, high + 0.05)
                        for a, b in zip(ends, ends[1:]) if b - a > 0.01)
        table.add(net, f"track, row {r}", share[r][net], narrowest)
        table.add(net, f"track onto trunk, row {r}, Via3", share[r][net], drawing.through(net, "Via3", x - half, low, x + half, high))

    # TRUNK
    # Between the channels it carries every row above, and all of it at the pin.
    sections = []
    for r in range(min(array_rows, max(trunk["where"]) + 1)):
        y = rows[r][3] + 1.0
        sections.append((drawing.across(net, ["Metal4"], x - half - 0.2, y, x + half + 0.2, y),
                         sum(share[n][net] for n in range(r, array_rows)), r))
    have, need, r = min(sections, key=lambda section: (section[0], -section[1]))
    table.add(net, f"trunk at its narrowest, row {r}", need, have)
    pin = edge + 0.05
    table.add(net, "trunk at the pin", OUTPUT_MA[net], drawing.across(net, ["Metal4"], x - half - 0.2, pin, x + half + 0.2, pin))


def supply_sections(table, drawing, net, plan, rows, array_rows, straps, bars, reach, trunks, share, supply_ma):
    """A supply from its pin through its bars, straps and rail stacks, and its trunks into other rows."""
    # A VCC row of the output array carries its share of the outputs and at
    # most the core besides, and the core's own row the core alone. GND
    # carries the core alone, but is held to VCC's whole current everywhere.
    for r, (bottom, top) in enumerate(straps):
        if rows[r][2] != net:
            continue
        need = supply_ma
        if net == plan.vcc:
            need = sum(share[r].values()) + CORE_MA if r < array_rows else CORE_MA
        ends = [drawing.across(net, ["Metal5"], x, bottom, x, top) for x in (bars[0][1] + 0.5, bars[1][0] - 0.5)]
        table.add(net, f"strap, row {r}, at its ends", need, min(ends))
        y0 = rows[r][3]
        cuts = min(drawing.through(net, cut, bars[0][1], y0 + TAP_METAL[0] - 0.1, bars[1][0], y0 + TAP_METAL[1] + 0.1)
                   for cut in ("Via1", "Via2", "Via3", "Via4"))
        table.add(net, f"rail stacks, row {r}", need, cuts)
    for side, (left, right) in zip(("left", "right"), bars):
        ends = [drawing.across(net, ["Metal5"], left, y, right, y) for y in (reach[0] + 0.5, reach[1] - 0.5)]
        table.add(net, f"{side} bar, at its ends", supply_ma, min(ends))
    if net in trunks:
        trunk = trunks[net]
        x, half = trunk["x"], trunk["width"] / 2
        bottom, top = trunk["span"]
        have = min(drawing.across(net, ["Metal4"], x - half - 0.2, y, x + half + 0.2, y) for y in (bottom + 0.1, top - 0.1))
        have = min(have, drawing.through(net, "Via4", x - half, trunk["reach"][0], x + half, trunk["reach"][1]))
        table.add(net, f"trunk into row {trunk['plane']}'s strap", CORE_MA, have)
