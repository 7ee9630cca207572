import math

import numpy as np
import pytest

from copperband import BadRecord, MeasurementError, OutOfRange
from copperband import model, records

SPACING = 100e6
STEP = 1 / (model.FREQUENCY * 33)
LINEAR = 8.0  # a1 of the cubic, V/V
CUBIC = -40.0  # a3, compressive


def cubic_record(tone_dbm, cubic=CUBIC, stop=records.SETTLE + 1 / SPACING, spacing=SPACING):
    """Two equal tones at the model's input, through y = a1 x + a3 x^3, sampled as ngspice would write them."""
    time = np.arange(int(stop / STEP) + 2) * STEP
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    signal = sum(amplitude * np.cos(2 * np.pi * (model.FREQUENCY + sign * spacing / 2) * time) for sign in (-1, 1))
    return {"time": time, "v(rfout)": LINEAR * signal + cubic * signal ** 3}


def expected_im3(tone_dbm, cubic=CUBIC):
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (tone_dbm / 10))
    tone = LINEAR * amplitude + 9 / 4 * cubic * amplitude ** 3
    return 20 * math.log10(3 / 4 * abs(cubic) * amplitude ** 3 / abs(tone))


def expected_oip3(cubic=CUBIC):
    input_amplitude = math.sqrt(4 * LINEAR / (3 * abs(cubic)))
    return 10 * math.log10((LINEAR * input_amplitude) ** 2 / 100 / 1e-3)


# TWO TONES

@pytest.mark.parametrize("tone_dbm", [-40.0, -25.0, -10.0])
def test_im3_of_a_cubic(tone_dbm):
    level = records.measure_two_tone(cubic_record(tone_dbm), tone_dbm, SPACING)
    assert level.im3_dbc == pytest.approx(expected_im3(tone_dbm), abs=0.01)


def test_sign_of_the_cubic_shows_in_the_tone():
    # At -10 dBm a tone the cubic moves each tone by about 1 dB, so its sign moves IM3 in dBc by about 2 dB
    compressive = records.measure_two_tone(cubic_record(-10.0), -10.0, SPACING)
    expansive = records.measure_two_tone(cubic_record(-10.0, cubic=-CUBIC), -10.0, SPACING)
    assert expansive.im3_dbc == pytest.approx(expected_im3(-10.0, cubic=-CUBIC), abs=0.01)
    assert compressive.im3_dbc - expansive.im3_dbc > 1.5


def test_tone_output_power():
    # Linear interpolation of 33 samples a period reads a tone 0.026 dB low, as the model bench does
    level = records.measure_two_tone(cubic_record(-50.0), -50.0, SPACING)
    assert level.tone_dbm_out == pytest.approx(-50.0 + 20 * math.log10(LINEAR), abs=0.04)


def test_oip3_of_a_cubic():
    tones = [-50.0, -47.0, -44.0, -41.0, -30.0]
    levels = [records.measure_two_tone(cubic_record(tone), tone, SPACING) for tone in tones]
    found = records.intercept([level.tone_dbm_in for level in levels][::-1],
                              [level.tone_dbm_out for level in levels][::-1],
                              [level.im3_dbc for level in levels][::-1])
    assert found.oip3_dbm == pytest.approx(expected_oip3(), abs=0.05)
    assert found.slope == pytest.approx(2.0, abs=0.02)
    assert found.levels == 3


def test_intercept_refuses_a_flat_floor():
    with pytest.raises(MeasurementError):
        records.intercept([-40, -37, -34], [-20, -17, -14], [-90.0, -90.5, -89.8])


def test_intercept_refuses_products_above_the_tones():
    with pytest.raises(BadRecord):
        records.intercept([-40, -37, -34], [-20, -17, -14], [-60.0, -54.0, 3.0])


def test_window_of_whole_half_periods():
    record = cubic_record(-30.0)
    with pytest.raises(OutOfRange):
        records.projection(record["time"], record["v(rfout)"], [model.FREQUENCY + SPACING / 2], records.SETTLE,
                           records.SETTLE + 0.7 / SPACING)


