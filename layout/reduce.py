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
# through an Rfloat of 1e15 ohm. Such a net is a star of capacitors, which the
# star-mesh transform removes exactly: each pair of its neighbours gains
# Ca Cb / (sum of its capacitors). In a p1db level the folded netlist read the
# same output to five digits in 43% of the CPU, since the 1e-15 S ties had held
# ngspice's time step down.
TIE = re.compile(r"rfloat", re.I)


def fold_floating(capacitors, order, tail, ports):
    """Folds every net that only capacitors and its Rfloat tie touch; returns the other tail lines and the count."""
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
    for net in floating:
        neighbours = {}
        for pair in [pair for pair in capacitors if net in pair]:
            other = pair[1] if pair[0] == net else pair[0]
            neighbours[other] = neighbours.get(other, 0.0) + capacitors.pop(pair)[1]
            order.remove(pair)
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for n, first in enumerate(names):
            for second in names[n + 1:]:
                pair = tuple(sorted((first, second)))
                share = neighbours[first] * neighbours[second] / total
                if pair in capacitors:
                    capacitors[pair][1] += share
                else:
                    capacitors[pair] = [f"Cf{len(capacitors)}_{net}", share]
                    order.append(pair)
    # A tie whose net was not folded stays.
    kept_tail[0:0] = [line for net, line in ties.items() if net not in floating]
    return kept_tail, len(floating)


def is_tie(words):
    return TIE.match(words[0]) is not None and len(words) >= 4 and words[2] in ("0", "GND")


def reduce(text, origin):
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
    tail, folded = fold_floating(capacitors, order, tail, ports)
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
    first = (f"* generated by layout/reduce.py from {origin}, with MOS fingers and capacitors merged"
             " and floating nets folded")
    rest = [line for line in head if not line.startswith("*")]
    return "\n".join([first, *rest, *body, *tail, ""]), counts


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py FLAT.spice REDUCED.spice")
    source, target = map(Path, sys.argv[1:])
    text, counts = reduce(source.read_text(), source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {counts['devices'][0]} devices to {counts['devices'][1]}, "
          f"{counts['capacitors'][0]} capacitors to {counts['capacitors'][1]}, {counts['floating']} floating nets folded")


if __name__ == "__main__":
    main()
