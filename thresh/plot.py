"""Plots of the channel's transfer, DNL and INL."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["transfer"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--title", default="bei-thresh transfer, schematic, tt")
    args = parser.parse_args()
    try:
        monotonic = transfer(args.source, args.target, args.title)
    except linearity.SweepError as error:
        sys.exit(f"plot: {error}")
    sys.exit(0 if monotonic else 1)


if __name__ == "__main__":
    main()
