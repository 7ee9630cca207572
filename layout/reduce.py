import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")

# PSP takes w as the width of all fingers and scales with the width of one,
# so fingers merge only at equal w/ng, and every merged device must carry ng.
# Without it a 1540 um device ran as one finger and gave five times the
# current of its 154 parts. as, ad, ps and pd are totals.
# The kit draws w and l once a device, so in strong inversion a merged device
# spreads up to twice as wide under mismatch as its fingers apart. Unmerged,
# the bias core's 147 devices would be 4538 PSP instances, too many for the
# model bench's transient samples (failure notes, Copies merged in the
# extracted netlists).
MOS_SUMMED = ("w", "ng", "as", "ad", "ps", "pd")


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def spice(value, unit):
    scale = {"u": 1e-6, "p": 1e-12, "": 1.0}[unit]
    return f"{value / scale:.6g}{unit}"


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


class Device:
    def __init__(self, line):
        words = line.split()
        split = next(n for n in range(len(words) - 1, 0, -1) if "=" not in words[n])
        self.name, self.nets, self.model = words[0], words[1:split], words[split]
        self.values = dict(word.split("=", 1) for word in words[split + 1:])
        self.finger = MOS.fullmatch(self.model) is not None

    def get(self, key, default):
        return number(self.values[key]) if key in self.values else default

    def key(self):
        # Resistors, MIM capacitors and npn13G2 stay as drawn. The kit draws one
        # mismatch sample an instance. Through m a capacitor or an HBT would
        # spread as one copy, and a resistor's draw, whose mean lies one sigma
        # off, would have that offset divided by sqrt(m).
        if not self.finger:
            return self.name
        fixed = tuple(sorted((key, value) for key, value in self.values.items() if key not in MOS_SUMMED))
        drain, gate, source, bulk = self.nets
        width = round(self.get("w", 0) / self.get("ng", 1) * 1e12)
        return self.model, gate, bulk, frozenset((drain, source)), width, fixed

    def absorb(self, other):
        turned = other.nets[0] != self.nets[0]
        pairs = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"} if turned else {}
        for key, unit in zip(MOS_SUMMED, ("u", "", "p", "p", "u", "u")):
            if key in self.values or key in other.values or key == "ng":
                own = self.get(key, 1 if key == "ng" else 0)
                self.values[key] = spice(own + other.get(pairs.get(key, key), 1 if key == "ng" else 0), unit)

    def text(self):
        return " ".join([self.name, *self.nets, self.model, *(f"{key}={value}" for key, value in self.values.items())])


# FLOATING NETS
# Magic writes the body of each rppd and rsil, the poly under its resistor
# marker, as a net of its own that only capacitors touch, held to ground
# through an Rfloat of 1e15 ohm. The 1e-15 S ties hold ngspice's time step
# down, so every such net is removed. A body whose resistor is known from
# Magic's own records splits its capacitors half to each end of the resistor,
# the lumped pi of a distributed line, so its capacitance to the substrate
# stays. Any other is folded by the star-mesh transform, which is exact for a
# net of capacitors alone: each pair of its neighbours gains Ca Cb / (sum of
# its capacitors).
TIE = re.compile(r"rfloat", re.I)


def add_capacitor(capacitors, order, first, second, farads, tag):
    if first == second:
        return
    pair = tuple(sorted((first, second)))
    if pair in capacitors:
        capacitors[pair][1] += farads
    else:
        capacitors[pair] = [f"C{tag}{len(capacitors)}", farads]
        order.append(pair)


