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
# previous point's solution, and the full operating point from the nodesets only where that fails.
CONTINUATION = ["acontinuation continuation_hold continuation_model",
                ".model continuation_model d_pullup"]

# The sweep reaches each code in two points. On the half step before code n (n - 0.5 on the
# swept source, which the bench's code sources already read as code n) bench conductances of 1 S
# hold the summing nodes at the start code's operating point and the outputs on a straight line of
# 1 mV a code each, so Newton settles the select driver and the array with the loop held still.
# On code n the holds are exactly zero, current and conductance alike, and the loop settles from
# there. Only the whole codes are kept. Without the holds, Newton from the previous code failed
# after 100 iterations wherever the loop followed the select lines through their intermediate
# values (three or more bits at tt, every fall of bit 0 at ss_cold), and each failure then paid a
# fresh operating point; with them no code failed in the runs of doc/design_notes.md (Select
# driver at DC, attempt 4), and the sweep took a third less CPU.
HOLD_STEP = "(v(k) - floor(v(k)) > 0.25 ? 1 : 0)"
HOLD_SIEMENS = 1.0
HOLD_VOLTS_PER_CODE = 1e-3

# On the same half step the holds also set every node of the select driver's eight slices to the
# level that code n gives it with the channel awake, so Newton does not resolve the driver's logic
# and its sense loop from the previous code's state: "b" is the slice's code bit, "nb" its
# complement, 1 the supply and 0 ground. On code n these holds are zero too, and the driver
# settles itself from there. With them the tt sweep took 4,470 Newton iterations against 8,652,
# with the same thresholds within 0.003 uV at every code (doc/design_notes.md, Select driver at
# DC, attempt 6). driver_levels checks each level against the driver's own solution at the whole
# codes, so a driver whose logic changed is refused rather than held against itself.
DRIVER = "xdut.xcore.xdriver"
SLICE_LEVELS = {
    "nor_stack": 1, "code_low": "nb", "code_nand": "nb", "nand_stack": 0, "want_a": "nb", "want_b": "b",
    "xline_a.other_low": "nb", "xline_a.sense_stack": 0, "xline_a.other_high": "b",
    "xline_a.gate_p": "b", "xline_a.gate_n": "b",
    "xline_b.other_low": "b", "xline_b.sense_stack": 0, "xline_b.other_high": "nb",
    "xline_b.gate_p": "nb", "xline_b.gate_n": "nb",
}
SELECT_LEVELS = {"xdut.xcore.sela{bit}": "nb", "xdut.xcore.selb{bit}": "b"}
BITS = 8
# largest distance of a driver node from its level at a whole code; the nodes drive gates and
# leakage alone, so they sit within microvolts of the rails
DRIVER_LEVEL_LIMIT_MV = 10.0


def code_bit(bit):
    """Bit of the code that benches/code_pins.spice gives the level on k, as an expression."""
    return (f"(floor((v(k) + 0.5) / {2 ** bit}) - 2 * floor((v(k) + 0.5) / {2 ** (bit + 1)}))")


def driver_nodes():
    """Every held driver node with its level, as (node, bit, level)."""
    nodes = []
    for bit in range(BITS):
        nodes += [(f"{DRIVER}.xbit{bit}.{node}", bit, level) for node, level in SLICE_LEVELS.items()]
        nodes += [(node.format(bit=bit), bit, level) for node, level in SELECT_LEVELS.items()]
    return nodes


def level_expression(bit, level):
    if level == "b":
        return code_bit(bit)
    if level == "nb":
        return f"(1 - {code_bit(bit)})"
    if level in (0, 1):
        return str(level)
    raise SweepError(f"unknown driver level {level!r}")


def driver_holds():
    """Bench holds of the half steps on the select driver's nodes."""
    return [f"bhold_d{index} {node} 0 i = {HOLD_SIEMENS} * {HOLD_STEP} * "
            f"(v({node}) - v(vdd) * {level_expression(bit, level)})"
            for index, (node, bit, level) in enumerate(driver_nodes())]


