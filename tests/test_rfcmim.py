from pathlib import Path

import pytest

from copperband.rfcmim import MATCHES, BadNetlist, main, with_rfcmim

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

SMALL = """.subckt match_x IN OUT VCC GND
XLB1 VCC NB1 line l=9.05p rdc=0.14
XCB1 NB1 NG cap_cmim w=18u l=18u
XVIA NG GND line l=1.0p rdc=0.02
XC1 IN OUT cap_cmim w=14.66u l=14.66u       ; 325 fF
.ends match_x
"""


# REWRITE

def test_each_capacitor_swapped():
    text, count = with_rfcmim(SMALL)
    lines = text.splitlines()
    assert count == 2
    assert "cap_cmim" not in text
    assert lines[2] == "XCB1 NB1 NG GND cap_rfcmim w=18u l=18u wfeed=16.80u"
    assert lines[4] == "XC1 IN OUT GND cap_rfcmim w=14.66u l=14.66u wfeed=13.46u       ; 325 fF"
    assert lines[1] == "XLB1 VCC NB1 line l=9.05p rdc=0.14"


def test_every_match_file():
    for name in MATCHES:
        original = (CIRCUITS / f"{name}.spice").read_text()
        text, count = with_rfcmim(original)
        assert count == original.count("cap_cmim")
        assert text.count(" GND cap_rfcmim ") == count
        assert len(text.splitlines()) == len(original.splitlines())


# REFUSALS

def test_no_ground_port():
    with pytest.raises(BadNetlist):
        with_rfcmim(SMALL.replace("IN OUT VCC GND", "IN OUT VCC VSS"))


def test_no_capacitor():
    with pytest.raises(BadNetlist):
        with_rfcmim(".subckt match_x IN OUT VCC GND\nXLB1 VCC NB1 line l=9.05p\n.ends match_x\n")


def test_size_not_in_um():
    with pytest.raises(BadNetlist):
        with_rfcmim(SMALL.replace("w=18u l=18u", "w=18e-6 l=18e-6"))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "out"), "--circuits", str(tmp_path)]) == 1


def test_damping_plate_keeps_kit_feed():
    text, count = with_rfcmim(SMALL.replace(".ends", "XCM NMC GND cap_cmim w=25.8u l=25.8u       ; 1 pF\n.ends"))
    assert count == 3
    assert "XCM NMC GND GND cap_rfcmim w=25.8u l=25.8u       ; 1 pF" in text.splitlines()
