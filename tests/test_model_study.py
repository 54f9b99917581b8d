"""Tests for the model studies' gradient sums and statistics."""

import numpy as np
import pytest

from thresh import model_study
from thresh.linearity import SweepError

UNIT = 100e-9
NOMINAL = UNIT * 2.0 ** np.arange(8)


def test_no_gradient_gives_binary_groups():
    print("no gradient, both orders")
    for x, y, bits in (model_study.positions(), model_study.row_by_row_bits()):
        assert np.allclose(model_study.gradient_groups(x, y, bits, "none", 0.01, UNIT), NOMINAL, rtol=1e-12)


def test_common_centroid_cancels_linear_gradient():
    x, y, bits = model_study.positions()
    print("a linear gradient on today's map moves no group but the off-centre bit 0")
    for shape in ("linear x", "linear y", "linear diagonal"):
        groups = model_study.gradient_groups(x, y, bits, shape, 0.01, UNIT)
        assert np.allclose(groups[1:], NOMINAL[1:], rtol=1e-12)
        assert abs(groups[0] / NOMINAL[0] - 1) < 0.01


def test_row_by_row_gradient_sign_and_size():
    x, y, bits = model_study.row_by_row_bits()
    print("a 1 % top-to-bottom gradient raises bit 7, which fills the lower half, and lowers bit 0")
    groups = model_study.gradient_groups(x, y, bits, "linear y", 0.01, UNIT)
    assert groups[7] > NOMINAL[7] and groups[0] < NOMINAL[0]
    assert groups[0] / NOMINAL[0] == pytest.approx(1 - 0.005, rel=1e-12)
    print("the negative gradient mirrors it")
    mirrored = model_study.gradient_groups(x, y, bits, "linear y", -0.01, UNIT)
    assert np.allclose(mirrored - NOMINAL, -(groups - NOMINAL), rtol=1e-9)


def test_quadratic_gradient_corner_size():
    x, y, bits = model_study.row_by_row_bits()
    print("the quadratic gradient reaches its size at the corner unit 0")
    groups = model_study.gradient_groups(x, y, bits, "quadratic", 0.02, UNIT)
    assert groups[0] / NOMINAL[0] == pytest.approx(1.02, rel=1e-12)


def test_every_unit_placed_once():
    for x, y, bits in (model_study.positions(), model_study.row_by_row_bits()):
        print("255 units, 2^i of bit i, no position twice")
        assert bits.size == 255
        assert np.array_equal(np.bincount(bits), 2 ** np.arange(8))
        assert len(set(zip(np.round(x, 9), np.round(y, 9)))) == 255


def test_unknown_gradient_fails():
    x, y, bits = model_study.positions()
    with pytest.raises(SweepError):
        model_study.gradient_groups(x, y, bits, "cubic", 0.01, UNIT)


def test_statistics_worst_both_orders():
    print("worst keeps its sign, whichever comes first")
    assert model_study.statistics([0.1, -0.3, 0.2])["worst"] == -0.3
    assert model_study.statistics([-0.3, 0.1, 0.2])["worst"] == -0.3
    assert model_study.statistics([0.4, -0.3])["worst"] == 0.4
    assert model_study.statistics([1.0, 3.0])["mean"] == 2.0
    assert model_study.statistics([1.0, 3.0])["sigma"] == pytest.approx(np.sqrt(2))


def test_garbled_columns_fail(tmp_path):
    print("ragged and missing group files")
    (tmp_path / "model_groups.dat").write_text(" v-sweep i(vholda) i(vholdb)\n 0 1e-9\n")
    with pytest.raises(SweepError):
        model_study.groups_from(tmp_path)
    with pytest.raises(SweepError):
        model_study.groups_from(tmp_path / "missing")