def test_truncated_two_tone_record():
    record = cubic_record(-30.0, stop=records.SETTLE + 0.5 / SPACING)
    with pytest.raises(OutOfRange):
        records.measure_two_tone(record, -30.0, SPACING)


def test_two_tone_record_without_output():
    record = cubic_record(-30.0)
    record["v(rfin)"] = record.pop("v(rfout)")
    with pytest.raises(BadRecord):
        records.measure_two_tone(record, -30.0, SPACING)


def test_two_tone_record_with_nan():
    record = cubic_record(-30.0)
    record["v(rfout)"][100] = np.nan
    with pytest.raises(BadRecord):
        records.measure_two_tone(record, -30.0, SPACING)


def test_rapp_im3_of_a_hard_curve():
    # With p = 1 the envelope goes through x / sqrt(1 + |x|^2), near x - |x|^2 x / 2 at low drive
    params = model.Parameters(gain_db=0.0, phase_deg=0.0, asat=1.0, smooth=1.0, idle=0.05, rise1=0.0, rise2=0.0,
                              vq=1.1, drop1=0.0, drop2=0.0, h1_mag=0.45, h1_deg=0.0, h2_mag=0.0, h2_deg=0.0,
                              h3_mag=0.0, h3_deg=0.0)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-30 / 10))
    expected = 20 * math.log10(amplitude ** 2 / 2 / (1 - 3 / 2 * amplitude ** 2))
    assert records.rapp_im3(params, -30.0) == pytest.approx(expected, abs=0.01)


# VCE CROSSING

DRIVES = [-14.0, -13.5, -13.0, -12.5, -12.0]
POUTS = [3.0, 3.4, 3.7, 3.9, 4.0]
PEAKS = [1.50, 1.55, 1.70, 1.58, 1.75]  # past the limit, back under it and past it again


def test_first_crossing_rising_order():
    found = records.first_crossing(DRIVES, POUTS, PEAKS)
    assert found.drive_dbm == pytest.approx(-13.5 + 0.5 / 3)
    assert found.pout_dbm == pytest.approx(3.4 + 0.3 / 3)


def test_first_crossing_falling_order():
    found = records.first_crossing(DRIVES[::-1], POUTS[::-1], PEAKS[::-1])
    assert found.drive_dbm == pytest.approx(-13.5 + 0.5 / 3)
    assert found.pout_dbm == pytest.approx(3.4 + 0.3 / 3)


def test_no_crossing():
    assert records.first_crossing(DRIVES, POUTS, [1.4, 1.5, 1.6, 1.55, 1.59]) is None


def test_crossing_at_the_lowest_drive():
    with pytest.raises(OutOfRange):
        records.first_crossing(DRIVES, POUTS, [1.65, 1.7, 1.8, 1.9, 2.0])


def test_crossing_with_a_repeated_drive():
    with pytest.raises(BadRecord):
        records.first_crossing([-14.0, -13.5, -13.5, -13.0, -12.5], POUTS, PEAKS)


def test_crossing_with_a_missing_value():
    with pytest.raises(BadRecord):
        records.first_crossing(DRIVES, POUTS, PEAKS[:-1])


# TABLES

def sweep_table(path, rows=None, columns=records.SWEEP_COLUMNS, comment="Generated by `test` from nowhere"):
    rows = rows if rows is not None else [("tt", "-20.00", "-1.1000", "18.9000", "0.5000", "1.12000"),
                                          ("fast_hot", "-19.50", "-0.6000", "18.9000", "0.6000", "1.13000")]
    records.write_table(path, comment, columns, rows)
    return path


def test_table_round_trip(tmp_path):
    comment, table = records.read_table(sweep_table(tmp_path / "sweep.csv"), records.SWEEP_COLUMNS)
    assert comment.startswith("Generated by")
    assert table["corner"] == ["tt", "fast_hot"]
    assert table["vce_peak_v"] == pytest.approx([1.12, 1.13])


