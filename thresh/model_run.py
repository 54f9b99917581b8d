"""Runs of the compiled Verilog-A model in ngspice."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from thresh import model_fit
from thresh.linearity import SweepError

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path("build/model/thresh_channel.osdi")
SOURCE = Path("model/thresh_channel.va")

ERRORS = re.compile(r"^\s*error\b|mif-error|simulation\(s\) aborted|\bfailed!|timestep too small|"
                    r"unrecognized parameter|model issue|no such command|unable to|cannot open|"
                    r"couldn't be loaded|undefined parameter|is not a valid|unknown (?:subckt|model|device)",
                    re.IGNORECASE | re.MULTILINE)

# wake bench timing from the wake: bias_en and the clamp's release at half swing (wake, tt,
# extracted array), and its 1 mV settling band
WAKE_BIAS_EN = 58.5e-9
WAKE_RELEASE = 798.4e-9
WAKE_TOLERANCE = 1e-3
WAKE_STOP = 5e-6
WAKE_FINAL = 0.5e-6


def osdi_path():
    """The compiled model, refused if it is missing or older than its source."""
    osdi = ROOT / OSDI
    if not osdi.is_file() or osdi.stat().st_mtime < (ROOT / SOURCE).stat().st_mtime:
        raise SweepError(f"{OSDI} is missing or older than {SOURCE}: run make model")
    return osdi


def simulate(deck):
    """Run one deck in its folder; return its log text and CPU seconds, or raise on any error."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    errors = [line for line in text.splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or errors:
        raise SweepError(f"{deck.name} failed (exit {result.returncode}): {errors[:3]}")
    return text, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_wave(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] \
        if Path(path).is_file() else []
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise SweepError(f"{path}: unreadable model wake") from None
    if len(lines) < 3 or data.ndim != 2 or data.shape[1] != 2:
        raise SweepError(f"{path}: no model wake")
    return data[:, 0], data[:, 1]


def read_sweep(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] \
        if Path(path).is_file() else []
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise SweepError(f"{path}: unreadable model sweep") from None
    if len(lines) < 2 or data.ndim != 2 or data.shape[1] != 2:
        raise SweepError(f"{path}: no model sweep")
    return np.rint(data[:, 0]).astype(int), data[:, 1]


def write_channel(path, parameters):
    """The model standing in for the transistor subcircuit under the same name."""
    path.write_text("\n".join([
        "* thresh_channel as the Verilog-A model with this run's parameters",
        ".subckt thresh_channel vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7",
        "+ outp outn",
        "nmodel vdd vss iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn channel_model",
        model_fit.model_card("channel_model", parameters),
        ".ends thresh_channel", ""]))


def model_sweep(folder, parameters, vdd, temp, name="model_sweep", osdi=None):
    """Sweep the model over 256 codes in the linearity bench's circuit; returns codes, vth and CPU seconds."""
    folder = Path(folder).resolve()
    osdi = osdi or osdi_path()

    write_channel(folder / f"{name}_channel.spice", parameters)
    lines = ["model: 256-code sweep of the Verilog-A model",
             f".param vdd={float(vdd)}",
             f".temp {float(temp)}",
             f".include {folder}/{name}_channel.spice",
             f".include {ROOT}/benches/code_pins.spice",
             f".include {ROOT}/benches/linearity_circuit.spice",
             ".option klu reltol=1e-6 vntol=1e-9",
             ".control",
             f"pre_osdi {osdi}",
             "save v(outp) v(outn)",
             "dc vcode 0 255 1",
             "let vth = v(outp) - v(outn)",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {name}.dat vth",
             ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, cpu = simulate(deck)
    codes, vth = read_sweep(folder / f"{name}.dat")
    return codes, vth, cpu


def settle_time(time, vth, tolerance=WAKE_TOLERANCE):
    """Time after which vth stays within tolerance of its final value, the mean of its last
    WAKE_FINAL seconds."""
    time = np.asarray(time, dtype=float)
    vth = np.asarray(vth, dtype=float)
    if time.size < 2 or time.shape != vth.shape or not np.all(np.isfinite(vth)):
        raise SweepError("unreadable wake")
    final_window = time >= time[-1] - WAKE_FINAL
    final = float(np.mean(vth[final_window]))
    outside = np.nonzero(np.abs(vth - final) > tolerance)[0]
    if outside.size == 0:
        raise SweepError("the model's output never leaves its final value, so no wake is seen")
    last = outside[-1]
    if final_window[last]:
        raise SweepError("the model's output never stays within its tolerance of the final value")
    return float(time[last + 1])


def model_wake(folder, parameters, vdd, temp, name="model_wake", osdi=None):
    """Wake of the model at code 255 with the wake bench's enable timing, from the wake at time
    zero; returns the settling time and CPU seconds."""
    folder = Path(folder).resolve()
    osdi = osdi or osdi_path()
    write_channel(folder / f"{name}_channel.spice", parameters)
    lines = ["model: wake of the Verilog-A model at code 255",
             f".param vdd={float(vdd)}",
             f".temp {float(temp)}",
             f".include {folder}/{name}_channel.spice",
             f".include {ROOT}/benches/code_pins.spice",
             "vsupply vdd 0 {vdd}",
             "iiref 0 iref 5u",
             "riref iref 0 20meg",
             f"vbias_en bias_en 0 pwl(0 0 {WAKE_BIAS_EN - 0.15e-9:.5g} 0 {WAKE_BIAS_EN + 0.15e-9:.5g} {{vdd}})",
             f"vclamp clamp 0 pwl(0 {{vdd}} {WAKE_RELEASE - 0.15e-9:.5g} {{vdd}} {WAKE_RELEASE + 0.15e-9:.5g} 0)",
             "vcode k 0 255",
             "xcode k code0 code1 code2 code3 code4 code5 code6 code7 bench_code",
             "xdut vdd 0 iref bias_en clamp code0 code1 code2 code3 code4 code5 code6 code7 outp outn thresh_channel",
             "cloadp outp 0 2p",
             "cloadn outn 0 2p",
             ".option reltol=1e-6 vntol=1e-9",
             ".control",
             f"pre_osdi {osdi}",
             "save v(outp) v(outn)",
             f"tran 1n {WAKE_STOP:.5g} 0 1n",
             "let vth = v(outp) - v(outn)",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {name}.dat vth",
             ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    _, cpu = simulate(deck)
    time, vth = read_wave(folder / f"{name}.dat")
    return settle_time(time, vth), cpu
