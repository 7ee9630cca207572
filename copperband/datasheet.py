import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import BadRecord, MeasurementError

COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES = ("model", "agreement")
EXTRACTED = "extracted core, schematic matches"


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is None and self.max is None:
            return "none"
        if self.min is not None and self.min == self.max:
            return f"exactly {self.min:.7g}{unit}"
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) + unit


@dataclass(frozen=True)
class Value:
    value: float
    where: str
    netlist: str


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BadRecord(f"{path}: {error}") from None


def rows(path):
    """The [[spec]] rows of one configuration or limits file, in file order."""
    entries = _load(path).get("spec", [])
    found = []
    for number, entry in enumerate(entries, 1):
        if not entry.get("name") or not entry.get("figure") or "." not in entry["figure"]:
            raise BadRecord(f"{path}: spec entry {number} needs a name and a figure BENCH.NAME")
        bars = [entry.get(key) for key in ("min", "max")]
        if any(bar is not None and (not isinstance(bar, (int, float)) or not math.isfinite(bar)) for bar in bars):
            raise BadRecord(f"{path}: row {entry['name']} has a limit that is not a number")
        found.append(Row(
            name=entry["name"],
            about=entry.get("about", ""),
            figure=entry["figure"],
            min=None if bars[0] is None else float(bars[0]),
            max=None if bars[1] is None else float(bars[1]),
            unit=entry.get("unit", ""),
            stretch=bool(entry.get("stretch", False)),
        ))
    return found


def values(path):
    """Each row's values from a values.csv of `signoff run` or `signoff sim`, in file order."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadRecord(f"{path}: {error}") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise BadRecord(f"{path}: the header is not {','.join(COLUMNS)}")

    found = {}
    seen = set()
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise BadRecord(f"{path}, line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        name, where, number_text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(number_text)
        except ValueError:
            raise BadRecord(f"{path}, line {number}: value {number_text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where or not netlist:
            raise BadRecord(f"{path}, line {number}: a field is empty or the value is not finite")
        if (name, where) in seen:
            raise BadRecord(f"{path}, line {number}: {name} at {where} is given twice")
        seen.add((name, where))
        found.setdefault(name, ([], unit))
        if found[name][1] != unit:
            raise BadRecord(f"{path}, line {number}: {name} is in {unit!r} here and {found[name][1]!r} before")
        found[name][0].append(Value(value, where, netlist))
    return found


def worst(row, found, corners=()):
    """The value nearest the row's limit, and every place where it is that near."""
    if not found:
        raise BadRecord(f"{row.name}: no values")
    least = min(row.margin(one.value) for one in found)
    ties = [one for one in found if row.margin(one.value) == least]
    ties.sort(key=lambda one: _order(one.where, corners))
    return ties[0].value, _place([one.where for one in ties], len(found))


def _order(where, corners):
    words = where.split()
    position = corners.index(words[0]) if words[0] in corners else len(corners)
    return position, words[0], int(words[-1]) if words[-1].isdigit() else -1, where


def _place(wheres, total):
    if len(wheres) == total > 1:
        return "every sample" if all("sample" in where for where in wheres) else "every corner"
    if len(wheres) <= 3:
        return ", ".join(wheres)
    return f"{', '.join(wheres[:2])} and {len(wheres) - 2} more"


def view(row, found):
    if row.bench in MODEL_BENCHES:
        return "model"
    if any(one.netlist == "schematic" for one in found):
        return "schematic"
    return EXTRACTED


def _text(words):
    return re.sub(r"([\\*`|_])", r"\\\1", words)


def table(values_path, limits_path, config_path):
    limits = rows(limits_path)
    project = rows(config_path)
    every = limits + project
    names = [row.name for row in every]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise BadRecord(f"rows named in both files or twice: {', '.join(twice)}")

    measured = values(values_path)
    unknown = sorted(set(measured) - set(names))
    if unknown:
        raise BadRecord(f"{values_path}: rows that no file names: {', '.join(unknown)}")

    try:
        corners = [corner["name"] for corner in _load(limits_path).get("corner", [])]
    except (KeyError, TypeError):
        raise BadRecord(f"{limits_path}: a [[corner]] entry has no name") from None

    lines = [
        f".. Generated by `make datasheet_table` (copperband/datasheet.py) from {values_path},",
        f"   on the rows of {limits_path} and {config_path}. Do not edit.",
        "",
        f".. list-table:: Specification rows and their worst values ({values_path})",
        "   :header-rows: 1",
        "   :widths: 16 34 14 12 10 14",
        "",
    ]
    cells = [["Row", "What it is", "Limit", "Worst", "Where", "View"]]
    for row in every:
        found, unit = measured.get(row.name, ([], row.unit))
        if found and unit != row.unit:
            raise BadRecord(f"{values_path}: {row.name} is in {unit!r}, its row in {row.unit!r}")
        name = f"``{row.name}``" + " (stretch)" * row.stretch
        if found:
            value, where = worst(row, found, corners)
            figure = f"{value:.5g} {row.unit}".strip() + " (missed)" * (row.margin(value) < 0)
        else:
            figure, where = "not measured", ""
        cells.append([name, _text(row.about), row.limit, figure, where, view(row, found)])

    for cell_row in cells:
        lines.append(f"   * - {cell_row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cell_row[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python -m copperband.datasheet VALUES_CSV LIMITS_TOML CONFIG_TOML OUT_RST", file=sys.stderr)
        return 2
    values_path, limits_path, config_path, target = argv
    try:
        text = table(values_path, limits_path, config_path)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
