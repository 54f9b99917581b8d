"""Linearity figures from the channel's 256-code sweep."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thresh import linearity  # noqa: E402


def read_columns(path):
    if not path.is_file():
        raise linearity.SweepError(f"{path}: the deck wrote no sweep")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise linearity.SweepError(f"{path}: unreadable sweep") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise linearity.SweepError(f"{path}: {len(names)} names against rows of another width")
    return {name: data[:, index] for index, name in enumerate(names)}


def report(folder, path):
    columns = read_columns(path)
    codes = np.rint(columns["v-sweep"]).astype(int)
    result = linearity.figures(codes, columns["vth"])

    # write the transfer for plots and the datasheet
    with (folder / "transfer.csv").open("w") as handle:
        handle.write("code,volts\n")
        for code, value in zip(codes, columns["vth"]):
            handle.write(f"{code},{value:.9e}\n")

    print(f"span_mv = {result['span_mv']:.4f}")
    print(f"min_step_mv = {result['min_step_mv']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb_min']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb_max']:.4f}")
    print(f"inl_lsb = {result['inl_lsb_min']:.4f}")
    print(f"inl_lsb = {result['inl_lsb_max']:.4f}")
    print(f"offset_mv = {result['offset_mv']:.4f}")
    print(f"monotonic = {int(result['monotonic'])}")

    # room at the array and at the input pair, smallest over the sweep
    summing = np.maximum(columns["v(xdut.suma)"], columns["v(xdut.sumb)"])
    print(f"array_headroom_mv = {1e3 * float(np.min(columns['v(vdd)'] - summing)):.1f}")
    room = columns["v(xdut.xcore.xota.tail)"] - columns["tail_vdsat"]
    print(f"pair_room_mv = {1e3 * float(np.min(room)):.1f}")

    # header drop, folding-source room and output-branch current (review case C1)
    vdda = columns["v(xdut.xcore.vdda)"]
    print(f"header_drop_mv = {1e3 * float(np.max(columns['v(vdd)'] - vdda)):.1f}")
    fold = np.minimum(vdda - columns["v(xdut.xcore.xota.fold_p)"] - columns["fold_vdsat_p"],
                      vdda - columns["v(xdut.xcore.xota.fold_n)"] - columns["fold_vdsat_n"])
    print(f"fold_room_mv = {1e3 * float(np.min(fold)):.1f}")
    branch = np.minimum(columns["branch_p"], columns["branch_n"])
    print(f"branch_ua = {1e6 * float(np.min(branch)):.2f}")
    # the lowest gate of the PMOS bias diodes on vdda, where an NMOS sink must still work
    gates = np.minimum(np.minimum(columns["v(xdut.xcore.ib_p)"], columns["v(xdut.xcore.ib_pc)"]),
                       columns["v(xdut.xcore.xcmfb.mirror)"])
    print(f"pmos_gate_mv = {1e3 * float(np.min(gates)):.1f}")

    # output common mode against vcm, worst over the codes with its sign
    common = 0.5 * (columns["v(outp)"] + columns["v(outn)"]) - columns["v(xdut.xcore.vcm)"]
    worst = int(np.argmax(np.abs(common)))
    print(f"cm_error_mv = {1e3 * float(common[worst]):.2f}")
    print(f"cm_error_code = {codes[worst]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report(folder, folder / "linearity_sweep.dat")


if __name__ == "__main__":
    try:
        main()
    except linearity.SweepError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
