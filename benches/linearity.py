"""Channel linearity sweep, started from its own operating point."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import linearity_post  # noqa: E402
from thresh.linearity import SweepError  # noqa: E402
from thresh.ngspice import simulate  # noqa: E402

# Nodes of the two feedback loops and the OTA's two bias nodes. With these sixteen no code falls
# back to gmin stepping at tt, ss_cold, ff_hot or the mismatch samples tried (extracted array,
# Sparse); without the fold replica and the NMOS cascode gate, mismatch sample 16 at tt fell back
# at every code. Fewer nodes let some codes fall back, and each nodeset costs a search of the
# whole matrix at every clamped iteration; array or driver nodes held at another code's values
# slow the steps they belong to.
LOOP_NODES = [
    "outp", "outn", "xdut.suma", "xdut.sumb", "xdut.xcore.cmfb",
    "xdut.xcore.xcmfb.sense", "xdut.xcore.xcmfb.mirror", "xdut.xcore.xcmfb.ref_load",
    "xdut.xcore.xcmfb.tail",
    "xdut.xcore.xota.fold_p", "xdut.xcore.xota.fold_n", "xdut.xcore.xota.tail",
    "xdut.xcore.xota.load_p", "xdut.xcore.xota.load_n",
    "xdut.xcore.xota.fold_replica", "xdut.xcore.xota.ncascode_gate",
]
START_CODE = 128

# Tolerances tight enough that the last Newton step moves an output by well under 1 uV. The
# solver is Sparse 1.3: from the nodesets, KLU missed the operating point at most codes and fell
# back to gmin stepping (177 of 256 at tt), where Sparse converges at every code.
OPTIONS = ".option reltol=1e-6 vntol=1e-9"

# An event-driven element tied to nothing in the channel. Under the HSPICE compatibility of the
# sign-off's ngspice init, a DC sweep starts every code from junction initialisation; with any
# XSPICE event instance in the circuit, ngspice sweeps by continuation instead: Newton from the
# previous code's solution, and the full operating point from the nodesets only where that fails
# (codes where three or more bits change, or one bit above bit 0 rises or some fall). Same
# thresholds within 0.15 uV, about a quarter less CPU (design notes, Linearity sweep cost).
CONTINUATION = ["acontinuation continuation_hold continuation_model",
                ".model continuation_model d_pullup"]

PROBES = [
    "@m.xdut.xcore.xota.xtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
    "@m.xdut.xcore.xota.xfold_source_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
    "@m.xdut.xcore.xota.xfold_source_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
    "@m.xdut.xcore.xota.xcascode_p.msky130_fd_pr__pfet_01v8_lvt[id]",
    "@m.xdut.xcore.xota.xcascode_n.msky130_fd_pr__pfet_01v8_lvt[id]",
]
COLUMNS = ("vth v(vdd) v(xdut.suma) v(xdut.sumb) v(outp) v(outn) v(xdut.xcore.xota.tail) tail_vdsat "
           "v(xdut.xcore.vdda) v(xdut.xcore.xota.fold_p) v(xdut.xcore.xota.fold_n) fold_vdsat_p "
           "fold_vdsat_n branch_p branch_n v(xdut.xcore.ib_p) v(xdut.xcore.ib_pc) "
           "v(xdut.xcore.xcmfb.mirror) v(xdut.xcore.vcm)")

SWEEP_CONTROL = f"""
save v(k) v(vdd) v(outp) v(outn) v(xdut.suma) v(xdut.sumb) v(xdut.xcore.xota.tail) v(xdut.xcore.vbp)
+ v(xdut.xcore.vdda) v(xdut.xcore.xota.fold_p) v(xdut.xcore.xota.fold_n) v(xdut.xcore.ib_p)
+ v(xdut.xcore.ib_pc) v(xdut.xcore.xcmfb.mirror) v(xdut.xcore.vcm) {' '.join(PROBES)}
dc vcode 0 255 1
rusage totiter
let vth = v(outp) - v(outn)
let tail_vdsat = {PROBES[0]}
let fold_vdsat_p = abs({PROBES[1]})
let fold_vdsat_n = abs({PROBES[2]})
let branch_p = abs({PROBES[3]})
let branch_n = abs({PROBES[4]})
set wr_singlescale
set wr_vecnames
wrdata {{data}} {COLUMNS}
"""



def write_deck(path, title, extra, control):
    root = Path.cwd()
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {root}/cells/thresh_channel.spice",
             f".include {root}/benches/code_pins.spice",
             f".include {root}/benches/linearity_circuit.spice",
             OPTIONS,
             *extra,
             ".control", control.strip(), ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def operating_point(folder):
    """Loop-node voltages of this corner and sample at the start code."""
    data = folder / "operating_point.dat"
    control = (f"alter vcode dc = {START_CODE}\nop\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {data.name} " + " ".join(f"v({node})" for node in LOOP_NODES))
    write_deck(folder / "operating_point.sp", "linearity: operating point at the start code", [], control)
    _, cpu = simulate(folder / "operating_point.sp")
    if not data.is_file():
        raise SweepError("the operating point wrote no node voltages")
    rows = [line.split() for line in data.read_text().splitlines() if line.strip()]
    if len(rows) != 2 or len(rows[1]) != len(rows[0]):
        raise SweepError("unreadable operating point")
    values = dict(zip(rows[0], rows[1]))
    nodesets = []
    for node in LOOP_NODES:
        try:
            nodesets.append(f".nodeset v({node})={float(values[f'v({node})']):.9e}")
        except (KeyError, ValueError):
            raise SweepError(f"operating point lacks v({node})") from None
    return nodesets, cpu


def newton_iterations(text):
    """Newton iterations of a run, from the count that `rusage totiter` prints."""
    counts = re.findall(r"^Total iterations = (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise SweepError(f"the sweep log holds {len(counts)} iteration counts, one wanted")
    return int(counts[0])


def sweep(folder, name, nodesets, continuation=True):
    """256-code sweep, by continuation unless told otherwise; returns its CPU seconds, how many
    codes fell back to gmin stepping and its Newton iterations."""
    data = f"{name}.dat"
    write_deck(folder / f"{name}.sp", f"linearity: 256-code sweep ({name})",
               (CONTINUATION if continuation else []) + nodesets,
               SWEEP_CONTROL.format(data=data))
    text, cpu = simulate(folder / f"{name}.sp")
    return cpu, text.count("Starting dynamic gmin stepping"), newton_iterations(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", action="store_true",
                        help="also run the sweep with no nodesets, every code by gmin stepping, and "
                             "print the largest difference")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # find this corner's own loop voltages, then sweep from them
    print(f"linearity: operating point at code {START_CODE}", flush=True)
    nodesets, op_cpu = operating_point(folder)
    print("linearity: sweeping 256 codes", flush=True)
    sweep_cpu, fallbacks, iterations = sweep(folder, "linearity_sweep", nodesets)
    linearity_post.report(folder, folder / "linearity_sweep.dat")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"operating_point_cpu_s = {op_cpu:.1f}")
    print(f"sweep_fallbacks = {fallbacks}")
    print(f"sweep_iterations = {iterations}")

    # compare with the plain sweep, whose every code starts from scratch
    if args.compare:
        print("linearity: reference sweep, every code by gmin stepping", flush=True)
        reference_cpu, reference_fallbacks, reference_iterations = sweep(folder, "reference_sweep", [],
                                                                          continuation=False)
        fast = linearity_post.read_columns(folder / "linearity_sweep.dat")["vth"]
        slow = linearity_post.read_columns(folder / "reference_sweep.dat")["vth"]
        if fast.size != 256 or slow.size != 256:
            raise SweepError(f"compared sweeps hold {fast.size} and {slow.size} codes")
        difference = np.abs(fast - slow)
        print(f"reference_cpu_s = {reference_cpu:.1f}")
        print(f"reference_fallbacks = {reference_fallbacks}")
        print(f"reference_iterations = {reference_iterations}")
        print(f"sweep_difference_uv = {1e6 * float(np.max(difference)):.4f}")
        print(f"sweep_difference_code = {int(np.argmax(difference))}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
