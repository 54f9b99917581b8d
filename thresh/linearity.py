"""Endpoint-fit INL and DNL of a threshold DAC transfer."""

import csv
from pathlib import Path

import numpy as np

CODES = 256


class SweepError(ValueError):
    """A sweep that cannot be judged."""


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep file")
    codes, volts = [], []
    with path.open() as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if not row or row[0].startswith("#") or row[0].strip() == "code":
                continue
            try:
                codes.append(int(row[0]))
                volts.append(float(row[1]))
            except (ValueError, IndexError):
                raise SweepError(f"{path}:{number}: unreadable line {row!r}") from None
    return np.array(codes), np.array(volts)


def check_sweep(codes, volts, count=CODES):
    codes = np.asarray(codes)
    volts = np.asarray(volts, dtype=float)
    if volts.size == 0:
        raise SweepError("empty sweep")
    if codes.shape != volts.shape:
        raise SweepError(f"{codes.size} codes against {volts.size} values")
    if volts.size != count:
        raise SweepError(f"truncated sweep: {volts.size} of {count} codes")
    if not np.array_equal(codes, np.arange(count)):
        raise SweepError("codes are not 0 to %d in order" % (count - 1))
    if not np.all(np.isfinite(volts)):
        raise SweepError("sweep holds a value that is not finite")
    return codes, volts


def endpoint_fit(volts):
    """Return (lsb, inl, dnl) with offset and gain removed by the end codes."""
    lsb = (volts[-1] - volts[0]) / (volts.size - 1)
    if lsb == 0:
        raise SweepError("zero span")
    ideal = volts[0] + lsb * np.arange(volts.size)
    inl = (volts - ideal) / lsb
    dnl = np.diff(volts) / lsb - 1.0
    return lsb, inl, dnl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def figures(codes, volts, count=CODES):
    """Figures of a transfer in volts, in mV and LSB."""
    codes, volts = check_sweep(codes, volts, count)
    lsb, inl, dnl = endpoint_fit(volts)
    middle = count // 2
    steps = np.diff(volts)
    return {
        "span_mv": 1e3 * (volts[-1] - volts[0]),
        "min_step_mv": 1e3 * float(steps.min()),
        "min_step_code": int(np.argmin(steps)) + 1,
        "dnl_lsb_min": float(dnl.min()),
        "dnl_lsb_max": float(dnl.max()),
        "dnl_lsb_worst": worst(dnl),
        "dnl_code_worst": int(np.argmax(np.abs(dnl))) + 1,
        "inl_lsb_min": float(inl.min()),
        "inl_lsb_max": float(inl.max()),
        "inl_lsb_worst": worst(inl),
        "offset_mv": 1e3 * 0.5 * (volts[middle - 1] + volts[middle]),
        "lsb_mv": 1e3 * lsb,
        "monotonic": bool(np.all(steps > 0)),
    }
