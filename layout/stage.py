import math
import os

import pya

from drawing import ROOT, Drawing, DrawError, number, pcell_params, read_block, snap, substrate_ring

# FLOOR PLAN
# Distances called v run outwards from the channel between the two rows of
# gain cells, so the upper half is drawn as the mirror image of the lower.
GAP = 1.0            # between device outlines
EDGE = 3.0           # emitter band beyond the bar centre, away from the channel
GROUND = 12.0        # width of the ground box
INSET = 1.5          # base stack from the inner end of its cell, clear of the IN spine
LANDING = 1.7        # side of a via stack landing
IN_LANDING = 3.0     # width of the landing on a series resistor's IN head
TAB = 2.0            # width of the Metal5 tab from a base capacitor to its base
WIDE = 0.6           # Metal5 space next to a plate
TOP_SPACE = 1.64     # TopMetal1 space
IN_BUS = 2.0         # TopMetal1 IN bus
BUS = 2.0            # OUT exit and IB bus
TRACK = 0.4          # width of a bias wire
PITCH = 0.8          # between bias wires
SPINE = 2.0          # TopMetal1 IN spine across the block
CAP_GAP = 2.0        # between capacitor plates
BALLAST_GAP = 2.0    # between replica ballasts, room for one wire
MARGIN = 1.5         # from the drawing to the substrate ring
SPLIT = 0.25         # between the two halves of the collector Metal1
TAP = 0.78           # substrate ring width

