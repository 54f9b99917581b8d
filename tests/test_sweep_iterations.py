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


def subckt_nodes(text, name):
    """Ports and internal nodes of one subcircuit of a hand-written cell file."""
    lines, inside, ports, nodes = text.splitlines(), False, [], set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == name:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0][0] in "xm":
            for word in words[1:]:
                if word.startswith("sky130_fd_pr__") or word.startswith("thresh_"):
                    break
                nodes.add(word)
    return ports, nodes - set(ports)


def test_every_internal_driver_node_is_held():
    text = (ROOT / "cells" / "thresh_driver.spice").read_text()
    _, slice_nodes = subckt_nodes(text, "thresh_driver_slice")
    _, line_nodes = subckt_nodes(text, "thresh_driver_line")
    wanted = slice_nodes | {f"{line}.{node}" for line in ("xline_a", "xline_b") for node in line_nodes}
    assert slice_nodes and line_nodes
    assert set(linearity_bench.SLICE_LEVELS) == wanted


def test_driver_holds_name_each_slice_and_its_select_lines():
    lines = linearity_bench.driver_holds()
    per_bit = len(linearity_bench.SLICE_LEVELS) + len(linearity_bench.SELECT_LEVELS)
    assert len(lines) == 8 * per_bit
    for line in lines:
        assert linearity_bench.HOLD_STEP in line and "v(vdd)" in line
    assert any(line.split()[1] == "xdut.xcore.selb7" for line in lines)
    assert any(line.split()[1] == "xdut.xcore.xdriver.xbit3.xline_b.gate_p" for line in lines)


def driver_sweep(path, shift=None):
    """A half-step sweep of the driver nodes at their levels, one node moved by `shift` volts."""
    nodes = linearity_bench.driver_nodes()
    lines = [" v-sweep v(vdd) " + " ".join(f"v({node})" for node, _, _ in nodes)]
    for step in range(511):
        point = step / 2
        code = int(point + 0.5)
        values = []
        for index, (node, bit, level) in enumerate(nodes):
            value = {"b": (code >> bit) & 1, "nb": 1 - ((code >> bit) & 1), 0: 0, 1: 1}[level] * 1.8
            if shift is not None and index == 5 and point == 100:
                value += shift
            values.append(value)
        lines.append(f" {point:.6e} 1.8 " + " ".join(f"{value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_driver_at_its_levels_reads_zero(tmp_path):
    driver_sweep(tmp_path / "driver.dat")
    assert linearity_bench.driver_levels(tmp_path / "driver.dat") < 1e-6


def test_driver_off_its_level_is_measured(tmp_path):
    driver_sweep(tmp_path / "driver.dat", shift=-0.5)
    assert abs(linearity_bench.driver_levels(tmp_path / "driver.dat") - 500.0) < 1e-3


def test_driver_sweep_lacking_a_node_fails(tmp_path):
    driver_sweep(tmp_path / "driver.dat")
    text = (tmp_path / "driver.dat").read_text().splitlines()
    text = [" ".join(line.split()[:-1]) for line in text]
    (tmp_path / "driver.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SweepError):
        linearity_bench.driver_levels(tmp_path / "driver.dat")
