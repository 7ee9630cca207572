from pathlib import Path

import pytest

from copperband.rfcmim import MATCHES, BadNetlist, kit_lead, main, with_rfcmim

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"

SMALL = """.subckt match_x IN OUT VCC GND
XLB1 VCC NB1 line l=9.05p rdc=0.14
XCB1 NB1 NG cap_cmim w=18u l=18u
XLB2 VCC NB2 line l=9.05p rdc=0.14
XCB2 NB2 NG cap_cmim w=18u l=18u
XVIA NG GND line l=1.0p rdc=0.02
XC1 IN OUT cap_cmim w=14.66u l=14.66u       ; 325 fF
.ends match_x
"""

# A coupling plate behind its lead line, and a series plate whose other plate is a port with a shunt line on it.
LEADS = """.subckt match_y IN OUT VCC GND
XC1 IN N1 cap_cmim w=16.70u l=16.70u       ; 421 fF
XLS N1 B line l=9.24p rdc=0.176
XLSH B GND line l=49.3p rdc=0.045
XC2 B OUT cap_cmim w=9.11u l=9.11u
XLSH2 OUT GND line l=49.3p rdc=0.045
.ends match_y
"""


# REWRITE

def test_each_capacitor_swapped():
    text, count = with_rfcmim(SMALL)
    lines = text.splitlines()
    assert count == 3
    assert "cap_cmim" not in text
    assert lines[2] == "XCB1 NB1 NG GND cap_rfcmim w=18u l=18u wfeed=16.80u"
    assert lines[6] == "XC1 IN OUT GND cap_rfcmim w=14.66u l=14.66u wfeed=13.46u       ; 325 fF"
    assert lines[1] == "XLB1 VCC NB1 line l=0.001p rdc=0.001  ; 9.06 pH and 0.165 ohm of lead now in XCB1"
    assert lines[5] == "XVIA NG GND line l=1.0p rdc=0.02"  # the plates share NG, so the via holds no lead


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
    assert count == 4
    assert "XCM NMC GND GND cap_rfcmim w=25.8u l=25.8u       ; 1 pF" in text.splitlines()


# LEADS

def test_kit_lead_of_a_coupling_plate():
    henry, ohm = kit_lead(16.70, 16.70, 15.50)
    assert henry == pytest.approx(8.64, abs=0.005)
    assert ohm == pytest.approx(0.166, abs=0.0005)


def test_lead_line_gives_up_the_kit_lead():
    lines = with_rfcmim(LEADS)[0].splitlines()
    assert lines[2] == "XLS N1 B line l=0.598p rdc=0.010  ; 8.64 pH and 0.166 ohm of lead now in XC1"


def test_line_on_a_shared_node_or_a_port_keeps_its_value():
    lines = with_rfcmim(LEADS)[0].splitlines()
    assert lines[3] == "XLSH B GND line l=49.3p rdc=0.045"  # B has three elements
    assert lines[5] == "XLSH2 OUT GND line l=49.3p rdc=0.045"  # OUT is a port
    assert lines[4].startswith("XC2 B OUT GND cap_rfcmim w=9.11u l=9.11u")


def test_lead_line_shorter_than_the_kit_lead_refused():
    with pytest.raises(BadNetlist):
        with_rfcmim(LEADS.replace("l=9.24p", "l=2p"))


def test_lead_lines_on_both_plates_refused():
    one_plate = SMALL.replace("XLB2 VCC NB2 line l=9.05p rdc=0.14\nXCB2 NB2 NG cap_cmim w=18u l=18u\n", "")
    with pytest.raises(BadNetlist):
        with_rfcmim(one_plate)


def test_lead_line_without_its_values_refused():
    with pytest.raises(BadNetlist):
        with_rfcmim(LEADS.replace("XLS N1 B line l=9.24p rdc=0.176", "XLS N1 B line l=9.24p"))