# EMITTER RETURN ESTIMATE
# Sheet and via resistance are the typical values of the kit's Magic extraction
# deck; thicknesses are the kit's metal stack (Metal2 to Metal5 0.49 um, with
# 0.54 um of oxide between them).
SHEET = {"Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088}   # ohm per square
VIA_OHM = 9.0
METAL_T, OXIDE_T = 0.49, 0.54
MU0 = 4e-7 * math.pi
EXIT = "Metal4"      # E leaves the strap here, so Metal2 and Metal3 climb and Metal5 comes down
RETURN_LIMIT = {"stage1": 3.5e-12, "stage2": 3.0e-12, "stage3": 3.0e-12, "stage4": 2.5e-12}   # H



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
    if not 2 <= len(cells) <= 4 or not replicas or not roles["bypass"]:
        raise DrawError("a stage needs two to four gain cells, replica units and bypass capacitors")
    placed = {d["name"] for group in roles["cells"] + roles["replicas"] for d in group}
    placed |= {roles["ballast"]["name"], feedback[0]["name"]} | {c["name"] for c in roles["bypass"] + coupling}
    left = [d["name"] for d in devices if d["name"] not in placed]
    if left:
        raise DrawError(f"no placement rule for {', '.join(left)}")
    return roles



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


def emitter_return(fingers, ground_x, bar, strap, box_width, counts):
    """Inductance and resistance from every emitter to the ground point, each emitter carrying the same current.

    fingers holds (side, x) of every emitter. Along its row each emitter's
    current runs in the strap, whose metals (layer, width) are taken as one bar
    of the widest one's width and of their joint thickness. Each length of it is
    weighed by the square of the share of current that crosses it. Each branch
    then crosses from its bar to the centre line on the plane metals over the
    ground box, and the currents reach the exit metal through the vias counted
    inside the box on their own side."""
    thickness = len(strap) * METAL_T + (len(strap) - 1) * OXIDE_T
    width = max(w for _, w in strap)
    conductance = [w / SHEET[layer] for layer, w in strap]
    per_um = 1 / sum(conductance)
    across_per_um = 1 / sum(box_width / SHEET[layer] for layer, _ in strap[-2:])
    total = len(fingers)
    inductance = resistance = 0.0
    rows = {1: 0.0, -1: 0.0}
    for side in (1, -1):
        for direction in (1, -1):
            distances = sorted(abs(x - ground_x) for s, x in fingers if s == side and (x >= ground_x) == (direction > 0))
            if not distances:
                continue
            branch = len(distances) / total
            rows[side] += branch
            length = distances[-1] + bar
            per_length = partial_inductance(length, width, thickness) / length
            previous = 0.0
            for n, offset in enumerate(distances):
                share = (len(distances) - n) / total
                inductance += per_length * (offset - previous) * share ** 2
                resistance += per_um * (offset - previous) * share ** 2
                previous = offset
            inductance += partial_inductance(length, box_width, thickness) / length * bar * branch ** 2
            resistance += across_per_um * bar * branch ** 2
    shares = [g / sum(conductance) for g in conductance]
    exit_index = [layer for layer, _ in strap].index(EXIT)
    currents = [sum(shares[:n + 1]) if n < exit_index else sum(shares[n + 1:]) for n in range(len(strap) - 1)]
    via_r = sum(VIA_OHM / count * (current * rows[side]) ** 2
                for side in (1, -1) for count, current in zip(counts[side], currents))
    via_l = partial_inductance(thickness, box_width, 2 * (bar + EDGE))
    return inductance, resistance, via_l, via_r, thickness, per_um


# STAGE

def stage_drawing(name, stacked):
    """The drawn stage, its summary and its emitter-return inductance. With stacked, one replica
    unit of each row sits on the bar and the others stand over it, outward of the row."""
    ports, devices, ideal = read_block(os.path.join(ROOT, "circuits", f"{name}.spice"), name)
    net_in, net_out, net_ib, net_e, net_gnd = ports
    roles = classify(ports, devices)
    drawing = Drawing(name)

    # ROWS
    # Gain cells face each other across the channel with their collectors, two
    # to a row. The replica units sit between the two cells of a row, on the
    # same emitter strap and next to the ground point.
    cells, replicas = roles["cells"], roles["replicas"]
    upper = (len(cells) + 1) // 2
    rows = {1: cells[:upper], -1: cells[upper:]}
    paired = [side for side, row in rows.items() if len(row) == 2]
    if not paired:
        raise DrawError("the replica units need a row with two gain cells")
    share = -(-len(replicas) // len(paired))
    replica_rows = {side: replicas[n * share:(n + 1) * share] for n, side in enumerate(paired)}
    transistors = [drawing.pcell(*pcell_params(group[0])) for group in cells + replicas]
    bar = max(t.dbbox().top for t in transistors) + GAP / 2
    outer = bar + max(-t.dbbox().bottom for t in transistors)

    def width(device):
        return drawing.pcell(*pcell_params(device)).dbbox().width()

    def put_transistor(transistor, side, left, near=None):
        device = drawing.pcell(*pcell_params(transistor))
        trans = drawing.put(device, side, left, bar - device.dbbox().top if near is None else near)
        collector, base = sorted(drawing.pins(device, trans=trans), key=lambda b: side * b.center().y)
        emitter = drawing.pins(device, "Metal2", trans)[0]
        fingers = [(side, s.dbbox().transformed(trans).center().x) for s in device.shapes(drawing.layer("EmWind")).each()]
        outline = device.dbbox().transformed(trans)
        return {"collector": collector, "base": base, "emitter": emitter, "fingers": fingers,
                "left": outline.left, "right": outline.right, "far": distance(outline, side)[1],
                "reach": side * (trans * pya.DPoint(0, 0)).y}

    placed, replica_columns = [], []
    for side, row in rows.items():
        units = replica_rows.get(side, [])
        on_bar = units[:1] if stacked else units
        middle = sum(width(t) for t, _ in on_bar) + GAP * (len(on_bar) + 1)
        lefts = [-middle / 2 - width(row[0][0]), middle / 2] if len(row) == 2 else [-width(row[0][0]) / 2]
        for (transistor, resistor, capacitor), left in zip(row, lefts):
            column = put_transistor(transistor, side, left)
            inner = 0 if len(row) == 1 else 1 if left < 0 else -1
            column.update(side=side, resistor=resistor, capacitor=capacitor, inner=inner)
            placed.append(column)
        left, near = -middle / 2 + GAP, outer + GAP
        for n, (transistor, ballast) in enumerate(units):
            if n < len(on_bar):
                column = put_transistor(transistor, side, left)
                left = column["right"] + GAP
            else:
                column = put_transistor(transistor, side, -width(transistor) / 2, near)
                near = column["far"] + GAP
            column.update(side=side, ballast=ballast, track=n, level=max(0, n - len(on_bar) + 1))
            replica_columns.append(column)
    cells_left, cells_right = min(c["left"] for c in placed), max(c["right"] for c in placed)
    fingers = [f for c in placed + replica_columns for f in c["fingers"]]
    band = (bar - placed[0]["emitter"].height() / 2, bar + EDGE)
    device_edge = outer + 0.5

    # COLLECTORS
    # Metal1 over the collector strips of each row, half a channel wide: OUT
    # on the gain cells, IB on the replica units between them. OUT has a
    # narrow Metal2 bus along the middle of the channel only: a full-width one
    # lay 0.25 um from the emitter bands and added a third to OUT's coupling
    # to E. IB leaves the middle on Metal3 between that bus and the collectors.
    collector_near = min(distance(c["collector"], c["side"])[1] for c in placed)
    out_right = max(c["collector"].right for c in placed)
    drawing.box("Metal2", cells_left - 2 * GAP, -BUS / 2, out_right, BUS / 2)
    for column in placed:
        side = column["side"]
        first = column["left"] == min(c["left"] for c in placed if c["side"] == side)
        left = cells_left - 2 * GAP if first else column["collector"].left
        drawing.half("Metal1", side, left, SPLIT, column["collector"].right, collector_near)
        low, high = sorted((side * SPLIT, side * BUS / 2))
        drawing.vias("Via1", left, low, column["collector"].right, high)
    ib_low, ib_high = BUS / 2 + 0.4, collector_near - 0.6
    ib_left, ib_right = cells_right + 0.2, cells_right + 1.0 + LANDING + GAP
    junction = (cells_right + 1.0, cells_right + 1.0 + LANDING)
    drawing.box("Metal1", ib_left, -collector_near, ib_right, collector_near)
    middle = {}
    for side in (1, -1):
        units = [c for c in replica_columns if c["side"] == side]
        if units:
            left, right = min(c["collector"].left for c in units), max(c["collector"].right for c in units)
            drawing.half("Metal1", side, left, SPLIT, right, collector_near)
            middle[side] = (left, right)
    strip_side = max(middle)
    for side, (left, right) in list(middle.items()) + [(strip_side, junction)]:
        low, high = sorted((side * ib_low, side * ib_high))
        for layer in ("Metal2", "Metal3"):
            drawing.box(layer, left, low, right, high)
        for cut in ("Via1", "Via2"):
            drawing.vias(cut, left, low, right, high)
    if len(middle) == 2:
        drawing.box("Metal3", max(m[0] for m in middle.values()), -ib_high, min(m[1] for m in middle.values()), ib_high)
    low, high = sorted((strip_side * ib_low, strip_side * ib_high))
    drawing.box("Metal3", middle[strip_side][0], low, junction[1], high)

    # STACKED REPLICA UNITS
    # Those over the bar unit take IB from their collectors down the gap left
    # of it, and E from a Metal2 to Metal4 extension of the strap over their
    # emitters. Their bases leave on lanes in the gap right of it, the farthest
    # unit on the innermost lane; the bar unit's base jogs out to the last lane
    # once clear of the devices.
    lanes, extensions = {}, []
    for side in (1, -1):
        units = [c for c in replica_columns if c["side"] == side]
        if not any(c["level"] for c in units):
            continue
        first, stack = units[0], units[1:]
        ib_x = first["left"] - GAP / 2
        top = max(distance(c["collector"], side)[1] for c in stack)
        drawing.half("Metal1", side, ib_x - TRACK / 2, SPLIT, first["collector"].left, collector_near)
        drawing.half("Metal1", side, ib_x - TRACK / 2, SPLIT, ib_x + TRACK / 2, top)
        for column in stack:
            near, far = distance(column["collector"], side)
            drawing.half("Metal1", side, ib_x - TRACK / 2, near, column["collector"].right, far)
        emitter = first["emitter"]
        start, end = band[1] + 0.3, max(distance(c["emitter"], side)[1] for c in stack)
        for layer in ("Metal2", "Metal3", "Metal4"):
            drawing.half(layer, side, emitter.left, band[1] - 0.5, emitter.right, end)
        low, high = sorted((side * start, side * end))
        for cut in ("Via2", "Via3"):
            drawing.vias(cut, emitter.left, low, emitter.right, high)
        extensions.append((emitter.width(), [c["reach"] - bar for c in stack]))
        for column in units:
            lane = len(stack) - column["level"]
            lanes[id(column)] = (first["right"] + GAP / 2 + lane * PITCH, first["right"] + GAP / 2)

    # EMITTER STRAP
    # Bands over the bars of each row, joined across the channel by Metal4 and
    # Metal5 over the gain cells.
    rows_band = {}
    for side in (1, -1):
        row = [c for c in placed + replica_columns if c["side"] == side]
        start, end = min(c["emitter"].left for c in row), max(c["emitter"].right for c in row)
        rows_band[side] = (start, end)
        for layer in ("Metal2", "Metal3", "Metal4"):
            drawing.half(layer, side, start, band[0], end, band[1])
        low, high = sorted((side * band[0], side * band[1]))
        for cut in ("Via2", "Via3"):
            drawing.vias(cut, start, low, end, high)
    plane_left = min(c["emitter"].left for c in placed)
    plane_right = max(c["emitter"].right for c in placed)
    drawing.box("Metal4", plane_left, -band[1], plane_right, band[1])
    drawing.box("Metal5", plane_left, -band[1], plane_right, band[1])
    drawing.vias("Via4", plane_left, -band[1], plane_right, band[1])
    strap = [("Metal2", band[1] - band[0]), ("Metal3", band[1] - band[0]), ("Metal4", band[1]), ("Metal5", band[1])]

    # GROUND POINT
    # The ground box slides along the channel to where the estimate is lowest.
    def estimate(ground_x):
        left, right = ground_x - GROUND / 2, ground_x + GROUND / 2
        counts = {}
        for side in (1, -1):
            low, high = sorted((side * band[0], side * band[1]))
            near, far = sorted((0.0, side * band[1]))
            counts[side] = [drawing.count("Via2", left, low, right, high), drawing.count("Via3", left, low, right, high),
                            drawing.count("Via4", left, near, right, far)]
        return emitter_return(fingers, ground_x, bar, strap, GROUND, counts), counts

    def total(ground_x):
        (inductance, resistance, via_l, via_r, _, _), _ = estimate(ground_x)
        return inductance + via_l, resistance + via_r

    reach = (max(rows_band[side][0] for side in (1, -1)), min(rows_band[side][1] for side in (1, -1)))
    steps = int((reach[1] - reach[0] - GROUND) / 0.5) + 1
    ground_x = min((snap(reach[0] + GROUND / 2 + n * 0.5) for n in range(steps)), key=total)
    (inductance, resistance, via_l, via_r, thickness, per_um), counts = estimate(ground_x)
    # Current of the stacked units runs out along the extension too.
    total_units = len(fingers)
    for ext_width, reaches in extensions:
        length = max(reaches)
        per_length = partial_inductance(length, ext_width, thickness) / length
        previous = 0.0
        for n, offset in enumerate(sorted(reaches)):
            share = (len(reaches) - n) / total_units
            inductance += per_length * (offset - previous) * share ** 2
            resistance += per_um * band[1] / ext_width * (offset - previous) * share ** 2
            previous = offset

    # BASES
    # Above each base: its series resistor at the inner end, an IN landing
    # beyond it, and the capacitor further out, whose bottom plate comes back to
    # the base on a Metal5 tab beside the resistor.
    in_bus = {}
    for column in placed:
        side = column["side"]
        resistor, pins = resistor_cell(drawing, column["resistor"])
        capacitor = drawing.pcell(*pcell_params(column["capacitor"]))
        stack_width = capacitor.dbbox().width()
        if column["inner"] == 1:
            stack_left = column["right"] - INSET - stack_width
            resistor_left, tab_left = column["right"] - INSET - resistor.dbbox().width(), stack_left
        elif column["inner"] == -1:
            stack_left = column["left"] + INSET
            resistor_left, tab_left = stack_left, stack_left + stack_width - TAB
        else:
            stack_left = (column["left"] + column["right"] - stack_width) / 2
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
        in_near = distance(far, side)[0]
        in_left = (far.left + far.right - IN_LANDING) / 2
        low, high = sorted((side * in_near, side * (in_near + LANDING)))
        drawing.stack("Metal1", "TopMetal1", in_left, low, in_left + IN_LANDING, high)
        plate_inset = capacitor.dbbox().top - top_plate(drawing, capacitor, pya.DTrans()).top
        cap_near = max(in_near + LANDING + WIDE, landing_far + WIDE, in_near + IN_BUS + TOP_SPACE - plate_inset)
        trans = drawing.put(capacitor, side, stack_left, cap_near)
        plate = top_plate(drawing, capacitor, trans)
        drawing.half("Metal5", side, tab_left, device_edge, tab_left + TAB, cap_near + WIDE)
        centre = (plate.left + plate.right) / 2
        drawing.half("TopMetal1", side, centre - 2, in_near, centre + 2, cap_near + plate_inset + 2.0)
        bus = in_bus.setdefault(side, {"near": in_near, "right": stack_left + stack_width})
        bus["near"], bus["right"] = min(bus["near"], in_near), max(bus["right"], stack_left + stack_width)

    # BALLAST TO IN
    # Lies beyond the cells with both heads at their end: IB drops into the
    # channel next to the last cell, IN climbs to the bus.
    ballast, pins = resistor_cell(drawing, roles["ballast"])
    outline = ballast.dbbox()
    ballast_near = device_edge + 0.5
    # Turned a quarter so its stripes run along the row and its heads face left.
    x0 = cells_right + 1.5 + outline.top
    trans = drawing.place(ballast, x0, ballast_near - outline.left, rotation=1)
    heads = sorted((p.transformed(trans) for p in pins), key=lambda b: b.bottom)
    ib_head, in_head = heads
    wire = cells_right + GAP / 2
    drawing.box("Metal1", wire - TRACK / 2, ib_head.bottom, ib_head.right, ib_head.top)
    drawing.box("Metal1", wire - TRACK / 2, 0, wire + TRACK / 2, ib_head.top)
    landing = (in_head.left - 0.6 - LANDING, in_head.bottom - 0.2, in_head.left - 0.6, in_head.bottom - 0.2 + LANDING)
    drawing.box("Metal1", landing[0], in_head.bottom, in_head.right, in_head.top)
    drawing.stack("Metal1", "TopMetal1", *landing)
    in_bus[1]["right"] = max(in_bus[1]["right"], landing[2])
    drawing.box("TopMetal1", landing[0], in_bus[1]["near"], landing[2], landing[3])

    # REPLICA BALLASTS
    # Beyond the ballast to IN, heads towards the channel. The far heads join
    # the IB bus along the middle.
    section_left = max(ib_right, ballast.dbbox().transformed(trans).right + GAP) + BALLAST_GAP
    section_right = section_left
    bus_near = BUS / 2
    heads = []
    for side in (1, -1):
        left = section_left
        for column in [c for c in replica_columns if c["side"] == side]:
            cell, pins = resistor_cell(drawing, column["ballast"])
            trans = drawing.put(cell, side, left, bus_near + 0.6)
            near, far = sorted((p.transformed(trans) for p in pins), key=lambda b: b.left)
            heads.append((column, near, left - BALLAST_GAP / 2))
            drawing.half("Metal1", side, far.left, 0, far.right, distance(far, side)[1])
            left = cell.dbbox().transformed(trans).right + BALLAST_GAP
        section_right = max(section_right, left - BALLAST_GAP)
    drawing.box("Metal1", ib_right - 1.0, -bus_near, section_right, bus_near)

    # REPLICA BASES
    # Each base climbs on Metal1 through the middle of its row, clear of the
    # cells' base stacks, to its own Metal2 track beyond everything drawn so
    # far. The track runs out to the gap left of its ballast, where Metal1
    # drops to the near head.
    extent = drawing.top.dbbox()
    for column, near, drop in heads:
        side = column["side"]
        base_near = distance(column["base"], side)[0]
        track = (extent.top if side > 0 else -extent.bottom) + 1.0 + column["track"] * PITCH
        x = (column["base"].left + column["base"].right) / 2
        plate_far = column["far"] if column["level"] else outer
        if id(column) in lanes:
            x, gap_x = lanes[id(column)]
            first = column["level"] == 0 and x != gap_x
            reach_x = gap_x if first else x
            drawing.half("Metal1", side, column["base"].left, base_near, reach_x + TRACK / 2, plate_far)
            if first:
                drawing.half("Metal1", side, gap_x - TRACK / 2, base_near, gap_x + TRACK / 2, device_edge + 0.2 + TRACK)
                drawing.half("Metal1", side, gap_x - TRACK / 2, device_edge + 0.2, x + TRACK / 2, device_edge + 0.2 + TRACK)
                base_near = device_edge + 0.2
        else:
            drawing.half("Metal1", side, column["base"].left, base_near, column["base"].right, plate_far)
        drawing.half("Metal1", side, x - TRACK / 2, base_near, x + TRACK / 2, track + TRACK)
        drawing.half("Metal2", side, x - TRACK / 2, track, drop + TRACK / 2, track + TRACK)
        drawing.half("Metal1", side, drop - TRACK / 2, distance(near, side)[0], drop + TRACK / 2, track + TRACK)
        for wire_x in (x, drop):
            low, high = sorted((side * track, side * (track + TRACK)))
            drawing.vias("Via1", wire_x - TRACK / 2 - 0.05, low - 0.05, wire_x + TRACK / 2 + 0.05, high + 0.05)
        drawing.half("Metal1", side, drop - TRACK / 2, distance(near, side)[0], near.right, distance(near, side)[1])

    # REPLICA BYPASS
    # A 2 x 2 block over the ballasts. IB reaches the top plates through a
    # TopMetal1 strip in the gap between the rows of plates; the bottom plates
    # join across the gap between the columns and go down to the ring.
    bypass = [drawing.pcell(*pcell_params(c)) for c in roles["bypass"]]
    size = max(c.dbbox().width() for c in bypass)
    plate_columns = (len(bypass) + 1) // 2
    block_width = plate_columns * size + (plate_columns - 1) * CAP_GAP
    block_left = max(section_left, (section_left + section_right - block_width) / 2)
    plates = []
    for n, cell in enumerate(bypass):
        row, place = n % 2, n // 2
        outline = cell.dbbox()
        x = block_left + place * (size + CAP_GAP) - outline.left
        y = (CAP_GAP / 2 if row == 0 else -CAP_GAP / 2 - size) - outline.bottom
        trans = drawing.place(cell, x, y)
        plates.append((cell.dbbox().transformed(trans), top_plate(drawing, cell, trans)))
    block_right = block_left + block_width
    inner_plate = min(p.bottom for _, p in plates if p.bottom > 0)
    drawing.box("TopMetal1", block_left + 2.0, -inner_plate - 0.5, block_right - 2.0, inner_plate + 0.5)
    strip = (block_left + 2.0, -0.35, block_left + size - 2.0, 0.35)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        drawing.box(layer, *strip)
    for cut in ("Via1", "Via2", "Via3", "Via4"):
        drawing.vias(cut, strip[0], -0.3, strip[2], 0.3)
    drawing.vias("TopVia1", strip[0], -0.63, strip[2], 0.63)
    for place in range(plate_columns - 1):
        gap_left = block_left + (place + 1) * size + place * CAP_GAP
        drawing.box("Metal5", gap_left - 0.6, -size - CAP_GAP / 2, gap_left + CAP_GAP + 0.6, size + CAP_GAP / 2)
    ground_left = max(block_right, section_right) + GAP
    drawing.box("Metal5", block_right - 1.0, -LANDING, ground_left + LANDING, LANDING)
    drawing.stack("Metal1", "Metal5", ground_left, -LANDING, ground_left + LANDING, LANDING)

    # FEEDBACK
    # The resistor at the OUT end of the channel, turned so its heads face
    # left and right; the plates beyond it share one Metal5 strip.
    feedback, coupling = roles["feedback"]
    resistor, pins = resistor_cell(drawing, feedback)
    outline = resistor.dbbox()
    xrf_right = cells_left - 2 * GAP
    trans = drawing.place(resistor, xrf_right + outline.bottom, -(outline.left + outline.right) / 2, rotation=1)
    near, far = sorted((p.transformed(trans) for p in pins), key=lambda b: -b.right)
    drawing.box("Metal1", near.left, -BUS / 2, cells_left - 2 * GAP + 0.5, BUS / 2)
    f_landing = (far.left - 0.6 - LANDING, -LANDING / 2, far.left - 0.6, LANDING / 2)
    drawing.box("Metal1", f_landing[0], far.bottom, far.right, far.top)
    drawing.stack("Metal1", "Metal5", *f_landing)
    plate_cell = drawing.pcell(*pcell_params(coupling[0]))
    size = plate_cell.dbbox().width()
    right = f_landing[0] - GAP
    feedback_plates = []
    for _ in coupling:
        outline = plate_cell.dbbox()
        trans = drawing.place(plate_cell, right - outline.right, -(outline.top + outline.bottom) / 2)
        feedback_plates.append(top_plate(drawing, plate_cell, trans))
        right -= size + CAP_GAP
    drawing.box("Metal5", right + CAP_GAP, -LANDING / 2, f_landing[2], LANDING / 2)

    # IN BUSES
    # One TopMetal1 bus over the base stacks of each row, across the feedback
    # plates' top plates on the left and joined by a spine over the centre.
    bus_left = min(p.left for p in feedback_plates) + 2.0
    for side, bus in in_bus.items():
        drawing.half("TopMetal1", side, bus_left, bus["near"], bus["right"], bus["near"] + IN_BUS)
    drawing.box("TopMetal1", -SPINE / 2, -in_bus[-1]["near"] - IN_BUS, SPINE / 2, in_bus[1]["near"] + IN_BUS)

    # SUBSTRATE RING
    x0, y0, x1, y1 = substrate_ring(drawing, MARGIN, TAP)
    drawing.box("Metal1", ground_left, -LANDING, x1 - 0.2, LANDING)

    # PORTS
    drawing.label("Metal2", net_out, cells_left - GAP, 0)
    drawing.label("TopMetal1", net_in, 0, in_bus[1]["near"] + IN_BUS / 2)
    drawing.label("Metal1", net_ib, (ib_right + section_right) / 2, 0)
    drawing.label("Metal4", net_e, ground_x, 0)
    drawing.label("Metal1", net_gnd, (x0 + x1) / 2, y0 + TAP / 2)

    # EMITTER RETURN
    span = max(math.hypot(x - ground_x, bar + max([0] + [r for _, reaches in extensions for r in reaches]))
               for _, x in fingers)
    units = {side: [c["level"] for c in replica_columns if c["side"] == side] for side in (1, -1)}
    summary = [
        f"{name}: {(x1 - x0):.1f} x {(y1 - y0):.1f} um, {len(fingers)} emitters, ideal elements left out: {' '.join(ideal) or 'none'}",
        f"{name}: emitter strap " + ", ".join(f"{layer} {w:.2f} um" for layer, w in strap)
        + f" ({thickness:.2f} um thick, {per_um * 1e3:.2f} mohm/um), bars {bar:.2f} um either side of the channel,"
        + f" farthest emitter {span:.1f} um from the ground point",
        f"{name}: strap L = {inductance * 1e12:.2f} pH, R = {resistance * 1e3:.1f} mohm",
        f"{name}: ground point {GROUND:.1f} x {2 * band[1]:.1f} um at x = {ground_x:.1f} um, "
        + ", ".join(f"{'upper' if side > 0 else 'lower'} {' '.join(str(n) for n in counts[side])}" for side in (1, -1))
        + f" vias (Via2 to Via4), exit on {EXIT}, L = {via_l * 1e12:.2f} pH, R = {via_r * 1e3:.1f} mohm",
        f"{name}: replica units " + ", ".join(
            f"{'upper' if side > 0 else 'lower'} {sum(1 for n in levels if not n)} on the bar"
            + (f" and {sum(1 for n in levels if n)} stacked over the middle" if any(levels) else "")
            for side, levels in units.items() if levels),
        f"{name}: emitter return L = {(inductance + via_l) * 1e12:.2f} pH, R = {(resistance + via_r) * 1e3:.1f} mohm",
    ]
    return drawing, summary, inductance + via_l


def draw_stage(name):
    """Replica units all stand on the bar unless the emitter return then passes its limit."""
    for stacked in (False, True):
        drawing, summary, inductance = stage_drawing(name, stacked)
        if inductance <= RETURN_LIMIT.get(name, math.inf):
            break
    else:
        summary.append(f"{name}: emitter return above its limit of {RETURN_LIMIT[name] * 1e12:.1f} pH")
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    drawing.layout.write(os.path.join(folder, f"{name}.gds"))
    with open(os.path.join(folder, f"{name}.txt"), "w") as out:
        out.write("\n".join(summary) + "\n")
    print("\n".join(summary))
