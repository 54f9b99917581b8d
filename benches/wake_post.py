"""Wake-up figures from the channel's wake transient."""

import os
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 1e-3
FINAL_WINDOW = (4.5e-6, 5.0e-6)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "wake_wave.dat"
    if not path.is_file():
        sys.exit(f"wake_post: {path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 100:
        sys.exit(f"wake_post: {path} holds no usable waveform")
    time = data[:, 0]
    vth = data[:, names.index("vth")]
    ready = data[:, names.index("v(ready)")]
    if time[-1] < FINAL_WINDOW[1] * 0.999:
        sys.exit(f"wake_post: transient stopped at {time[-1]:.3e} s")

    # final value from the last half microsecond
    window = (time >= FINAL_WINDOW[0]) & (time <= FINAL_WINDOW[1])
    final = float(np.mean(vth[window]))
    outside = np.nonzero(np.abs(vth - final) > TOLERANCE)[0]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] + 1 >= time.size or time[outside[-1] + 1] > FINAL_WINDOW[0]:
        sys.exit("wake_post: the output never stays within 1 mV of its final value")
    else:
        settle = float(time[outside[-1] + 1])

    # ready edge at half swing
    high = np.nonzero(ready > 0.5 * ready.max())[0]
    if high.size == 0 or ready.max() < 0.5:
        sys.exit("wake_post: ready never rises")
    ready_time = float(time[high[0]])

    print(f"final_mv = {1e3 * final:.3f}")
    print(f"settle_us = {1e6 * settle:.4f}")
    print(f"ready_us = {1e6 * ready_time:.4f}")
    print(f"ready_slack_us = {1e6 * (ready_time - settle):.4f}")


if __name__ == "__main__":
    main()
