import math
import os
import re

import pya

from drawing import ROOT, CurrentTable, Drawing, DrawError, number, pcell_params, read_block, snap, substrate_ring

# FLOOR PLAN
# Distances called v run outwards from the channel between the two rows of
# devices, so the upper half is drawn as the mirror image of the lower. The
# rows run across the whole block, so each emitter band ends on an E bar at
# the block's left and right edges, where the chip's ground mesh meets it.
# The upper row holds two gain cells with a gap between them, the lower row
# the other cells with every replica unit between them. The feedback plates
# lie beyond the upper row's base stacks and the IB network beyond the lower
# row's.
GAP = 1.0            # between device outlines
EDGE = 3.0           # emitter band beyond the bar centre, away from the channel
INSET = 1.5          # base stack from the inner end of its cell
LANDING = 1.7        # side of a via stack landing
IN_LANDING = 3.0     # width of the landing on a series resistor's IN head
TAB = 2.0            # width of the Metal5 tab from a base capacitor to its base
WIDE = 0.6           # Metal5 space next to a plate
TOP_SPACE = 1.64     # TopMetal1 space
IN_BUS = 2.0         # TopMetal1 IN bus
TRACK = 0.4          # width of a bias wire
PITCH = 0.8          # between bias wires
SPINE = 2.0          # TopMetal1 IN spine across the block
CAP_GAP = 2.0        # between capacitor plates
BALLAST_GAP = 2.0    # between replica ballasts, room for one wire
MARGIN = 1.5         # from the drawing to the substrate ring
SPLIT = 0.25         # between the channel's two halves
TAP = 0.78           # substrate ring width
STACK_EDGE = 2.2     # collector stacks stop 1.3 um short of the emitter bands
RISER = 3.0          # Metal3 IB riser through the lower row
F_RISER = 1.0        # Metal2 and Metal3 from the feedback resistor to the plates
IB_BUS = 3.0         # Metal3 IB bus of the replica ballasts
UPPER_GAP = 6.5      # least gap between the upper cells, for the feedback resistor and its riser
BAR_REACH = 1.0      # E bar inside the device outlines, clear of the collector stacks

# DESIGN CURRENTS
# Each collector at the most that a product part draws (slow part on code 7 at
# 85 C and 1.32 V, at saturated drive); each IB at code 7 on the fast process
# at 85 C and 1.32 V, the most that any corner gives (schematic bias core).
COLLECTOR_MA = {"stage1": 25.0, "stage2": 32.0, "stage3": 30.0, "stage4": 50.0}
IB_MA = {"stage1": 4.0, "stage2": 5.6, "stage3": 3.8, "stage4": 5.4}

# EMITTER RETURN ESTIMATE
# Sheet resistance is the typical value of the kit's Magic extraction deck;
# thicknesses are the kit's metal stack (Metal2 to Metal5 0.49 um, with 0.54 um
# of oxide between them). The entry into the chip's Metal1 to Metal3 mesh at
# the two E bars is an estimate.
SHEET = 0.088        # ohm per square, Metal2 to Metal5
METAL_T, OXIDE_T = 0.49, 0.54
MU0 = 4e-7 * math.pi
ENTRY_L, ENTRY_R = 0.3e-12, 0.007
RETURN_LIMIT = {"stage1": 3.5e-12, "stage2": 3.0e-12, "stage3": 3.0e-12, "stage4": 2.5e-12}   # H
BAND_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

# THERMAL ESTIMATE
# Point sources on a silicon half space, only to compare where the replicas sit.
SILICON_W_PER_M_K = 150.0


# SCHEMATIC

def classify(ports, devices):
    """Each device's role, found from its nets."""
    net_in, net_out, net_ib, net_e, net_gnd = ports
    npn = [d for d in devices if d["model"].startswith("npn13G2")]
    resistors = [d for d in devices if d["model"] in ("rppd", "rsil", "rhigh")]
    caps = [d for d in devices if d["model"] == "cap_cmim"]

    def resistor_between(a, b):
        found = [r for r in resistors if {r["nodes"][0], r["nodes"][1]} == {a, b}]
        if len(found) != 1:
            raise DrawError(f"expected one resistor between {a} and {b}, found {len(found)}")
        return found[0]

    def capacitor(top, bottom):
        found = [c for c in caps if c["nodes"][:2] == [top, bottom]]
        if len(found) != 1:
            raise DrawError(f"expected one capacitor with its top plate on {top} and bottom plate on {bottom}")
        return found[0]

    cells = [d for d in npn if d["nodes"][0] == net_out and d["nodes"][2] == net_e]
    replicas = [d for d in npn if d["nodes"][0] == net_ib and d["nodes"][2] == net_e]
    roles = {
        "cells": [(c, resistor_between(net_in, c["nodes"][1]), capacitor(net_in, c["nodes"][1])) for c in cells],
        "replicas": [(r, resistor_between(net_ib, r["nodes"][1])) for r in replicas],
        "ballast": resistor_between(net_ib, net_in),
        "bypass": [c for c in caps if c["nodes"][:2] == [net_ib, net_gnd]],
    }
    series = [r for _, r, _ in roles["cells"]]
    feedback = [r for r in resistors if net_out in r["nodes"][:2] and r not in series]
    if len(feedback) != 1:
        raise DrawError(f"expected one feedback resistor on {net_out}, found {len(feedback)}")
    middle = next(n for n in feedback[0]["nodes"][:2] if n != net_out)
    coupling = [c for c in caps if c["nodes"][:2] == [net_in, middle]]
    if not coupling:
        raise DrawError(f"expected capacitors from {net_in} to {middle}")
    roles["feedback"] = (feedback[0], coupling)
    if not 3 <= len(cells) <= 4 or not replicas or not roles["bypass"]:
        raise DrawError("a stage needs three or four gain cells, replica units and bypass capacitors")
    placed = {d["name"] for group in roles["cells"] + roles["replicas"] for d in group}
    placed |= {roles["ballast"]["name"], feedback[0]["name"]} | {c["name"] for c in roles["bypass"] + coupling}
    left = [d["name"] for d in devices if d["name"] not in placed]
    if left:
        raise DrawError(f"no placement rule for {', '.join(left)}")
    return roles