def driver_levels(path):
    """Largest distance in mV of a driver node from its level at the whole codes of a sweep."""
    columns = linearity_post.read_columns(path)
    sweep = columns.get("v-sweep")
    if sweep is None or "v(vdd)" not in columns:
        raise SweepError(f"{path}: no v-sweep or v(vdd) column")
    whole = np.abs(sweep - np.round(sweep)) < 1e-6
    codes = np.round(sweep[whole]).astype(int)
    if list(codes) != list(range(256)):
        raise SweepError(f"{path}: the whole codes are not 0 to 255 once each")
    vdd = columns["v(vdd)"][whole]
    worst = 0.0
    for node, bit, level in driver_nodes():
        voltage = columns.get(f"v({node})")
        if voltage is None:
            raise SweepError(f"{path}: no column v({node})")
        bits = (codes >> bit) & 1
        want = {"b": bits, "nb": 1 - bits, 0: 0 * bits, 1: 1 + 0 * bits}[level] * vdd
        worst = max(worst, 1e3 * float(np.max(np.abs(voltage[whole] - want))))
    return worst


def nodeset_values(nodesets):
    """Node voltages of nodeset lines, by node name; refuses a line it cannot read."""
    values = {}
    for line in nodesets:
        match = re.fullmatch(r"\.nodeset v\(([^)]+)\)=(\S+)", line.strip())
        try:
            values[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise SweepError(f"unreadable nodeset {line!r}") from None
    return values


def holds(nodesets):
    """Bench holds of the half steps, from the start code's loop voltages in the nodesets."""
    values = nodeset_values(nodesets)
    try:
        suma, sumb, outp, outn = (values[node] for node in ("xdut.suma", "xdut.sumb", "outp", "outn"))
    except KeyError:
        raise SweepError("the nodesets lack the summing nodes or the outputs") from None
    ramp = f"{HOLD_VOLTS_PER_CODE} * (v(k) - {START_CODE})"
    return [f"bhold_a xdut.suma 0 i = {HOLD_SIEMENS} * {HOLD_STEP} * (v(xdut.suma) - {suma:.9e})",
            f"bhold_b xdut.sumb 0 i = {HOLD_SIEMENS} * {HOLD_STEP} * (v(xdut.sumb) - {sumb:.9e})",
            f"bhold_p outp 0 i = {HOLD_SIEMENS} * {HOLD_STEP} * (v(outp) - ({outp:.9e} + {ramp}))",
            f"bhold_n outn 0 i = {HOLD_SIEMENS} * {HOLD_STEP} * (v(outn) - ({outn:.9e} - {ramp}))"]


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
{{saves}}dc vcode 0 255 {{step}}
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
{{levels}}"""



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


def whole_codes(path):
    """Keep the whole codes of a half-step sweep, and refuse a sweep that lacks one."""
    lines = path.read_text().split("\n")
    if not lines[0].split() or lines[0].split()[0] != "v-sweep":
        raise SweepError(f"{path}: no v-sweep column")
    kept = [lines[0]]
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            value = float(line.split()[0])
        except ValueError:
            raise SweepError(f"{path}: unreadable sweep") from None
        if abs(value - round(value)) < 1e-6:
            kept.append(line)
    codes = [round(float(line.split()[0])) for line in kept[1:]]
    if codes != list(range(256)):
        raise SweepError(f"{path}: the whole codes of the sweep are not 0 to 255 once each")
    path.write_text("\n".join(kept) + "\n")


def sweep(folder, name, nodesets, continuation=True):
    """256-code sweep, by continuation with held half steps unless told otherwise; returns its CPU
    seconds, how many points fell back to gmin stepping and its Newton iterations."""
    data = f"{name}.dat"
    extra = (CONTINUATION + holds(nodesets) + driver_holds()) if continuation else []
    nodes = " ".join(f"v({node})" for node, _, _ in driver_nodes())
    saves = f"save {nodes}\n" if continuation else ""
    levels = f"wrdata {name}_driver.dat v(vdd) {nodes}\n" if continuation else ""
    write_deck(folder / f"{name}.sp", f"linearity: 256-code sweep ({name})", extra + nodesets,
               SWEEP_CONTROL.format(data=data, step=0.5 if continuation else 1, saves=saves,
                                    levels=levels))
    text, cpu = simulate(folder / f"{name}.sp")
    if continuation:
        worst = driver_levels(folder / f"{name}_driver.dat")
        print(f"{name}: driver nodes within {worst:.3f} mV of their held levels at the whole codes")
        if worst > DRIVER_LEVEL_LIMIT_MV:
            raise SweepError(f"a select driver node sits {worst:.1f} mV from the level that the "
                             f"half-step holds give it, more than {DRIVER_LEVEL_LIMIT_MV} mV")
        if (folder / data).is_file():
            whole_codes(folder / data)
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
