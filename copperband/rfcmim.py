import argparse
import math
import re
import sys
from pathlib import Path

MATCHES = ("match_in", "match_12", "match_23", "match_34", "match_out")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
_CAPACITOR = re.compile(r"^(?P<name>X\S+)\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+cap_cmim\s+(?P<rest>.*)$", re.I)
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.I)
KIT_LARGEST_FEED = 1.2  # um narrower than the plate, from the kit's stated range of wfeed
KIT_FEED = 2.0  # um, the kit's default wfeed
_LINE = re.compile(r"^(?P<name>X\S+)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+line\s+l=(?P<l>[0-9.]+)p\s+rdc=(?P<rdc>[0-9.]+)(?P<rest>.*)$", re.I)
_ANY_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+line\b", re.I)
ROUNDING_PH = 0.05  # a lead line may sit this far under the kit's lead, from the rounding of its value


def kit_lead(w, l, wfeed):
    """Series inductance (pH) and plate resistance (ohm) of the kit's cap_rfcmim, from its own expressions."""
    lplate = 0.353158 * l + 0.485684 * l / w
    lfeed = 6.03468 + 0.0814268 * w - 0.821243 * math.log(wfeed) / math.log(1.55)
    rmim = 0.0463973 + 0.00219577 * l / w + 0.961292 / wfeed + 0.00307712 * l + 0.000217076 * l * l / w
    return lplate + lfeed, rmim


class BadNetlist(Exception):
    """A match file that can't be rewritten as asked."""


def ground_port(text):
    """The port that the substrate terminals go to: the subcircuit's port named GND."""
    for line in text.splitlines():
        found = _SUBCKT.match(line.strip())
        if found:
            for port in found[2].split():
                if port.upper() == "GND":
                    return port
            raise BadNetlist(f"subcircuit {found[1]} has no port named GND")
    raise BadNetlist("no .subckt line")


def lead_lines(lines):
    """For each capacitor, the index of its lead line: the line alone with it on an inner node that nothing else
    touches. A port is never such a node."""
    nodes, ports = {}, set()
    for index, line in enumerate(lines):
        words = re.sub(r";.*$", "", line).split()
        found = _SUBCKT.match(line.strip())
        if found:
            ports = set(found[2].split())
        elif words and words[0][0] in "Xx":
            for node in words[1:3]:
                nodes.setdefault(node, []).append(index)
    leads = {}
    for index, line in enumerate(lines):
        found = _CAPACITOR.match(line.strip())
        if not found:
            continue
        for node in (found["plus"], found["minus"]):
            others = [other for other in nodes.get(node, []) if other != index]
            if node in ports or len(others) != 1 or not _ANY_LINE.match(lines[others[0]].strip()):
                continue
            if not _LINE.match(lines[others[0]].strip()):
                raise BadNetlist(f"'{lines[others[0]].strip()}' is the lead of {found['name']} but gives no "
                                 "l=...p rdc=... to take the kit's lead from")
            if index in leads:
                raise BadNetlist(f"'{found['name']}' has a lead line on both plates")
            leads[index] = others[0]
    return leads


def with_rfcmim(text):
    """The netlist with every cap_cmim instance as a cap_rfcmim of the same w and l, and the count replaced.

    The line that carries a plate's lead in the schematic gives that lead up, since cap_rfcmim brings its own."""
    ground = ground_port(text)
    lines = text.splitlines()
    leads = lead_lines(lines)
    out, count = list(lines), 0
    for index, line in enumerate(lines):
        found = _CAPACITOR.match(line.strip())
        if not found:
            continue
        sizes = {key.lower(): float(value) for key, value in _SIZE.findall(found["rest"])}
        if set(sizes) != {"w", "l"}:
            raise BadNetlist(f"'{line.strip()}' does not give both w and l in um")
        feed, wfeed = "", KIT_FEED

        # The RF-short plates (XCB) and the series and coupling plates (XC1) are fed across their width, as
        # their lead lines assume. The damping plates keep the kit's 2 um feed, as their leads do.
        if found["name"].upper().startswith("XCB") or found["name"].upper() == "XC1":
            wfeed = sizes["w"] - KIT_LARGEST_FEED
            feed = f" wfeed={wfeed:.2f}u"

        rest = re.sub(r"\s*;.*$", "", found["rest"]).strip()
        comment = found["rest"][len(rest):]
        out[index] = f"{found['name']} {found['plus']} {found['minus']} {ground} cap_rfcmim {rest}{feed}{comment}"
        count += 1

        if index in leads:
            lead = _LINE.match(lines[leads[index]].strip())
            henry, ohm = kit_lead(sizes["w"], sizes["l"], wfeed)
            left_ph, left_ohm = float(lead["l"]) - henry, float(lead["rdc"]) - ohm
            if left_ph < -ROUNDING_PH:
                raise BadNetlist(f"'{lead['name']}' holds {lead['l']} pH, less than the {henry:.2f} pH lead of "
                                 f"{found['name']}")
            out[leads[index]] = (f"{lead['name']} {lead['a']} {lead['b']} line l={max(left_ph, 0.001):.3f}p "
                                 f"rdc={max(left_ohm, 0.001):.3f}"
                                 f"  ; {henry:.2f} pH and {ohm:.3f} ohm of lead now in {found['name']}")
    if count == 0:
        raise BadNetlist("no cap_cmim instance")
    return "\n".join(out) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copies of the matches with cap_rfcmim in place of cap_cmim.")
    parser.add_argument("out", type=Path, help="folder for the copies")
    parser.add_argument("--circuits", type=Path, default=Path("circuits"))
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in MATCHES:
        source = arguments.circuits / f"{name}.spice"
        try:
            text, count = with_rfcmim(source.read_text())
        except (OSError, BadNetlist) as error:
            print(f"rfcmim: {source}: {error}", file=sys.stderr)
            return 1
        (arguments.out / source.name).write_text(text)
        print(f"rfcmim: {arguments.out / source.name}, {count} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
