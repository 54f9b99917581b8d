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
    assert control.index("dc vcode 0 255 1") < control.index("rusage totiter")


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