def test_table_missing_a_column(tmp_path):
    path = sweep_table(tmp_path / "sweep.csv", rows=[("tt", "-20.00", "-1.1000", "18.9000", "0.5000")],
                       columns=records.SWEEP_COLUMNS[:-1])
    with pytest.raises(BadRecord):
        records.read_table(path, records.SWEEP_COLUMNS)


@pytest.mark.parametrize("row", [
    ("tt", "-20.00", "-1.1O00", "18.9000", "0.5000", "1.12000"),
    ("tt", "-20.00", "nan", "18.9000", "0.5000", "1.12000"),
    ("tt", "-20.00", "-1.1000", "18.9000"),
    ("ss", "-20.00", "-1.1000", "18.9000", "0.5000", "1.12000"),
])
def test_table_garbled_row(tmp_path, row):
    path = sweep_table(tmp_path / "sweep.csv", rows=[("tt", "-20.50", "-1.6000", "18.9000", "0.4000", "1.11000"), row])
    with pytest.raises(BadRecord):
        records.read_table(path, records.SWEEP_COLUMNS)


def test_table_truncated(tmp_path):
    path = sweep_table(tmp_path / "sweep.csv")
    text = path.read_text()
    path.write_text(text[:text.index("fast_hot") + 14])
    with pytest.raises(BadRecord):
        records.read_table(path, records.SWEEP_COLUMNS)


def test_table_without_rows_or_stamp(tmp_path):
    with pytest.raises(BadRecord):
        records.read_table(sweep_table(tmp_path / "empty.csv", rows=[]), records.SWEEP_COLUMNS)
    with pytest.raises(BadRecord):
        records.read_table(sweep_table(tmp_path / "bare.csv", comment="made by hand"), records.SWEEP_COLUMNS)
    with pytest.raises(BadRecord):
        records.read_table(tmp_path / "absent.csv", records.SWEEP_COLUMNS)


# CARDS

CARD = (".model cband copper_band_model gain_db=18.9 phase_deg=-2.2 asat=1.24 smooth=0.94 idle=0.0655 rise1=0.0173 "
        "rise2=0.025 vq=1.12 drop1=0.0415 drop2=0.0482 h1_mag=0.448 h1_deg=-80.9 h2_mag=0.222 h2_deg=38.7 "
        "h3_mag=0.112 h3_deg=-78.1")


def test_card_and_its_p1db(tmp_path):
    path = tmp_path / "model.card"
    path.write_text(CARD + "\n")
    params = records.read_card(path)
    assert params.asat == 1.24
    psat = 10 * math.log10(1.24 ** 2 / 100 / 1e-3)
    knee = 10 / 0.94 * math.log10(10 ** (0.094) - 1)
    assert records.card_ip1db(params) == pytest.approx(psat + knee - 18.9)


@pytest.mark.parametrize("text", [
    CARD.replace(" h3_deg=-78.1", ""),
    CARD.replace("asat=1.24", "asat=1.2.4"),
    CARD + " asat=1.3",
    CARD.replace("copper_band_model", "other_model"),
    "",
])
def test_bad_card(tmp_path, text):
    path = tmp_path / "model.card"
    path.write_text(text)
    with pytest.raises(BadRecord):
        records.read_card(path)


def test_missing_card(tmp_path):
    with pytest.raises(BadRecord):
        records.read_card(tmp_path / "spec" / "model" / "tt" / "model" / "model.card")


def test_supply_of_the_corner(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* fast_hot\n.temp 85\n.param vdd=1.32\n")
    assert records.read_supply(path, "fast_hot") == 1.32
    with pytest.raises(BadRecord):
        records.read_supply(path, "tt")


def test_sweep_drives():
    drives = records.sweep_drives(-13.64)
    assert drives[0] == -44.0 and drives[-1] == -8.5
    assert np.allclose(np.diff(drives), 0.5)
