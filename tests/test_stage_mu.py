import numpy as np
import pytest

from copperband import BadRecord
from copperband.stability import stability
from copperband.stage_mu import FIRST_PORT, STAGES, ratios, trim_code, two_ports


def stage_s(frequencies, k):
    ratio = frequencies / 60e9
    s11 = (0.3 + 0.1 * k) * np.exp(-1j * ratio)
    s22 = (0.5 - 0.1 * k) * np.exp(-0.5j * ratio)
    s21 = (1 + k) * np.exp(1j * (np.pi - ratio))
    s12 = 0.02 * k * np.exp(0.3j * ratio)
    return s11, s12, s21, s22


def write_record(path, frequencies, header=None):
    ports = [(FIRST_PORT + 2 * k, FIRST_PORT + 2 * k + 1) for k in range(STAGES)]
    names = [f"S_{row}_{column}" for one, two in ports for row, column in ((one, one), (one, two), (two, one), (two, two))]
    header = header or ["frequency"] + [name for name in names for _ in range(2)]
    rows = [" ".join(header)]
    for index, frequency in enumerate(frequencies):
        values = [frequency]
        for k in range(STAGES):
            for value in stage_s(frequencies, k + 1):
                values += [value[index].real, value[index].imag]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def test_stages_are_read_in_order(tmp_path):
    frequencies = np.linspace(1e9, 120e9, 12)
    write_record(tmp_path / "stage_mu.txt", frequencies)
    networks = two_ports(tmp_path / "stage_mu.txt")
    assert len(networks) == STAGES
    for k, network in enumerate(networks, start=1):
        s11, s12, s21, s22 = stage_s(frequencies, k)
        assert np.allclose(network.s[:, 0, 0], s11) and np.allclose(network.s[:, 0, 1], s12)
        assert np.allclose(network.s[:, 1, 0], s21) and np.allclose(network.s[:, 1, 1], s22)
    # the stages differ, so a mix-up of their columns shows in mu
    assert len({round(stability(network).mu_min, 6) for network in networks}) == STAGES


def test_swapped_header_raises(tmp_path):
    frequencies = np.linspace(1e9, 120e9, 4)
    write_record(tmp_path / "good.txt", frequencies)
    header = (tmp_path / "good.txt").read_text().splitlines()[0].split()
    header[3], header[5] = header[5], header[3]
    header[4], header[6] = header[6], header[4]
    write_record(tmp_path / "swapped.txt", frequencies, header)
    with pytest.raises(BadRecord):
        two_ports(tmp_path / "swapped.txt")


def test_garbled_or_missing_record_raises(tmp_path):
    frequencies = np.linspace(1e9, 120e9, 4)
    write_record(tmp_path / "stage_mu.txt", frequencies)
    lines = (tmp_path / "stage_mu.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:2] + [lines[2].rsplit(" ", 1)[0]]) + "\n")
    (tmp_path / "word.txt").write_text("\n".join(lines[:2] + [lines[2].replace(lines[2].split()[3], "nan?")]) + "\n")
    for name in ("short.txt", "word.txt", "absent.txt"):
        with pytest.raises(BadRecord):
            two_ports(tmp_path / name)


def test_ratios_need_every_stage():
    text = "ratio_s1 = 8.5\nratio_s2 = 7.4\nratio_s3 = 8.5\nratio_s4 = 8.6\n"
    assert ratios(text) == {1: 8.5, 2: 7.4, 3: 8.5, 4: 8.6}
    with pytest.raises(BadRecord):
        ratios(text.replace("ratio_s3 = 8.5\n", ""))
    with pytest.raises(BadRecord):
        ratios(text.replace("ratio_s3 = 8.5", "ratio_s3 = x8.5"))


def test_trim_code_is_read_once_and_checked():
    assert trim_code("trim search: code 2 gives 15.1 dB\ntrim_code = 5\nratio_s1 = 8.5\n") == 5
    for text in ("ratio_s1 = 8.5\n", "trim_code = 5\ntrim_code = 6\n", "trim_code = 8\n", "trim_code = 2.5\n", "trim_code = x\n"):
        with pytest.raises(BadRecord):
            trim_code(text)