def fold_floating(capacitors, order, tail, ports, bodies=None):
    """Removes every net that only capacitors and its Rfloat tie touch; returns the other tail lines and the counts
    of bodies split and nets folded."""
    bodies = bodies or {}
    touched = set()
    for item in order:
        if isinstance(item, Device):
            touched.update(item.nets)
    ties, kept_tail = {}, []
    for line in tail:
        words = line.split()
        if words and is_tie(words):
            ties[words[1]] = line
        else:
            kept_tail.append(line)
            touched.update(words[1:3] if words and words[0][0].lower() in "rlvie" else [])
    nets = {net for pair in capacitors for net in pair}
    floating = sorted(net for net in nets if net not in touched and net not in ports and net not in ("0", "GND"))
    split = 0
    for net in floating:
        neighbours = {}
        for pair in [pair for pair in capacitors if net in pair]:
            other = pair[1] if pair[0] == net else pair[0]
            neighbours[other] = neighbours.get(other, 0.0) + capacitors.pop(pair)[1]
            order.remove(pair)

        # resistor body
        if net in bodies:
            split += 1
            for end in bodies[net]:
                for other, farads in sorted(neighbours.items()):
                    add_capacitor(capacitors, order, end, other, farads / 2, "b")
            continue

        # star-mesh
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for n, first in enumerate(names):
            for second in names[n + 1:]:
                add_capacitor(capacitors, order, first, second, neighbours[first] * neighbours[second] / total, "f")

    # A tie whose net was not removed stays.
    kept_tail[0:0] = [line for net, line in ties.items() if net not in floating]
    return kept_tail, split, len(floating) - split


# RESISTOR BODIES
# Magic's .ext record of each resistor names its body node and its two ends.
# Positional names (a_X_Y#, w_X_Y#) carry over to the netlist handed over as
# net_x_y and well_x_y. Labels do not, so they are solved by matching the raw
# netlist's devices to the handed-over ones.
RESISTOR = re.compile(r"rppd|rsil|rhigh")
EXT_RESISTOR = re.compile(r"^device\s+rsubckt\s+(\S+)\s")
EXT_POSITION = re.compile(r"^([aw])_(n?\d+)_(n?\d+)#$")


def ext_coordinate(text, unit):
    value = int(text.replace("n", "-")) * unit
    digits = f"{abs(value):.4f}".rstrip("0").rstrip(".")
    return ("n" if value < 0 else "") + digits.replace(".", "_")


def positional(name, unit):
    match = EXT_POSITION.match(name)
    if not match:
        return None
    prefix = "net_" if match.group(1) == "a" else "well_"
    return prefix + "_".join(ext_coordinate(text, unit) for text in match.groups()[1:])


def device_nets(text):
    found = []
    for line in cards(text):
        if line[:1].lower() != "x":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        found.append((words[-1].lower(), words[:-1]))
    return found


def renamed_nets(raw, handed, unit, wanted=()):
    """Maps each label of Magic's raw netlist, and each net renamed, to its name in the netlist handed over. The
    match stops where every device left could take more than one extracted device."""
    raw_devices, handed_devices = device_nets(raw), device_nets(handed)
    if len(raw_devices) != len(handed_devices):
        raise ValueError(f"raw netlist has {len(raw_devices)} devices, the extracted one {len(handed_devices)}")

    # A positional name that the handed-over netlist does not hold (an
    # emitter joined to E, for one) is solved like a label.
    known = {net for _, nets in handed_devices for net in nets}
    carried = {}
    for _, nets in raw_devices:
        for net in nets:
            if net not in carried:
                name = positional(net, unit)
                carried[net] = name if name in known else None
    labels = {}

    def fixed(net):
        return carried[net] or labels.get(net)

    def binding(raw_nets, handed_nets):
        new = {}
        for raw_net, handed_net in zip(raw_nets, handed_nets):
            name = fixed(raw_net) or new.setdefault(raw_net, handed_net)
            if name != handed_net:
                return None
        return new

    def orders(model, nets):
        # either end of a resistor may come first
        yield nets
        if RESISTOR.fullmatch(model):
            yield [nets[1], nets[0], *nets[2:]]

    # candidates hold every net already named
    holding = {}
    for other, (model, nets) in enumerate(handed_devices):
        for net in {model, *nets}:
            holding.setdefault(net, set()).add(other)

    def candidates(model, nets):
        found = set(holding.get(model, set()))
        for name in {fixed(net) for net in nets} - {None}:
            found &= holding.get(name, set())
        return found

    def solved():
        return all(name in labels or carried.get(name) or positional(name, unit) in known for name in wanted)

    # resistors first, and no further than the wanted names need
    pending = sorted(range(len(raw_devices)), key=lambda index: not RESISTOR.fullmatch(raw_devices[index][0]))
    free = set(range(len(handed_devices)))
    while pending and not (wanted and solved()):
        progress = False
        for index in list(pending):
            model, nets = raw_devices[index]
            found = []
            for other in sorted(candidates(model, nets) & free):
                other_nets = handed_devices[other][1]
                if len(other_nets) != len(nets):
                    continue
                for order in orders(model, nets):
                    new = binding(order, other_nets)
                    if new is not None:
                        found.append((other, new))
                        break
            if not found:
                raise ValueError(f"raw device {index} ({model} {' '.join(nets)}) matches no extracted device")
            if len({tuple(handed_devices[other][1]) for other, _ in found}) == 1:
                other, new = found[0]
                labels.update(new)
                free.remove(other)
                pending.remove(index)
                progress = True
        if not progress:
            break
    return labels


