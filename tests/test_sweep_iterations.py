"""Newton iterations of a linearity sweep, read from its ngspice log"""

import importlib.util
from pathlib import Path

import pytest

from thresh.linearity import SweepError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("linearity_bench", ROOT / "benches" / "linearity.py")
linearity_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity_bench)


def sweep_log(*counts):
    lines = ["Circuit: linearity: 256-code sweep (linearity_sweep)", "No. of Data Rows : 256"]
    lines += [f"Total iterations = {count}" for count in counts]
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("count", [2871, 13869])
def test_count_is_read(count):
    assert linearity_bench.newton_iterations(sweep_log(count)) == count


def test_sweep_deck_asks_for_the_count():
    control = linearity_bench.SWEEP_CONTROL
    assert control.index("dc vcode 0 255 {step}") < control.index("rusage totiter")


@pytest.mark.parametrize("text", [
    sweep_log(),
    sweep_log(120, 13869),
    "Total iterations = many\n",
    "Total iterations = 1386\x00\n",
    "",
])
def test_missing_doubled_or_garbled_count_fails(text):
    with pytest.raises(SweepError):
        linearity_bench.newton_iterations(text)


def half_step_sweep(path, points):
    lines = [" v-sweep           vth"]
    lines += [f" {point:.6e}  {point * 2e-3:.6e}" for point in points]
    path.write_text("\n".join(lines) + "\n")


def test_half_steps_are_dropped(tmp_path):
    path = tmp_path / "sweep.dat"
    half_step_sweep(path, [step / 2 for step in range(511)])
    linearity_bench.whole_codes(path)
    rows = path.read_text().split("\n")[1:-1]
    assert [round(float(row.split()[0])) for row in rows] == list(range(256))


@pytest.mark.parametrize("points", [
    [step / 2 for step in range(509)],
    [step / 2 for step in range(511) if step != 200],
    [step / 2 for step in range(511)] + [255.0],
])
def test_sweep_lacking_or_doubling_a_code_fails(tmp_path, points):
    path = tmp_path / "sweep.dat"
    half_step_sweep(path, points)
    with pytest.raises(SweepError):
        linearity_bench.whole_codes(path)


NODESETS = [".nodeset v(outp)=7.7e-01", ".nodeset v(outn)=7.6e-01", ".nodeset v(xdut.suma)=9.08e-01",
            ".nodeset v(xdut.sumb)=9.08e-01", ".nodeset v(xdut.xcore.cmfb)=5.7e-01"]


def test_holds_carry_the_half_step_switch():
    lines = linearity_bench.holds(NODESETS)
    assert len(lines) == 4
    for line in lines:
        assert linearity_bench.HOLD_STEP in line
    assert "9.080000000e-01" in lines[0] and "7.700000000e-01" in lines[2]


def test_holds_need_the_loop_voltages():
    with pytest.raises(SweepError):
        linearity_bench.holds(NODESETS[1:])


def test_unreadable_nodeset_fails():
    with pytest.raises(SweepError):
        linearity_bench.holds(NODESETS + [".nodeset v(outp)=high"])
