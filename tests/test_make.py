import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make_list(name):
    found = re.search(rf"^{name} := (.*)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, f"the Makefile sets no {name}"
    return found[1].split()


def configuration():
    config = tomllib.loads((ROOT / "signoff" / "copper_band.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return [bench["name"] for bench in config["bench"]], limits["spec"] + config["spec"]


def test_make_runs_every_bench_with_a_typical_row():
    benches, rows = configuration()
    typical = {row["figure"].split(".")[0] for row in rows
               if not row.get("samples") and "tt" in row.get("corners", ["tt"])}
    assert sorted(make_list("TYPICAL_BENCHES")) == sorted(typical)
    assert sorted(make_list("OTHER_BENCHES")) == sorted(set(benches) - typical)


def test_every_row_names_a_bench():
    benches, rows = configuration()
    assert {row["figure"].split(".")[0] for row in rows} <= set(benches)
