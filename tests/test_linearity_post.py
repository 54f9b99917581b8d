"""Channel sweep figures of the linearity bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import linearity_post  # noqa: E402
from thresh.linearity import SweepError  # noqa: E402

COLUMNS = ["v-sweep", "vth", "v(vdd)", "v(xdut.suma)", "v(xdut.sumb)", "v(outp)", "v(outn)",
           "v(xdut.xcore.xota.tail)", "tail_vdsat", "v(xdut.xcore.vdda)", "v(xdut.xcore.xota.fold_p)",
           "v(xdut.xcore.xota.fold_n)", "fold_vdsat_p", "fold_vdsat_n", "branch_p", "branch_n",
           "v(xdut.xcore.ib_p)", "v(xdut.xcore.ib_pc)", "v(xdut.xcore.xcmfb.mirror)",
           "v(xdut.xcore.vcm)"]


def write_sweep(path, common_error):
    """A clean 1 mV transfer around vcm = 0.774 V, with the given output common-mode error."""
    codes = np.arange(256)
    vth = 1e-3 * (2 * codes - 255)
    common = 0.774 + common_error
    values = {name: np.full(256, 0.5) for name in COLUMNS}
    values.update({"v-sweep": codes.astype(float), "vth": vth, "v(vdd)": np.full(256, 1.8),
                   "v(outp)": common + vth / 2, "v(outn)": common - vth / 2,
                   "v(xdut.xcore.vcm)": np.full(256, 0.774)})
    rows = np.column_stack([values[name] for name in COLUMNS])
    with path.open("w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def figures(text):
    return {name.strip(): value.strip() for name, _, value in
            (line.partition("=") for line in text.splitlines() if "=" in line)}


@pytest.mark.parametrize("first, second", [(5e-3, -7e-3), (-7e-3, 5e-3)])
def test_common_mode_error_is_the_worst_with_its_sign(tmp_path, capsys, first, second):
    error = np.zeros(256)
    error[10], error[200] = first, second
    write_sweep(tmp_path / "sweep.dat", error)
    linearity_post.report(tmp_path, tmp_path / "sweep.dat")
    result = figures(capsys.readouterr().out)
    assert float(result["cm_error_mv"]) == pytest.approx(-7.0, abs=0.01)
    assert int(result["cm_error_code"]) == (200 if second < 0 else 10)
    assert float(result["span_mv"]) == pytest.approx(510.0, abs=1e-3)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, np.zeros(256))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError):
        linearity_post.report(tmp_path, path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError):
        linearity_post.report(tmp_path, tmp_path / "none.dat")
