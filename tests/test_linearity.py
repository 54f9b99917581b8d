"""INL and DNL measurement"""

from pathlib import Path

import numpy as np
import pytest

from thresh import linearity

CASES = Path(__file__).parent / "cases"


def load(name):
    codes, volts = linearity.read_sweep(CASES / name)
    return linearity.figures(codes, volts)


def test_clean_ramp_is_zero():
    result = load("clean_ramp.csv")
    assert abs(result["dnl_lsb_worst"]) < 1e-6
    assert abs(result["inl_lsb_worst"]) < 1e-6
    assert result["span_mv"] == pytest.approx(510.0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_offset_and_gain_error_are_removed():
    result = load("offset_gain_ramp.csv")
    assert abs(result["dnl_lsb_worst"]) < 1e-6
    assert abs(result["inl_lsb_worst"]) < 1e-6
    assert result["span_mv"] == pytest.approx(1.03 * 510.0, rel=1e-6)
    assert result["offset_mv"] == pytest.approx(7.0, abs=1e-6)


def test_doubled_step_gives_plus_one_at_its_code():
    result = load("doubled_step.csv")
    assert result["dnl_code_worst"] == 100
    assert result["dnl_lsb_worst"] == pytest.approx(1.0, abs=0.01)
    assert result["dnl_lsb_max"] == pytest.approx(1.0, abs=0.01)
    assert result["dnl_lsb_min"] == pytest.approx(-1.0 / 256, abs=1e-3)


@pytest.mark.parametrize("name, code", [("two_steps_small_first.csv", 190),
                                        ("two_steps_large_first.csv", 60)])
def test_larger_of_two_step_errors_is_reported(name, code):
    result = load(name)
    assert result["dnl_code_worst"] == code
    assert result["dnl_lsb_worst"] == pytest.approx(-0.7, abs=0.01)
    assert result["dnl_lsb_min"] == pytest.approx(-0.7, abs=0.01)
    assert result["dnl_lsb_max"] == pytest.approx(0.2, abs=0.01)


def test_inl_sign_follows_the_error():
    result = load("two_steps_small_first.csv")
    # the end codes tilt the line by the net -0.5 LSB, so the peak is at code 189
    assert result["inl_lsb_worst"] == pytest.approx(0.2 + 0.5 * 189 / 255, abs=0.01)
    assert result["inl_lsb_min"] == pytest.approx(-0.5 + 0.5 * 190 / 255, abs=0.01)
    result = load("two_steps_large_first.csv")
    assert result["inl_lsb_worst"] == pytest.approx(-0.7 + 0.5 * 60 / 255, abs=0.01)


def test_monotonic_flag_and_min_step():
    result = load("clean_ramp.csv")
    assert result["monotonic"]
    assert result["min_step_mv"] == pytest.approx(2.0, abs=1e-6)
    result = load("two_steps_small_first.csv")
    assert result["min_step_mv"] == pytest.approx(0.6, abs=1e-6)
    assert result["min_step_code"] == 190


@pytest.mark.parametrize("name, words", [("empty.csv", "empty"), ("truncated.csv", "truncated")])
def test_empty_or_truncated_sweep_fails(name, words):
    with pytest.raises(linearity.SweepError, match=words):
        load(name)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(linearity.SweepError, match="no sweep file"):
        linearity.read_sweep(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,volts\n0,0.1\n1,abc\n")
    with pytest.raises(linearity.SweepError, match="unreadable"):
        linearity.read_sweep(garbled)
    volts = (2 * np.arange(256) - 255) * 1e-3
    volts[17] = np.nan
    with pytest.raises(linearity.SweepError, match="not finite"):
        linearity.figures(np.arange(256), volts)
    with pytest.raises(linearity.SweepError, match="in order"):
        linearity.figures(np.arange(256)[::-1], volts)
