"""Excursion and settling after code and supply steps"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thresh import steps
from thresh.wave import WaveError, read_wave

ROOT = Path(__file__).resolve().parent.parent
HIGH = 1.8


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


code_step_post = load("code_step_post")
supply_step_post = load("supply_step_post")


def settling(time, edge, start, final, tau):
    """Exponential approach from start to final after edge."""
    value = np.full(time.shape, start, dtype=float)
    after = time >= edge
    value[after] = final + (start - final) * np.exp(-(time[after] - edge) / tau)
    return value


def test_exponential_step_settles_at_tau_log_ratio():
    time = np.arange(0, 600e-9, 0.1e-9)
    value = settling(time, 100e-9, 0.0, 10e-3, 20e-9)
    final, excursion, settle = steps.response(time, value, 100e-9, time[-1])
    assert final == pytest.approx(10e-3, abs=1e-7)
    assert excursion == pytest.approx(10e-3, rel=1e-3)
    assert settle == pytest.approx(20e-9 * np.log(10), rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_sets_excursion_and_settling(sign):
    time = np.arange(0, 500e-9, 0.1e-9)
    value = np.full(time.shape, 2e-3)
    value[(time > 110e-9) & (time < 150e-9)] += sign * 30e-3
    final, excursion, settle = steps.response(time, value, 100e-9, time[-1])
    assert final == pytest.approx(2e-3)
    assert excursion == pytest.approx(30e-3)
    assert settle == pytest.approx(50e-9, abs=0.2e-9)


def test_step_within_the_band_settles_at_once():
    time = np.arange(0, 300e-9, 0.5e-9)
    value = settling(time, 50e-9, 0.0, 0.5e-3, 5e-9)
    _, excursion, settle = steps.response(time, value, 50e-9, time[-1])
    assert excursion == pytest.approx(0.5e-3, rel=1e-3)
    assert settle == 0.0


def test_window_still_moving_fails():
    time = np.arange(0, 300e-9, 0.5e-9)
    value = 1e4 * time
    with pytest.raises(WaveError, match="still moves"):
        steps.response(time, value, 50e-9, time[-1])


def test_window_with_too_few_points_fails():
    time = np.arange(0, 300e-9, 20e-9)
    with pytest.raises(WaveError, match="too few points"):
        steps.response(time, np.zeros(time.shape), 100e-9, time[-1])


def test_code_from_bits_and_its_edges():
    time = np.arange(6) * 1e-9
    codes = [127, 127, 128, 128, 0, 255]
    bits = [np.array([HIGH * (code >> bit & 1) for code in codes]) for bit in range(8)]
    code = steps.code_of(bits, HIGH)
    assert list(code) == codes
    assert steps.code_edges(time, code) == [(2e-9, 127, 128), (4e-9, 128, 0), (5e-9, 0, 255)]


def code_waveform(excursions, settle_tau=10e-9, hold=500e-9, start=300e-9):
    """Bench-like code sequence with a glitch of the given size after each edge."""
    time = np.arange(0, start + 8 * hold, 0.25e-9)
    sequence = code_step_post.SEQUENCE
    code = np.full(time.shape, sequence[0])
    vth = np.full(time.shape, 2e-3 * sequence[0] - 255e-3)
    for index, (before, after) in enumerate(zip(sequence, sequence[1:])):
        edge = start + index * hold
        later = time >= edge
        code[later] = after
        step = settling(time, edge, 2e-3 * before - 255e-3, 2e-3 * after - 255e-3, settle_tau)
        vth[later] = step[later]
        glitch = (time > edge + 5e-9) & (time < edge + 15e-9)
        vth[glitch] += excursions.get((before, after), 0.0)
    wave = {f"v(c{bit})": HIGH * (code >> bit & 1) for bit in range(8)}
    wave["v(vdd)"] = np.full(time.shape, HIGH)
    return time, vth, wave


@pytest.mark.parametrize("excursions, worst", [
    ({(127, 128): 30e-3, (128, 127): 12e-3}, 30e-3),
    ({(127, 128): 12e-3, (128, 127): -30e-3}, 30e-3),
])
def test_code_step_glitch_is_the_worst_mid_scale_excursion(excursions, worst):
    time, vth, wave = code_waveform(excursions)
    results = code_step_post.steps(time, vth, wave)
    assert [(start, end) for start, end, *_ in results] == [(127, 128), (128, 127), (63, 64), (64, 63),
                                                            (0, 255), (255, 0)]
    glitch = max(excursion for start, end, _, excursion, _ in results
                 if (start, end) in code_step_post.MID_SCALE)
    assert glitch == pytest.approx(worst, rel=0.02)
    full = [excursion for start, end, _, excursion, _ in results if (start, end) == (0, 255)][0]
    assert full == pytest.approx(510e-3, rel=1e-3)


def test_code_step_settling_of_the_full_scale_step():
    time, vth, wave = code_waveform({}, settle_tau=20e-9)
    results = code_step_post.steps(time, vth, wave)
    settle = {(start, end): value for start, end, _, _, value in results}
    assert settle[(0, 255)] == pytest.approx(20e-9 * np.log(510), rel=0.01)
    assert settle[(127, 128)] == pytest.approx(20e-9 * np.log(2), rel=0.02)


def test_code_step_with_a_wrong_sequence_fails():
    time, vth, wave = code_waveform({})
    wave["v(c7)"] = np.zeros(time.shape)
    with pytest.raises(WaveError, match="code sequence"):
        code_step_post.steps(time, vth, wave)


def supply_waveform(kicks, hold=600e-9, start=300e-9):
    """Supply steps at codes 0, 127 and 255 with a threshold kick of the given size at each edge."""
    time = np.arange(0, start + 8 * hold + 300e-9, 0.25e-9)
    supply = np.full(time.shape, HIGH)
    code = np.zeros(time.shape, dtype=int)
    vth = np.full(time.shape, -255e-3)
    code_marks = {2: 127, 5: 255}
    for index in range(8):
        edge = start + index * hold
        later = time >= edge
        if index in code_marks:
            code[later] = code_marks[index]
            vth[later] = 2e-3 * code_marks[index] - 255e-3
            continue
        falling = index in (0, 3, 6)
        ramp = np.clip((time - edge) / 2e-9, 0, 1)
        if falling:
            supply = np.where(later, HIGH - 0.1 * ramp, supply)
        else:
            supply = np.where(later, HIGH - 0.1 + 0.1 * ramp, supply)
        kick = (time > edge) & (time < edge + 20e-9)
        vth[kick] += kicks.get(index, 0.0)
    bits = [HIGH * (code >> bit & 1) for bit in range(8)]
    return time, vth, supply, bits


@pytest.mark.parametrize("kicks, worst", [({0: 3e-3, 4: -7e-3}, 7e-3), ({0: 7e-3, 4: -3e-3}, 7e-3)])
def test_supply_excursion_is_the_worst_edge(kicks, worst):
    time, vth, supply, bits = supply_waveform(kicks)
    results = supply_step_post.events(time, vth, supply, bits, HIGH)
    assert [(code, falling) for code, falling, *_ in results] == [(0, True), (0, False), (127, True),
                                                                  (127, False), (255, True), (255, False)]
    assert max(result[4] for result in results) == pytest.approx(worst, rel=1e-6)


def test_supply_shift_is_after_minus_before():
    time, vth, supply, bits = supply_waveform({})
    low = supply < HIGH - 0.05
    vth = vth + np.where(low, 1.5e-3, 0.0)
    results = supply_step_post.events(time, vth, supply, bits, HIGH)
    shifts = [final - before for _, falling, before, final, _, _ in results if falling]
    assert shifts == pytest.approx([1.5e-3] * 3, abs=1e-9)


def test_supply_that_never_steps_fails():
    time, vth, supply, bits = supply_waveform({})
    with pytest.raises(WaveError, match="moves only"):
        supply_step_post.events(time, vth, np.full(time.shape, HIGH), bits, HIGH)


def test_wave_file_round_trip_and_garbled_files(tmp_path):
    path = tmp_path / "wave.dat"
    rows = [" time vth v(vdd)"] + [f" {t * 1e-9:.6e} {t * 1e-6:.6e} 1.8" for t in range(200)]
    path.write_text("\n".join(rows) + "\n")
    time, wave = read_wave(path, ["vth", "v(vdd)"])
    assert time.size == 200 and wave["vth"][10] == pytest.approx(10e-6)
    with pytest.raises(WaveError, match="no column"):
        read_wave(path, ["vth", "v(ready)"])
    path.write_text("\n".join(rows[:50] + [" 1e-7 abc 1.8"] + rows[50:]) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        read_wave(path, ["vth"])
    path.write_text("\n".join(rows[:20]) + "\n")
    with pytest.raises(WaveError, match="no usable waveform"):
        read_wave(path, ["vth"])
    with pytest.raises(WaveError, match="was not written"):
        read_wave(tmp_path / "missing.dat", ["vth"])


def write_wave(path, time, columns):
    names = list(columns)
    rows = [" time " + " ".join(names)]
    rows += [f" {t:.9e} " + " ".join(f"{columns[name][i]:.6e}" for name in names) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("cut", ["header_only", "mid_sequence", "mid_row"])
def test_code_step_post_exits_non_zero_on_a_truncated_wave(tmp_path, cut):
    time, vth, wave = code_waveform({})
    columns = {"vth": vth, **wave}
    wave_file = tmp_path / "code_step_wave.dat"
    if cut == "header_only":
        write_wave(wave_file, time[:1], {name: value[:1] for name, value in columns.items()})
    elif cut == "mid_sequence":
        half = time.size // 2
        write_wave(wave_file, time[:half], {name: value[:half] for name, value in columns.items()})
    else:
        write_wave(wave_file, time, columns)
        text = wave_file.read_text()
        wave_file.write_text(text[: len(text) // 2])
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "code_step_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_step_post:" in result.stdout
    assert "glitch_mv" not in result.stdout