def schematic_return(name):
    """Inductance and resistance of the stage's emitter return as circuits/emitter_return.spice gives them."""
    text = open(os.path.join(ROOT, "circuits", "emitter_return.spice")).read()
    stage = name[-1]
    found = re.search(rf"\.subckt emitter_return_s{stage} .*?\n(.*?)\.ends", text, re.S)
    if not found:
        raise DrawError(f"circuits/emitter_return.spice has no emitter_return_s{stage}")
    values = re.search(r"\bl=([0-9.]+)p\s+rdc=([0-9.]+)", found[1])
    if not values:
        raise DrawError(f"emitter_return_s{stage} has no line with l= and rdc=")
    return float(values[1]) * 1e-12, float(values[2])


# DEVICES

def distance(box, side):
    """A box's nearest and farthest distance from the centre line."""
    return tuple(sorted((side * box.bottom, side * box.top)))


def bent_resistor(drawing, device):
    """A serpentine of b + 1 stripes hanging from y = 0. The kit's rsil PCell has no
    bends, so the heads are copied from a straight one of the same width."""
    params = {key.lower(): value for key, value in device["params"].items()}
    width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
    bends = int(number(params["b"]))
    space = number(params.get("ps", "0.18u")) * 1e6
    straight = drawing.pcell(device["model"], {"w": params["w"], "l": params["l"]})
    cell = drawing.layout.create_cell(f"{device['model']}_bent_{device['name'].lower()}")
    below = pya.Region(pya.Box(-100000, -100000, 100000, 0))
    head = {layer: [poly.bbox().to_dtype(drawing.layout.dbu) for poly in (pya.Region(straight.begin_shapes_rec(drawing.layer(layer))) & below).each()]
            for layer in ("GatPoly", "Cont", "Metal1")}
    pitch = width + space
    for stripe in range(bends + 1):
        x = stripe * pitch
        shapes = [(x, -length, x + width, 0)]
        if stripe < bends:
            y = -length - width if stripe % 2 == 0 else 0
            shapes.append((x, y, x + pitch + width, y + width))
        for shape in shapes:
            for layer in ("GatPoly", "PolyRes", "RES", "HeatRes"):
                drawing.box(layer, *shape, cell=cell)
    pins = []
    for x, up in [(0, True), (bends * pitch, bends % 2 == 1)]:
        for layer, boxes in head.items():
            for box in boxes:
                bottom, top = (-box.top, -box.bottom) if up else (box.bottom - length, box.top - length)
                drawing.box(layer, x + box.left, bottom, x + box.right, top, cell=cell)
                if layer == "Metal1":
                    pins.append(pya.DBox(x + box.left, bottom, x + box.right, top))
    outline = cell.dbbox().enlarged(0.18, 0.18)
    drawing.box("EXTBlock", outline.left, outline.bottom, outline.right, outline.top, cell=cell)
    return cell, pins


def resistor_cell(drawing, device):
    """The resistor's cell and its two head pins in cell coordinates."""
    params = {key.lower() for key in device["params"]}
    if device["model"] == "rsil" and "b" in params and number(device["params"].get("b", "0")) > 0:
        return bent_resistor(drawing, device)
    cell = drawing.pcell(*pcell_params(device))
    return cell, drawing.pins(cell)


def top_plate(drawing, cell, trans):
    """A MIM capacitor's TopMetal1 plate, placed."""
    return [s.dbbox().transformed(trans) for s in cell.shapes(drawing.layer("TopMetal1")).each()][0]


# EMITTER RETURN

def partial_inductance(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Rosa and Grover), lengths in um, result in H."""
    size = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / size) + 0.5 + 0.2235 * size / length)


def band_currents(start, end, emitters, grounds):
    """Current along a band from start to end, positive towards end, with one unit leaving each emitter into it.

    grounds says which ends reach the E bars, (True, True) for both. Returns the
    stretches between the points where the current changes, with their current."""
    points = sorted(emitters)
    if grounds == (True, True):
        towards_start = sum((end - x) / (end - start) for x in points)
    elif grounds == (True, False):
        towards_start = float(len(points))
    elif grounds == (False, True):
        towards_start = 0.0
    else:
        raise DrawError("a band reaches no E bar")
    edges = [start] + points + [end]
    current, stretches = -towards_start, []
    for n in range(len(edges) - 1):
        stretches.append((edges[n], edges[n + 1], current))
        if n < len(points):
            current += 1.0
    return stretches


def filament_mutual(first, second, spacing):
    """Partial mutual inductance of two parallel filaments (Neumann), spans in um along the same axis, in H."""
    def f(z):
        return z * math.asinh(z / spacing) - math.sqrt(z * z + spacing * spacing)

    (a0, a1), (b0, b1) = first, second
    return MU0 / (4 * math.pi) * 1e-6 * (f(b1 - a0) - f(b1 - a1) - f(b0 - a0) + f(b0 - a1))


def emitter_return(bands, width, spacing, edges):
    """Inductance and resistance from every emitter to the block's edges, each emitter carrying the same current.

    bands holds (side, start, end, emitter x, grounds) for each stretch of
    emitter band, a bar of Metal2 to Metal5 of the given width whose grounded
    ends run on to the block's edges. Each band is cut into short elements
    carrying the current that crosses them; every pair of elements adds its
    partial mutual inductance, as filaments at the bar's geometric mean
    distance within a row and at the rows' spacing between them, so currents
    that run apart in one band cancel where they should."""
    thickness = len(BAND_METALS) * METAL_T + (len(BAND_METALS) - 1) * OXIDE_T
    mean_distance = 0.2235 * (width + thickness)
    per_um = SHEET / (len(BAND_METALS) * width)
    total = sum(len(band[3]) for band in bands)
    elements, ends = [], {"left": 0.0, "right": 0.0}
    for side, start, end, emitters, grounds in bands:
        stretches = band_currents(start, end, emitters, grounds)
        if grounds[0]:
            stretches.insert(0, (edges[0], start, stretches[0][2]))
            ends["left"] -= stretches[0][2]
        if grounds[1]:
            stretches.append((end, edges[1], stretches[-1][2]))
            ends["right"] += stretches[-1][2]
        for left, right, current in stretches:
            count = max(1, int(math.ceil((right - left) / 0.5)))
            step = (right - left) / count
            for n in range(count):
                elements.append((side, left + n * step, left + (n + 1) * step, current / total))
    inductance = resistance = 0.0
    for side_a, start_a, end_a, share_a in elements:
        resistance += per_um * (end_a - start_a) * share_a ** 2
        for side_b, start_b, end_b, share_b in elements:
            gap = mean_distance if side_a == side_b else spacing
            inductance += filament_mutual((start_a, end_a), (start_b, end_b), gap) * share_a * share_b
    return inductance, resistance, ends, total


# THERMAL

def replica_temperatures(cells, replicas, power_w):
    """Rise from the other gain cells at each replica unit and at each gain cell, each cell's power spread over its
    emitters. The cells' own heating is in the transistor model, so only the other cells count."""
    def rise(at, sources):
        total = 0.0
        for fingers in sources:
            for x, y in fingers:
                span = max(math.hypot(at[0] - x, at[1] - y), 1.0) * 1e-6
                total += power_w / len(fingers) / (2 * math.pi * SILICON_W_PER_M_K * span)
        return total

    at_cells = []
    for n, fingers in enumerate(cells):
        others = [f for m, f in enumerate(cells) if m != n]
        at_cells.append(sum(rise(point, others) for point in fingers) / len(fingers))
    at_replicas = [rise(point, cells) for point in replicas]
    return at_cells, at_replicas


