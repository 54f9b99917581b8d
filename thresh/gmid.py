"""gm/ID tables from ngspice sweeps of the kit's devices."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ff_hot": ("ff", 105),
}

DEVICES = {
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1, 2, 4, 8, 20]),
    "nfet_01v8": ("n", [0.15, 0.5, 1, 2, 4, 8, 20]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1, 2, 4, 8, 20]),
    "pfet_01v8": ("p", [0.15, 0.5, 1, 2, 4, 8, 20]),
}

WIDTH = 2.0
VDS = 0.6
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "vth", "cgg_per_um"]


def model_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"gmid: no model library at {path}")
    return path


def deck(device, polarity, lengths, process, temp, out):
    sign = 1 if polarity == "n" else -1
    lines = [f"gm/ID sweep {device}",
             f".lib {model_library()} {process}",
             f".temp {temp}",
             "vg g 0 0",
             f"vd d 0 {sign * VDS}"]
    saves = []
    for index, length in enumerate(lengths):
        w = WIDTH
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={w} l={length} "
                     f"ad={w * 0.29:.3f} as={w * 0.29:.3f} pd={2 * w + 0.58:.3f} ps={2 * w + 0.58:.3f}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        saves += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[vth]", f"{inner}[cgg]"]
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {out} " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, folder):
    polarity, lengths = DEVICES[device]
    process, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{device}.dat"
    deck_path = folder / f"{device}.sp"
    deck_path.write_text(deck(device, polarity, lengths, process, temp, raw.name))
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not raw.is_file():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"gmid: ngspice failed on {device} at {corner}")
    data = np.loadtxt(raw, skiprows=1)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        block = data[:, 1 + 5 * index: 6 + 5 * index]
        ids, gm, gds, vth, cgg = (np.abs(block[:, k]) for k in range(5))
        for k in range(len(vgs)):
            if ids[k] <= 0 or vgs[k] < 0.05:
                continue
            rows.append([length, vgs[k], ids[k] / WIDTH, gm[k] / ids[k],
                         gm[k] / max(gds[k], 1e-15), vth[k], cgg[k] / WIDTH])
    table = np.array(rows)
    np.savetxt(folder / f"{device}.csv", table, delimiter=",", header=",".join(COLUMNS),
               comments="", fmt="%.6g")
    return table


def summary(device, corner, table):
    print(f"{device} at {corner} (Vds {VDS} V, W {WIDTH} um)")
    print("  L um   Vth V   Vgs@gm/ID=4  Vgs@10  Vgs@15  ID/W@4 A/um  ID/W@10  ID/W@15  gm/gds@10")
    for length in sorted(set(table[:, 0])):
        part = table[table[:, 0] == length]
        vth = np.interp(0.5, np.linspace(0, 1, len(part)), part[:, 5])
        cells = []
        for target in (4, 10, 15):
            falling = part[::-1]
            order = np.argsort(falling[:, 3])
            vgs = np.interp(target, falling[order, 3], falling[order, 1])
            idw = np.interp(vgs, part[:, 1], part[:, 2])
            cells.append((vgs, idw))
        at10 = np.interp(cells[1][0], part[:, 1], part[:, 4])
        print(f"  {length:5.2f}  {vth:5.3f}  {cells[0][0]:11.3f}  {cells[1][0]:6.3f}  {cells[2][0]:6.3f}"
              f"  {cells[0][1]:10.3e}  {cells[1][1]:8.3e}  {cells[2][1]:8.3e}  {at10:8.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    args = parser.parse_args()
    for corner in args.corner or list(CORNERS):
        for device in args.device or list(DEVICES):
            print(f"sweeping {device} at {corner}", flush=True)
            table = sweep(device, corner, Path(args.out) / corner)
            summary(device, corner, table)


if __name__ == "__main__":
    main()
