import argparse
import re
import sys
from pathlib import Path

MATCHES = ("match_in", "match_12", "match_23", "match_34", "match_out")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
_CAPACITOR = re.compile(r"^(?P<name>X\S+)\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+cap_cmim\s+(?P<rest>.*)$", re.I)
_SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.I)
KIT_LARGEST_FEED = 1.2  # um narrower than the plate, from the kit's stated range of wfeed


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


def with_rfcmim(text):
    """The netlist with every cap_cmim instance as a cap_rfcmim of the same w and l, and the count replaced."""
    ground = ground_port(text)
    lines, count = [], 0
    for line in text.splitlines():
        found = _CAPACITOR.match(line.strip())
        if not found:
            lines.append(line)
            continue
        sizes = {key.lower(): float(value) for key, value in _SIZE.findall(found["rest"])}
        if set(sizes) != {"w", "l"}:
            raise BadNetlist(f"'{line.strip()}' does not give both w and l in um")
        feed = ""

        # The RF-short plates (XCB) and the series and coupling plates (XC1) are fed across their width, as
        # their lead lines assume. The damping plates keep the kit's 2 um feed, as their leads do.
        if found["name"].upper().startswith("XCB") or found["name"].upper() == "XC1":
            feed = f" wfeed={sizes['w'] - KIT_LARGEST_FEED:.2f}u"

        rest = re.sub(r"\s*;.*$", "", found["rest"]).strip()
        comment = found["rest"][len(rest):]
        lines.append(f"{found['name']} {found['plus']} {found['minus']} {ground} cap_rfcmim {rest}{feed}{comment}")
        count += 1
    if count == 0:
        raise BadNetlist("no cap_cmim instance")
    return "\n".join(lines) + "\n", count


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
