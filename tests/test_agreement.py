import pytest

from copperband import MeasurementError
from copperband.agreement import compare

LOW = {"op1db_dbm": 11.2, "vce_peak_v": 2.31, "gain_db": 24.0}
HIGH = {"op1db_dbm": 11.9, "vce_peak_v": 2.45, "ip1db_dbm": -11.1}


def test_compare():
    found = compare(LOW, HIGH)
    assert found["op1db_model_dbm"] == 11.2 and found["op1db_transistor_dbm"] == 11.9
    assert found["vce_peak_model_v"] == 2.31 and found["vce_peak_transistor_v"] == 2.45
    assert found["op1db_error_db"] == pytest.approx(0.7, abs=1e-12)
    assert found["vce_peak_error_v"] == pytest.approx(-0.14, abs=1e-12)
    assert set(found) == {"op1db_model_dbm", "op1db_transistor_dbm", "op1db_error_db", "vce_peak_model_v",
                          "vce_peak_transistor_v", "vce_peak_error_v"}


def test_compare_in_both_orders():
    forward = compare(LOW, HIGH)
    backward = compare(HIGH, LOW)
    assert backward["op1db_error_db"] == forward["op1db_error_db"] > 0
    assert backward["vce_peak_error_v"] == pytest.approx(0.14, abs=1e-12)
    assert backward["vce_peak_error_v"] == -forward["vce_peak_error_v"]


def test_compare_of_equal_figures():
    found = compare(LOW, dict(LOW))
    assert found["op1db_error_db"] == 0.0 and found["vce_peak_error_v"] == 0.0


@pytest.mark.parametrize("side", ["model", "transistor"])
@pytest.mark.parametrize("name", ["op1db_dbm", "vce_peak_v"])
def test_compare_of_a_missing_figure(side, name):
    lacking = {key: value for key, value in LOW.items() if key != name}
    with pytest.raises(MeasurementError):
        compare(lacking, HIGH) if side == "model" else compare(HIGH, lacking)


def test_compare_of_empty_figures():
    with pytest.raises(MeasurementError):
        compare(LOW, {})
    with pytest.raises(MeasurementError):
        compare({}, HIGH)
