import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from copperband import BadRecord
from copperband.touchstone import CORNERS, gather, main, trim_code

CASE = Path(__file__).resolve().parent / "cases" / "asymmetric.s2p"
CODES = dict(zip(CORNERS, (3, 6, 1, 6, 1)))


def run_folder(root, corners=CORNERS):
    for corner in corners:
        folder = root / "spec" / "sparam" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE, folder / "copper_band.s2p")
        (folder / "run.log").write_text(f"trim search: code 0 gives 14.5 dB\ntrim_code = {CODES[corner]}\nrail_ma = 65.6\n")
    return root


def test_every_corner_written_with_its_code(tmp_path):
    run = run_folder(tmp_path / "run")
    out = tmp_path / "out"
    assert main([str(run), str(out)]) == 0

    original = skrf.Network(str(CASE))
    for corner in CORNERS:
        target = out / f"copper_band_{corner}.s2p"
        lines = target.read_text().splitlines()
        assert lines[0] == f"! copper-band, whole amplifier at corner {corner}, trim code {CODES[corner]}"
        assert any("make touchstone" in line and "copperband/touchstone.py" in line for line in lines[:6])
        assert any("extracted core" in line for line in lines[:6])
        assert any("Do not edit" in line for line in lines[:6])

        written = skrf.Network(str(target))
        assert written.s.shape[1:] == (2, 2)
        assert np.array_equal(written.f, original.f)
        assert np.array_equal(written.s, original.s)
        assert np.allclose(written.z0, 50)


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    run = run_folder(tmp_path / "run", [corner for corner in CORNERS if corner != "slow_cold"])
    out = tmp_path / "out"
    assert main([str(run), str(out)]) == 1
    assert not out.exists()


def test_missing_touchstone_file_fails(tmp_path):
    run = run_folder(tmp_path / "run")
    (run / "spec" / "sparam" / "fast" / "copper_band.s2p").unlink()
    with pytest.raises(BadRecord):
        gather(run)


@pytest.mark.parametrize("log", [
    "rail_ma = 65.6\n",
    "trim_code = -1\n",
    "trim_code = 8\n",
    "trim_code = 2.5\n",
    "trim_code = three\n",
    "trim_code = nan\n",
    "trim_code = 2\ntrim_code = 5\n",
])
def test_missing_or_bad_code_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(BadRecord):
        trim_code(tmp_path / "run.log")


def test_code_printed_as_real_is_read(tmp_path):
    (tmp_path / "run.log").write_text("trim_code = 3.0000\n")
    assert trim_code(tmp_path / "run.log") == 3


def test_missing_log_fails(tmp_path):
    run = run_folder(tmp_path / "run")
    (run / "spec" / "sparam" / "tt" / "run.log").unlink()
    assert main([str(run), str(tmp_path / "out")]) == 1


def test_other_reference_impedance_fails(tmp_path):
    run = run_folder(tmp_path / "run")
    source = run / "spec" / "sparam" / "slow" / "copper_band.s2p"
    source.write_text(source.read_text().replace("R 50", "R 75"))
    with pytest.raises(BadRecord):
        gather(run)