# STAGE

def stage_drawing(name):
    """The drawn stage and its summary lines."""
    ports, devices, ideal = read_block(os.path.join(ROOT, "circuits", f"{name}.spice"), name)
    net_in, net_out, net_ib, net_e, net_gnd = ports
    roles = classify(ports, devices)
    drawing = Drawing(name)
    table = CurrentTable(name)

    # ROWS
    cells, replicas = roles["cells"], roles["replicas"]
    upper_cells, lower_cells = cells[:2], cells[2:]
    transistors = [drawing.pcell(*pcell_params(group[0])) for group in cells + replicas]
    bar = max(t.dbbox().top for t in transistors) + GAP / 2
    outer = bar + max(-t.dbbox().bottom for t in transistors)
    device_edge = outer + 0.5

    def width(device):
        return drawing.pcell(*pcell_params(device)).dbbox().width()

    def put_transistor(transistor, side, left):
        device = drawing.pcell(*pcell_params(transistor))
        trans = drawing.put(device, side, left, bar - device.dbbox().top)
        collector, base = sorted(drawing.pins(device, trans=trans), key=lambda b: side * b.center().y)
        emitter = drawing.pins(device, "Metal2", trans)[0]
        fingers = sorted(s.dbbox().transformed(trans).center().x for s in device.shapes(drawing.layer("EmWind")).each())
        outline = device.dbbox().transformed(trans)
        return {"name": transistor["name"], "collector": collector, "base": base, "emitter": emitter,
                "fingers": fingers, "side": side, "left": outline.left, "right": outline.right}

    lower_width = (sum(width(t) for t, *_ in lower_cells) + sum(width(t) for t, _ in replicas)
                   + GAP * (len(lower_cells) + len(replicas) - 1))
    upper_width = sum(width(t) for t, *_ in upper_cells) + UPPER_GAP
    half = snap(max(lower_width, upper_width) / 2)
    row_left, row_right = -half, half

    placed = []
    for (transistor, resistor, capacitor), left, inner in zip(upper_cells, (row_left, row_right - width(upper_cells[1][0])),
                                                              (1, -1)):
        column = put_transistor(transistor, 1, left)
        column.update(resistor=resistor, capacitor=capacitor, inner=inner)
        placed.append(column)
    transistor, resistor, capacitor = lower_cells[0]
    column = put_transistor(transistor, -1, row_left)
    column.update(resistor=resistor, capacitor=capacitor, inner=1)
    placed.append(column)
    left = column["right"] + GAP
    if len(lower_cells) == 2:
        transistor, resistor, capacitor = lower_cells[1]
        column = put_transistor(transistor, -1, row_right - width(transistor))
        column.update(resistor=resistor, capacitor=capacitor, inner=-1)
        placed.append(column)
        room = column["left"] - placed[2]["right"] - sum(width(t) for t, _ in replicas) - GAP * (len(replicas) - 1)
        left = snap(placed[2]["right"] + room / 2)
    replica_columns = []
    for transistor, ballast in replicas:
        column = put_transistor(transistor, -1, left)
        column.update(ballast=ballast)
        replica_columns.append(column)
        left = column["right"] + GAP
    upper_a, upper_b = placed[0], placed[1]
    band = (bar - placed[0]["emitter"].height() / 2, bar + EDGE)

    # COLLECTORS
    # Metal1 over each collector strip to the middle of the channel. Each gain
    # cell's collector climbs to TopMetal1 in its own half of the channel and
    # meets the TopMetal2 OUT strap, which leaves at the right-hand edge. The
    # replicas' collectors join on Metal2 and Metal3 in the lower half, where
    # the IB riser leaves for the IB network.
    cell_ma = COLLECTOR_MA[name] / len(cells)
    stacks = []
    for column in placed:
        side, collector = column["side"], column["collector"]
        far = distance(collector, side)[1]
        drawing.half("Metal1", side, collector.left, SPLIT, collector.right, far, net=net_out)
        low, high = sorted((side * SPLIT, side * STACK_EDGE))
        drawing.stack("Metal1", "TopMetal1", collector.left, low, collector.right, high, net=net_out)
        drawing.half("TopMetal1", side, collector.left, 0, collector.right, STACK_EDGE, net=net_out)
        top_low, top_high = sorted((0, side * STACK_EDGE))
        drawing.vias("TopVia2", collector.left, top_low, collector.right, top_high, net=net_out)
        stacks.append((column, collector.left, collector.right))
        cut = side * (STACK_EDGE + 0.3)
        table.add(net_out, f"{column['name']} collector Metal1", cell_ma,
                  drawing.across(net_out, ["Metal1"], collector.left, cut, collector.right, cut))
        levels = {c: drawing.through(net_out, c, collector.left, low, collector.right, high)
                  for c in ("Via1", "Via2", "Via3", "Via4", "TopVia1")}
        levels["TopVia2"] = drawing.through(net_out, "TopVia2", collector.left, top_low, collector.right, top_high)
        fewest = min(levels, key=levels.get)
        table.add(net_out, f"{column['name']} stack, {fewest}", cell_ma, levels[fewest])
    strap_left = min(left for _, left, _ in stacks)

    # IB RISER PLACE
    # Between two lower-row units next to a replica, nearest the middle. The
    # riser is Metal3 only, so it passes over the ballasts below.
    units = sorted([c for c in placed if c["side"] == -1] + replica_columns, key=lambda c: c["left"])
    gaps = []
    for before, after in zip(units, units[1:]):
        if "ballast" in before or "ballast" in after:
            gaps.append((before["right"] + after["left"]) / 2)
    if "ballast" in units[-1]:
        gaps.append(units[-1]["right"] + GAP / 2)
    clear = (row_left + BAR_REACH + RISER / 2 + 1.5, row_right - BAR_REACH - RISER / 2 - 1.5)
    gaps = [x for x in gaps if clear[0] < x < clear[1]]
    if not gaps:
        raise DrawError("no place for the IB riser beside a replica unit")
    middle = sum(c["fingers"][0] for c in replica_columns) / len(replica_columns)
    riser_x = snap(min(gaps, key=lambda x: abs(x - middle)))
    ballast_cells = [resistor_cell(drawing, column["ballast"]) for column in replica_columns]
    ballast_width = max(cell.dbbox().width() for cell, _ in ballast_cells)
    ballast_columns, x = [], row_left + BALLAST_GAP
    while x + ballast_width <= row_right:
        ballast_columns.append(x)
        x += ballast_width + BALLAST_GAP
    if not ballast_columns:
        raise DrawError("the replica ballasts are wider than the rows")

    ib_near, ib_far = 0.6, STACK_EDGE
    replica_ma = IB_MA[name] / len(replica_columns)
    for column in replica_columns:
        collector = column["collector"]
        far = distance(collector, -1)[1]
        drawing.half("Metal1", -1, collector.left, SPLIT, collector.right, far, net=net_ib)
        drawing.vias("Via1", collector.left, -ib_far, collector.right, -ib_near, net=net_ib)
        cut = -(ib_far + 0.3)
        table.add(net_ib, f"{column['name']} collector Metal1", replica_ma,
                  drawing.across(net_ib, ["Metal1"], collector.left, cut, collector.right, cut))
        table.add(net_ib, f"{column['name']} collector Via1", replica_ma,
                  drawing.through(net_ib, "Via1", collector.left, -ib_far, collector.right, -ib_near))
    strip_left = min(min(c["collector"].left for c in replica_columns), riser_x - RISER / 2)
    strip_right = max(max(c["collector"].right for c in replica_columns), riser_x + RISER / 2)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, strip_left, -ib_far, strip_right, -ib_near, net=net_ib)
    drawing.vias("Via2", strip_left, -ib_far, strip_right, -ib_near, net=net_ib)
    for x in (riser_x - RISER / 2 - 0.3, riser_x + RISER / 2 + 0.3):
        beyond = [c for c in replica_columns if (c["left"] > x) == (x > riser_x)]
        if beyond and strip_left < x < strip_right:
            table.add(net_ib, f"channel strip at x = {x:.1f} um", replica_ma * len(beyond),
                      drawing.across(net_ib, ["Metal2", "Metal3"], x, -ib_far - 0.5, x, -ib_near + 0.5))

    # EMITTER BANDS
    # Metal2 to Metal5 over the emitters of each row, out to the E bars. The
    # upper row's band stops at each cell's inner end, since no current crosses
    # the gap between the cells. In the lower row the IB riser passes through
    # the band's Metal3 between two units, and the band goes on over it in
    # Metal2, Metal4 and Metal5.
    bar_left, bar_right = row_left + BAR_REACH, row_right - BAR_REACH
    lower_fingers = [x for c in units for x in c["fingers"]]
    segments = [
        (1, bar_left, upper_a["emitter"].right, upper_a["fingers"], (True, False)),
        (1, upper_b["emitter"].left, bar_right, upper_b["fingers"], (False, True)),
        (-1, bar_left, bar_right, lower_fingers, (True, True)),
    ]
    opening = (riser_x - RISER / 2 - 0.4, riser_x + RISER / 2 + 0.4)
    for side, start, end, _, _ in segments:
        low, high = sorted((side * band[0], side * band[1]))
        pieces = [(start, opening[0]), (opening[1], end)] if side == -1 else [(start, end)]
        for layer in BAND_METALS:
            for piece in (pieces if layer == "Metal3" else [(start, end)]):
                drawing.box(layer, piece[0], low, piece[1], high, net=net_e)
        for cut in ("Via2", "Via3"):
            for piece in pieces:
                drawing.vias(cut, piece[0], low, piece[1], high, net=net_e)
        drawing.vias("Via4", start, low, end, high, net=net_e)

    # FEEDBACK RESISTOR
    # In the upper half of the channel beside the left upper cell, whose
    # collector Metal1 reaches its OUT head; the F head climbs on Metal2 and
    # Metal3 through the gap between the upper cells.
    feedback, coupling = roles["feedback"]
    resistor, pins = resistor_cell(drawing, feedback)
    outline = resistor.dbbox()
    trans = drawing.place(resistor, upper_a["right"] + 0.5 + outline.top, SPLIT + 0.3 - outline.left, rotation=1)
    out_head, f_head = sorted((p.transformed(trans) for p in pins), key=lambda b: b.left)
    collector = upper_a["collector"]
    drawing.box("Metal1", collector.right - 1.0, out_head.bottom, out_head.right, out_head.top, net=net_out)
    f_x = snap(f_head.right + 0.6 + F_RISER / 2)
    if f_x + F_RISER / 2 + 2.0 > upper_b["left"]:
        raise DrawError("no room for the feedback riser between the upper cells")
    drawing.box("Metal1", f_head.left, f_head.bottom, f_x + F_RISER / 2 + 0.05, f_head.top)
    drawing.vias("Via1", f_x - F_RISER / 2 - 0.05, f_head.bottom, f_x + F_RISER / 2 + 0.05, f_head.top)

    # BASES
    # Beyond each base: its series resistor at the inner end, an IN landing
    # beyond it, and the capacitor further out, whose bottom plate comes back to
    # the base on a Metal5 tab beside the resistor.
    in_near, caps = {}, []
    for column in placed:
        side = column["side"]
        resistor, pins = resistor_cell(drawing, column["resistor"])
        capacitor = drawing.pcell(*pcell_params(column["capacitor"]))
        stack_width = capacitor.dbbox().width()
        if column["inner"] == 1:
            stack_left = column["right"] - INSET - stack_width
            resistor_left, tab_left = column["right"] - INSET - resistor.dbbox().width(), stack_left
        else:
            stack_left = column["left"] + INSET
            resistor_left, tab_left = stack_left, stack_left + stack_width - TAB
        trans = drawing.put(resistor, side, resistor_left, device_edge)
        near, far = sorted((p.transformed(trans) for p in pins), key=lambda b: distance(b, side)[0])
        base_near = distance(column["base"], side)[0]
        landing_far = device_edge + LANDING
        plate_left = min(column["base"].left, near.left, tab_left)
        plate_right = max(column["base"].right, near.right, tab_left + TAB)
        drawing.half("Metal1", side, plate_left, base_near, plate_right, distance(near, side)[1])
        drawing.half("Metal1", side, tab_left, base_near, tab_left + TAB, landing_far)
        low, high = sorted((side * device_edge, side * landing_far))
        drawing.stack("Metal1", "Metal5", tab_left, low, tab_left + TAB, high)
        head_near = distance(far, side)[0]
        in_left = (far.left + far.right - IN_LANDING) / 2
        low, high = sorted((side * head_near, side * (head_near + LANDING)))
        drawing.stack("Metal1", "TopMetal1", in_left, low, in_left + IN_LANDING, high)
        plate_inset = capacitor.dbbox().top - top_plate(drawing, capacitor, pya.DTrans()).top
        cap_near = max(head_near + LANDING + WIDE, landing_far + WIDE, head_near + IN_BUS + TOP_SPACE - plate_inset)
        trans = drawing.put(capacitor, side, stack_left, cap_near)
        plate = top_plate(drawing, capacitor, trans)
        drawing.half("Metal5", side, tab_left, device_edge, tab_left + TAB, cap_near + WIDE)
        centre = (plate.left + plate.right) / 2
        drawing.half("TopMetal1", side, centre - 2, head_near, centre + 2, cap_near + plate_inset + 2.0)
        caps.append((side, plate, distance(capacitor.dbbox().transformed(trans), side)[1]))
        in_near[side] = min(in_near.get(side, math.inf), head_near)
    stack_far = max(far for _, _, far in caps)
    for side, near in in_near.items():
        drawing.half("TopMetal1", side, row_left, near, row_right, near + IN_BUS)

    # IN SPINE
    # TopMetal1 across the channel between the two IN buses, under the OUT strap.
    spine_x = 0.0
    for column, left, right in stacks:
        if left - TOP_SPACE < spine_x + SPINE / 2 and right + TOP_SPACE > spine_x - SPINE / 2:
            raise DrawError("the IN spine runs into a collector landing")
    drawing.box("TopMetal1", spine_x - SPINE / 2, -(in_near[-1] + IN_BUS), spine_x + SPINE / 2, in_near[1] + IN_BUS)

    # FEEDBACK PLATES
    # Stacked beyond the upper base capacitors, each as wide as the rows. The
    # top plates join the base capacitors' top plates on TopMetal1, the bottom
    # plates meet the riser from the feedback resistor on Metal5.
    plate_cell = drawing.pcell(*pcell_params(coupling[0]))
    outline = plate_cell.dbbox()
    if outline.width() > row_right - row_left + 1e-6:
        raise DrawError(f"the feedback plates of {name} are {outline.width():.2f} um wide, against rows of "
                        f"{row_right - row_left:.2f} um")
    near = stack_far + CAP_GAP
    plates = []
    for _ in coupling:
        trans = drawing.put(plate_cell, 1, -outline.width() / 2, near)
        placed_outline = outline.transformed(trans)
        plates.append((placed_outline, top_plate(drawing, plate_cell, trans)))
        near = placed_outline.top + CAP_GAP
    for (below, below_plate), (above, above_plate) in zip(plates, plates[1:]):
        drawing.box("Metal5", below.left, below.top - 1.0, below.right, above.bottom + 1.0)
        drawing.box("TopMetal1", below_plate.left, below_plate.top - 2.0, below_plate.right, above_plate.bottom + 2.0)
    first_outline, first_plate = plates[0]
    for side, plate, _ in caps:
        if side == 1:
            drawing.box("TopMetal1", plate.left, plate.top - 2.0, plate.right, first_plate.bottom + 2.0)
    riser_top = first_outline.bottom + 0.3
    landing = (f_x - LANDING / 2, riser_top - LANDING, f_x + LANDING / 2, riser_top)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, f_x - F_RISER / 2, f_head.bottom, f_x + F_RISER / 2, landing[1] + 0.5)
    drawing.vias("Via2", f_x - F_RISER / 2, f_head.bottom, f_x + F_RISER / 2, landing[1] - 0.3)
    drawing.stack("Metal2", "Metal5", *landing)

    # BALLAST TO IN
    # Beside the IB riser beyond the lower IN bus, heads towards the bus: IN
    # climbs to it, IB reaches the riser on Metal2.
    ballast_to_in, pins = resistor_cell(drawing, roles["ballast"])
    outline = ballast_to_in.dbbox()
    base_wires = sorted((c["base"].left + c["base"].right) / 2 for c in replica_columns)
    spots = []
    for left_wire, right_wire in zip([row_left] + base_wires, base_wires + [row_right]):
        left, right = left_wire + TRACK / 2 + 0.6, right_wire - TRACK / 2 - 0.6
        if right - left >= outline.width() and not (left < riser_x + RISER / 2 + 1.0 and right > riser_x - RISER / 2 - 1.0):
            spots.append((abs((left + right) / 2 - riser_x), left, right))
    spots = [s for s in spots if not any(c["left"] - 1.0 < s[2] and c["right"] + 1.0 > s[1] for c in placed if c["side"] == -1)]
    if not spots:
        raise DrawError("no room for the ballast to IN between the replica base wires")
    _, left, right = min(spots)
    xrb_left = snap((left + right - outline.width()) / 2)
    trans = drawing.put(ballast_to_in, -1, xrb_left, in_near[-1] + IN_BUS + 0.8)
    heads = sorted((p.transformed(trans) for p in pins), key=lambda b: abs((b.left + b.right) / 2 - riser_x))
    ib_head, in_head = heads
    in_centre = (in_head.left + in_head.right) / 2
    low, high = sorted((-in_near[-1], -distance(in_head, -1)[1]))
    drawing.stack("Metal1", "TopMetal1", in_centre - LANDING / 2, low, in_centre + LANDING / 2, high)
    ib_centre = (ib_head.left + ib_head.right) / 2
    head_low, head_high = ib_head.bottom - 0.1, ib_head.top + 0.1
    drawing.box("Metal1", ib_centre - 0.3, head_low, ib_centre + 0.3, head_high, net=net_ib)
    drawing.box("Metal2", min(ib_centre, riser_x) - 0.3, head_low, max(ib_centre, riser_x) + 0.3, head_high, net=net_ib)
    drawing.vias("Via1", ib_centre - 0.3, head_low, ib_centre + 0.3, head_high, net=net_ib)
    drawing.vias("Via2", riser_x - 0.3, head_low, riser_x + 0.3, head_high, net=net_ib)

    # IB NETWORK
    # Beyond the lower base capacitors: one Metal2 track for each replica
    # base, then for each row of replica ballasts an IB bus with the ballasts
    # hanging from it, both heads up. The base of a ballast in a later row
    # comes down the lane left of its column. The riser runs on through every
    # row to the bypass plates.
    track_near = stack_far + CAP_GAP
    count = len(replica_columns)
    rows_needed = -(-count // len(ballast_columns))
    bus_near = track_near + count * PITCH + 1.0
    assignments = [(n // len(ballast_columns), ballast_columns[n % len(ballast_columns)]) for n in range(count)]
    ballast_heads = []
    top = bus_near + IB_BUS + 0.8
    buses = []
    for row in range(rows_needed):
        buses.append(top - 0.8 - IB_BUS)
        height = 0.0
        for n, (column, (cell, pins)) in enumerate(zip(replica_columns, ballast_cells)):
            if assignments[n][0] != row:
                continue
            trans = drawing.put(cell, -1, assignments[n][1], top)
            base_head, ib_head = sorted((p.transformed(trans) for p in pins), key=lambda b: b.left)
            ballast_heads.append((column, base_head, ib_head, row, assignments[n][1]))
            height = max(height, distance(cell.dbbox().transformed(trans), -1)[1] - top)
        top += height + BALLAST_GAP + 0.8 + IB_BUS + 0.8
    bypass_near = top - 0.8 - IB_BUS - 0.8
    for bus in buses:
        drawing.half("Metal3", -1, row_left, bus, row_right, bus + IB_BUS, net=net_ib)
    for column, base_head, ib_head, row, _ in ballast_heads:
        bus = buses[row]
        x = (ib_head.left + ib_head.right) / 2
        low, high = sorted((-bus, -(bus + IB_BUS)))
        drawing.half("Metal1", -1, x - 0.3, bus, x + 0.3, distance(ib_head, -1)[1], net=net_ib)
        drawing.box("Metal2", x - 0.3, low, x + 0.3, high, net=net_ib)
        drawing.vias("Via1", x - 0.3, low, x + 0.3, high, net=net_ib)
        drawing.vias("Via2", x - 0.3, low, x + 0.3, high, net=net_ib)

    # REPLICA BASES
    # Each base leaves its unit outwards on Metal1, turns along its own Metal2
    # track and drops to its ballast's base head. A wire that drops where
    # another still runs down to its track takes a later track.
    wires = []
    for column, base_head, ib_head, row, column_left in ballast_heads:
        x = (column["base"].left + column["base"].right) / 2
        lane = column_left - BALLAST_GAP / 2 + (row - 1 - (rows_needed - 2) / 2) * PITCH
        drop = (base_head.left + base_head.right) / 2 if row == 0 else lane
        wires.append({"column": column, "x": snap(x), "drop": snap(drop), "head": base_head, "row": row})
    order = sorted(range(len(wires)), key=lambda n: wires[n]["x"])
    for _ in range(len(wires) ** 2):
        moved = False
        for position, n in enumerate(order):
            for later in order[position + 1:]:
                if abs(wires[n]["drop"] - wires[later]["x"]) < TRACK + 0.4:
                    order.remove(later)
                    order.insert(position, later)
                    moved = True
                    break
            if moved:
                break
        if not moved:
            break
    else:
        raise DrawError("the replica base wires cross each other")
    for position, n in enumerate(order):
        wire = wires[n]
        track = track_near + position * PITCH
        x, drop, head = wire["x"], wire["drop"], wire["head"]
        drawing.half("Metal1", -1, x - TRACK / 2, distance(wire["column"]["base"], -1)[0], x + TRACK / 2, track + TRACK)
        drawing.half("Metal2", -1, min(x, drop) - TRACK / 2, track, max(x, drop) + TRACK / 2, track + TRACK)
        head_far = distance(head, -1)[1]
        drawing.half("Metal1", -1, drop - TRACK / 2, track, drop + TRACK / 2, head_far)
        if wire["row"]:
            drawing.half("Metal1", -1, drop - TRACK / 2, distance(head, -1)[0], head.right, head_far)
        for wire_x in (x, drop):
            low, high = sorted((-track, -(track + TRACK)))
            drawing.vias("Via1", wire_x - TRACK / 2 - 0.05, low - 0.05, wire_x + TRACK / 2 + 0.05, high + 0.05)

    # BYPASS PLATES
    # In rows beyond the ballasts. The top plates join on TopMetal1 and meet
    # the riser's end, the bottom plates go down to the ring on Metal5.
    bypass = [drawing.pcell(*pcell_params(c)) for c in roles["bypass"]]
    size = max(c.dbbox().width() for c in bypass)
    per_row = max(1, int((row_right - row_left + CAP_GAP) // (size + CAP_GAP)))
    near = bypass_near + LANDING + CAP_GAP
    bypass_plates = []
    for n, cell in enumerate(bypass):
        row, place = n // per_row, n % per_row
        in_row = min(per_row, len(bypass) - row * per_row)
        start = -(in_row * size + (in_row - 1) * CAP_GAP) / 2
        trans = drawing.put(cell, -1, start + place * (size + CAP_GAP), near + row * (size + CAP_GAP))
        bypass_plates.append((cell.dbbox().transformed(trans), top_plate(drawing, cell, trans)))
    tops = [p for _, p in bypass_plates]
    join = (min(p.left for p in tops), max(p.right for p in tops))
    first_top = max(p.top for p in tops)
    drawing.box("TopMetal1", join[0], first_top - 2.0, join[1], first_top, net=net_ib)
    for plate in tops:
        centre = (plate.left + plate.right) / 2
        drawing.box("TopMetal1", centre - 2.0, plate.bottom + 1.0, centre + 2.0, first_top, net=net_ib)
    riser_far = bypass_near + LANDING
    drawing.half("Metal3", -1, riser_x - RISER / 2, ib_near, riser_x + RISER / 2, riser_far, net=net_ib)
    low, high = sorted((-bypass_near, -riser_far))
    drawing.stack("Metal3", "TopMetal1", riser_x - RISER / 2, low, riser_x + RISER / 2, high, net=net_ib)
    drawing.box("TopMetal1", min(riser_x - RISER / 2, join[0]), low, max(riser_x + RISER / 2, join[1]), first_top,
                net=net_ib)
    outlines = [o for o, _ in bypass_plates]
    bottom_edge = min(o.bottom for o in outlines)
    drawing.box("Metal5", min(o.left for o in outlines), bottom_edge, max(o.right for o in outlines),
                max(o.top for o in outlines))

    # SUBSTRATE RING
    x0, y0, x1, y1 = substrate_ring(drawing, MARGIN, TAP)
    drawing.box("Metal5", min(o.left for o in outlines), y0 + 0.14, max(o.right for o in outlines), bottom_edge + 0.5)
    p = min(o.left for o in outlines) + 1.0
    while p + 2.0 <= max(o.right for o in outlines) - 1.0:
        drawing.stack("Metal1", "Metal5", p, y0 + 0.14, p + 2.0, y0 + TAP - 0.14)
        p += 6.0

    # E BARS
    # Metal2 to Metal5 across both rows and the channel's end, from inside the
    # device outlines over the ring to the block's edge, where the ground mesh
    # lands on them.
    for start, end, holes in ((x0, bar_left + 0.5, (x0, bar_left - 0.4)), (bar_right - 0.5, x1, (bar_right + 0.4, x1))):
        for layer in BAND_METALS:
            drawing.box(layer, start, -band[1], end, band[1], net=net_e)
        for cut in ("Via2", "Via3", "Via4"):
            drawing.vias(cut, holes[0], -band[1], holes[1], band[1], net=net_e)

    # OUT STRAP
    drawing.box("TopMetal2", strap_left, -STACK_EDGE, x1, STACK_EDGE, net=net_out)

    # IB BUSES TO THE EDGE
    for bus in buses:
        drawing.half("Metal3", -1, x0, bus, row_left, bus + IB_BUS, net=net_ib)

    # FILL
    drawing.no_fill(x0, y0, x1, y1)

    # PORTS
    drawing.label("TopMetal2", net_out, x1 - 1.0, 0)
    drawing.label("TopMetal1", net_in, spine_x, in_near[1] + IN_BUS / 2)
    drawing.label("Metal3", net_ib, x0 + 1.0, -(buses[0] + IB_BUS / 2))
    drawing.label("Metal3", net_e, x0 + 1.0, 0)
    drawing.label("Metal3", net_e, x1 - 1.0, band[0] + 1.0)
    drawing.label("Metal1", net_gnd, (x0 + x1) / 2, y0 + TAP / 2)

    # CURRENT TABLE
    # OUT along its strap towards the pin, each gain cell's current entering
    # evenly along its stack; IB along its buses and riser; E at the bars.
    def out_need(x):
        found = 0.0
        for _, left, right in stacks:
            found += cell_ma * min(max((x - left) / (right - left), 0.0), 1.0)
        return found

    out_metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    worst = None
    x = strap_left + 0.5
    while x < x1:
        have = drawing.across(net_out, out_metals, x, -STACK_EDGE - 1.0, x, STACK_EDGE + 1.0)
        need = out_need(x)
        if worst is None or have - need < worst[2] - worst[1]:
            worst = (x, need, have)
        x += 0.5
    table.add(net_out, f"strap, narrowest at x = {worst[0]:.1f} um", worst[1], worst[2])
    table.add(net_out, "strap at the pin", COLLECTOR_MA[name],
              drawing.across(net_out, out_metals, x1 - 0.2, -STACK_EDGE - 1.0, x1 - 0.2, STACK_EDGE + 1.0))

    ib_ma = IB_MA[name]
    for depth, where in ((band[0] + band[1]) / 2, "through the lower row"), (device_edge + 2.0, "beside the bases"), \
            (track_near - 0.5, "above the tracks"):
        table.add(net_ib, f"riser {where}", ib_ma,
                  drawing.across(net_ib, ["Metal2", "Metal3"], riser_x - RISER, -depth, riser_x + RISER, -depth))
    table.add(net_ib, "first bus at the pin", ib_ma,
              drawing.across(net_ib, ["Metal3"], x0 + 0.5, -(buses[0] - 0.5), x0 + 0.5, -(buses[0] + IB_BUS + 0.5)))
    table.add(net_ib, "first bus beside the riser", ib_ma,
              drawing.across(net_ib, ["Metal3"], riser_x - RISER, -(buses[0] - 0.5), riser_x - RISER,
                             -(buses[0] + IB_BUS + 0.5)))

    emitter_ma = (COLLECTOR_MA[name] + IB_MA[name]) / sum(len(c["fingers"]) for c in placed + replica_columns)
    for side, start, end, fingers, grounds in segments:
        stretches = band_currents(start, end, fingers, grounds)
        for at, current, grounded in ((start + 0.3, -stretches[0][2], grounds[0]), (end - 0.3, stretches[-1][2], grounds[1])):
            if not grounded:
                continue
            low, high = sorted((side * (band[0] - 0.5), side * (band[1] + 0.5)))
            table.add(net_e, f"{'upper' if side > 0 else 'lower'} band at x = {at:.1f} um", current * emitter_ma,
                      drawing.across(net_e, list(BAND_METALS), at, low, at, high))
    for at in (x0 + 0.3, x1 - 0.3):
        ends = sum(-band_currents(*s[1:])[0][2] if at < 0 and s[4][0] else
                   band_currents(*s[1:])[-1][2] if at > 0 and s[4][1] else 0.0 for s in segments)
        table.add(net_e, f"bar at the {'left' if at < 0 else 'right'} edge", ends * emitter_ma,
                  drawing.across(net_e, list(BAND_METALS), at, -band[1] - 0.5, at, band[1] + 0.5))

    # EMITTER RETURN
    bands = [(side, start, end, fingers, grounds) for side, start, end, fingers, grounds in segments]
    inductance, resistance, ends, total = emitter_return(bands, band[1] - band[0], band[0] + band[1], (x0, x1))
    drawn_l, drawn_r = inductance + ENTRY_L, resistance + ENTRY_R
    schematic_l, schematic_r = schematic_return(name)

    # THERMAL
    cell_points = [[(x, c["side"] * bar) for x in c["fingers"]] for c in placed]
    replica_points = [(c["fingers"][0], -bar) for c in replica_columns]
    at_cells, at_replicas = replica_temperatures(cell_points, replica_points, 1e-3)
    mean_cells = sum(at_cells) / len(at_cells)

    summary = [
        f"{name}: {(x1 - x0):.1f} x {(y1 - y0):.1f} um, {len(cells)} gain cells and {len(replica_columns)} replica units "
        f"on {total} emitters, ideal elements left out: {' '.join(ideal) or 'none'}",
        f"{name}: rows {row_right - row_left:.1f} um long between the E bars, IB riser at x = {riser_x:.1f} um, "
        f"{len(ballast_columns)} ballast columns in {rows_needed} rows",
        f"{name}: emitter band Metal2 to Metal5 {band[1] - band[0]:.2f} um wide, {ends['left']:.1f} and "
        f"{ends['right']:.1f} emitters' current to the left and right bars",
        f"{name}: strap L = {inductance * 1e12:.2f} pH, R = {resistance * 1e3:.1f} mohm, with the mesh entry "
        f"L = {drawn_l * 1e12:.2f} pH, R = {drawn_r * 1e3:.1f} mohm "
        f"(circuits/emitter_return.spice: {schematic_l * 1e12:.2f} pH, {schematic_r * 1e3:.1f} mohm)",
        f"{name}: temperature rise from the other gain cells, per mW a cell: cells {mean_cells:.2f} K on average "
        f"({min(at_cells):.2f} to {max(at_cells):.2f}), replica units {min(at_replicas):.2f} to {max(at_replicas):.2f} K",
    ] + table.lines()
    problems = []
    if drawn_l > RETURN_LIMIT[name]:
        problems.append(f"emitter return {drawn_l * 1e12:.2f} pH above its limit of {RETURN_LIMIT[name] * 1e12:.1f} pH")
    if abs(schematic_l - drawn_l) > 0.006e-12 or abs(schematic_r - drawn_r) > 0.0006:
        problems.append("circuits/emitter_return.spice does not hold the drawn return")
    return drawing, summary, table, problems


def draw_stage(name):
    drawing, summary, table, problems = stage_drawing(name)
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    drawing.layout.write(os.path.join(folder, f"{name}.gds"))
    with open(os.path.join(folder, f"{name}.txt"), "w") as out:
        out.write("\n".join(summary + [f"{name}: {p}" for p in problems]) + "\n")
    print("\n".join(summary))
    table.check()
    if problems:
        raise DrawError(f"{name}: " + "; ".join(problems))