def resistor_bodies(ext, raw, handed):
    """Returns {body net: (end, end)} in the names of the netlist handed over, for each resistor whose ends the
    device match names. The bodies of the others are folded like any floating net."""
    scale = next(line.split() for line in ext.splitlines() if line.startswith("scale "))
    unit = float(scale[3]) * 0.01
    records = [re.findall(r'"([^"]*)"', line) for line in ext.splitlines() if EXT_RESISTOR.match(line)]
    labels = renamed_nets(raw, handed, unit, [end for quoted in records for end in quoted[2:]])
    known = {net for _, nets in device_nets(handed) for net in nets}
    bodies = {}
    for quoted in records:
        line = " ".join(quoted)
        if len(quoted) != 4:
            raise ValueError(f"unread resistor record: {line}")
        body = positional(quoted[1], unit)
        if body is None:
            raise ValueError(f"resistor record without a body: {line}")
        ends = tuple(labels.get(end, positional(end, unit)) for end in quoted[2:])
        if all(end in known for end in ends):
            bodies[body] = ends
    return bodies


def is_tie(words):
    return TIE.match(words[0]) is not None and len(words) >= 4 and words[2] in ("0", "GND")


def reduce(text, origin, bodies=None):
    devices, capacitors, order = {}, {}, []
    counts = {"devices": [0, 0], "capacitors": [0, 0]}
    head, tail = [], []
    for line in cards(text):
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith("x"):
            device = Device(line)
            counts["devices"][0] += 1
            kept = devices.setdefault(device.key(), device)
            if kept is device:
                order.append(device)
            else:
                kept.absorb(device)
        elif word.startswith("c"):
            name, first, second, value = line.split()[:4]
            counts["capacitors"][0] += 1
            pair = tuple(sorted((first, second)))
            if pair in capacitors:
                capacitors[pair][1] += number(value)
            else:
                capacitors[pair] = [name, number(value)]
                order.append(pair)
        elif order or word == ".ends":
            tail.append(line)
        else:
            head.append(line)

    ports = next((line.split()[2:] for line in head if line.lower().startswith(".subckt")), [])
    tail, split, folded = fold_floating(capacitors, order, tail, ports, bodies)
    counts["bodies"] = split
    counts["floating"] = folded

    body = []
    for item in order:
        if isinstance(item, Device):
            body.append(item.text())
            counts["devices"][1] += 1
        else:
            name, farads = capacitors[item]
            body.append(f"{name} {item[0]} {item[1]} {farads:.6g}")
            counts["capacitors"][1] += 1
    first = (f"* generated by layout/reduce.py from {origin}, with MOS fingers and capacitors merged,"
             " resistor bodies split to their ends and other floating nets folded")
    rest = [line for line in head if not line.startswith("*")]
    return "\n".join([first, *rest, *body, *tail, ""]), counts


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: reduce.py FLAT.spice REDUCED.spice EXTRACTION_FOLDER")
    source, target, folder = map(Path, sys.argv[1:])
    text = source.read_text()
    bodies = resistor_bodies((folder / "flat.ext").read_text(), (folder / "flat.spice").read_text(), text)
    text, counts = reduce(text, source, bodies)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {counts['devices'][0]} devices to {counts['devices'][1]}, "
          f"{counts['capacitors'][0]} capacitors to {counts['capacitors'][1]}, {counts['bodies']} resistor bodies "
          f"split, {counts['floating']} other floating nets folded")


if __name__ == "__main__":
    main()
