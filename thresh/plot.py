"""Plots of the channel: transfer with DNL and INL, corners, loop gain and wake."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thresh import linearity  # noqa: E402


def transfer(source, target, title):
    codes, volts = linearity.read_sweep(source)
    result = linearity.figures(codes, volts)
    _, inl, dnl = linearity.endpoint_fit(volts)
    print(f"{source}: span {result['span_mv']:.2f} mV, smallest step {result['min_step_mv']:.3f} mV "
          f"at code {result['min_step_code']}, "
          f"{'monotonic' if result['monotonic'] else 'NOT monotonic'}")

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    axes[0].plot(codes, 1e3 * volts, lw=1)
    axes[0].set_ylabel("threshold (mV)")
    axes[0].set_title(title)
    axes[1].step(codes[1:], dnl, where="mid", lw=0.8)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(codes, inl, lw=0.8)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")
    return result["monotonic"]


CORNERS = ("tt", "ss_cold", "ff_hot")


def read_table(path):
    """Columns of a whitespace table with a header line, as ngspice's wrdata writes it."""
    path = Path(path)
    if not path.is_file():
        raise linearity.SweepError(f"{path}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError:
        raise linearity.SweepError(f"{path}: unreadable line") from None
    if data.ndim != 2 or data.shape[1] != len(lines[0]) or data.shape[0] < 10:
        raise linearity.SweepError(f"{path}: no usable table")
    return {name: data[:, index] for index, name in enumerate(lines[0])}


def save(figure, target):
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"wrote {target}")


def corners(run, target, title):
    """Nominal transfer error, DNL and INL of the three corners of one signoff run."""
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    for corner in CORNERS:
        codes, volts = linearity.read_sweep(Path(run) / "linearity" / corner / "transfer.csv")
        result = linearity.figures(codes, volts)
        _, inl, dnl = linearity.endpoint_fit(volts)
        ideal = volts[0] + (volts[-1] - volts[0]) * codes / codes[-1]
        label = f"{corner}, span {result['span_mv']:.1f} mV"
        print(f"{corner}: {label}, DNL {dnl.min():.3f} to {dnl.max():.3f}, INL {inl.min():.3f} to {inl.max():.3f}")
        axes[0].plot(codes, 1e3 * (volts - ideal), lw=0.8, label=label)
        axes[1].step(codes[1:], dnl, where="mid", lw=0.7, label=corner)
        axes[2].plot(codes, inl, lw=0.8, label=corner)
    axes[0].set_ylabel("from endpoint line (mV)")
    axes[0].set_title(title)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, target)


def loop(run, target, title):
    """Differential and common-mode loop gain and phase at code 128, each corner."""
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        for kind, style in (("differential", "-"), ("common", "--")):
            table = read_table(Path(run) / "loop" / corner / f"loop_{kind}_code128")
            frequency = table["frequency"]
            phase = table["tphase"] - 360 * np.floor((table["tphase"][0] + 180) / 360)
            axes[0].semilogx(frequency, table["tdb"], style, lw=0.8, label=f"{corner} {kind}")
            axes[1].semilogx(frequency, phase, style, lw=0.8)
    axes[0].axhline(0, color="k", lw=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_title(title)
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].axhline(-180, color="k", lw=0.5)
    axes[1].set_ylabel("loop phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")
    save(figure, target)


def wake(run, target, title):
    """Threshold and the sequencer's outputs through a wake at code 255, each corner."""
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        table = read_table(Path(run) / "wake" / corner / "wake_wave.dat")
        # time from sleep falling
        falling = np.nonzero(table["v(sleep)"] < 0.5 * table["v(sleep)"].max())[0]
        if falling.size == 0:
            raise linearity.SweepError(f"{corner}: sleep never falls")
        time = 1e6 * (table["time"] - table["time"][falling[0]])
        axes[0].plot(time, 1e3 * table["vth"], lw=0.8, label=corner)
        if corner == "tt":
            for name in ("v(sleep)", "v(bias_en)", "v(clamp)", "v(ready)"):
                axes[1].plot(time, table[name], lw=0.8, label=name[2:-1])
    axes[0].set_ylabel("threshold (mV)")
    axes[0].set_title(title)
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("sequencer pins, tt (V)")
    axes[1].set_xlabel("time from sleep falling (us)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["transfer", "corners", "loop", "wake"])
    parser.add_argument("source", help="a transfer.csv, or a signoff run's spec folder")
    parser.add_argument("target")
    parser.add_argument("--title", default="bei-thresh transfer, schematic, tt")
    args = parser.parse_args()
    try:
        if args.kind == "transfer":
            sys.exit(0 if transfer(args.source, args.target, args.title) else 1)
        {"corners": corners, "loop": loop, "wake": wake}[args.kind](args.source, args.target, args.title)
    except linearity.SweepError as error:
        sys.exit(f"plot: {error}")


if __name__ == "__main__":
    main()
