"""Verilog-A model of the channel against its transistors, same corner and sample."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import linearity  # noqa: E402
import linearity_post  # noqa: E402
from thresh import model_fit, model_run, ngspice  # noqa: E402
from thresh.linearity import CODES, SweepError, endpoint_fit, figures  # noqa: E402

# injected current out of sumb into suma; the differential current is twice it, and the
# seven points reach past the array's 25.5 uA at both ends
INJECT = (-13.5e-6, 13.5e-6, 4.5e-6)
INJECT_POINTS = 7
INJECT_ZERO = 3

# Solver tolerance leaves well under 1 uV between the block deck and the channel deck, while a
# different mismatch draw moves the code-128 threshold by millivolts.
SAME_SAMPLE_LIMIT = 20e-6

# the compiled model against the fit's own equations, far below the 0.2 LSB (0.4 mV) it is held to
EQUATIONS_LIMIT = 1e-6

# The block deck solves with the linearity sweep's options, Sparse 1.3. With KLU its operating
# point, summing nodes on 1 mOhm links and 1 TOhm holds, failed every gmin and source step and fell
# back to the transient op (model_blocks, tt, extracted array of release 0.4).

# small-signal sweeps, one decade below the slowest bias pole to above the fastest loop pole
AC_SWEEP = "ac dec 20 1k 100meg"

SETTLING = f"""
* small-signal settling at code 128: the injected differential current to vth, then a current
* into the bias line to vbp
rusage time
save v(outp) v(outn) v(xdut.xcore.vbp)
alter iinject acmag = 1
{AC_SWEEP}
let loop = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata model_loop_ac.dat loop
alter iinject acmag = 0
alter ibias acmag = 1
{AC_SWEEP}
let line = mag(v(xdut.xcore.vbp))
wrdata model_bias_ac.dat line
alter ibias acmag = 0
rusage time
"""

HOLD = """
* hold the summing nodes and outputs where the channel's operating point put them, then step
* each bit alone
alter vholda dc = {a:.9e}
alter vholdb dc = {b:.9e}
alter vholdp dc = {p:.9e}
alter vholdn dc = {n:.9e}
alter rholda = 1m
alter rholdb = 1m
alter rholdp = 1m
alter rholdn = 1m
alter rlinka = 1t
alter rlinkb = 1t
alter iinject dc = 0
save i(vholda) i(vholdb)
dc vstep 0 8 1
set wr_singlescale
set wr_vecnames
wrdata model_groups.dat i(vholda) i(vholdb)
"""

TRANSFER = f"""
* inject a differential current at code 128, loop closed
save v(vdd) v(suma) v(sumb) v(outp) v(outn) i(vprobea) i(vprobeb) i(vholda) i(vholdb)
dc iinject {INJECT[0]:.4g} {INJECT[1]:.4g} {INJECT[2]:.4g}
set wr_singlescale
set wr_vecnames
wrdata model_transfer.dat v(vdd) v(suma) v(sumb) v(outp) v(outn) i(vprobea) i(vprobeb)
"""


def read_operating_point(path):
    """Nodesets from an operating point that linearity.operating_point wrote."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] \
        if Path(path).is_file() else []
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise SweepError(f"{path}: unreadable operating point")
    values = dict(zip(rows[0], rows[1]))
    try:
        return [f".nodeset v({node})={float(values[f'v({node})']):.9e}" for node in linearity.LOOP_NODES]
    except (KeyError, ValueError):
        raise SweepError(f"{path}: operating point lacks a loop node") from None


def block_deck(folder, nodesets, transfer=True):
    """Write and run the block deck from the channel's operating point: the injected transfer and
    the small-signal settling, if asked for, then the group steps with the summing nodes and
    outputs held. Returns the deck's CPU seconds."""
    root = Path.cwd()
    held = linearity.nodeset_values(nodesets)
    try:
        hold = HOLD.format(a=held["xdut.suma"], b=held["xdut.sumb"], p=held["outp"], n=held["outn"])
    except KeyError as missing:
        raise SweepError(f"the operating point lacks {missing}") from None

    # the block deck's summing nodes are pins of its channel copy, so they sit at the top level
    nodesets = [line.replace("v(xdut.suma)", "v(suma)").replace("v(xdut.sumb)", "v(sumb)") for line in nodesets]
    start = TRANSFER + SETTLING if transfer else ""
    lines = ["model: block runs of the channel",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {root}/cells/thresh_channel.spice",
             f".include {root}/benches/code_pins.spice",
             f".include {root}/benches/model_blocks.spice",
             linearity.OPTIONS,
             *nodesets,
             ".control", start.strip(), hold.strip(), ".endc", ".end"]
    lines = [line for line in lines if line]
    deck = folder / "model_blocks.sp"
    deck.write_text("\n".join(lines) + "\n")
    text, cpu = ngspice.simulate(deck, more=ngspice.MODEL_ERRORS)
    return cpu


def settling_seconds(folder):
    """Analysis seconds between the two rusage lines around the settling runs."""
    text = (folder / "model_blocks.log").read_text()
    times = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", text)]
    if len(times) != 2:
        raise SweepError(f"the block deck printed {len(times)} analysis times, 2 wanted")
    return times[1] - times[0]


def read_settling(folder):
    """tau_loop and tau_bias from the two small-signal sweeps, with the loop's peak in dB."""
    loop = linearity_post.read_columns(folder / "model_loop_ac.dat")
    line = linearity_post.read_columns(folder / "model_bias_ac.dat")
    tau_loop, peak = model_fit.pole_time_constant(loop["frequency"], loop["loop"])
    tau_bias, _ = model_fit.pole_time_constant(line["frequency"], line["line"])
    return tau_loop, tau_bias, peak


def read_groups(folder):
    columns = linearity_post.read_columns(folder / "model_groups.dat")
    steps = columns["v-sweep"]
    if not np.array_equal(np.rint(steps), np.arange(model_fit.GROUP_CODES.size)):
        raise SweepError("model_groups.dat: steps are not 0 to 8 in order")
    return model_fit.fit_groups(columns["i(vholda)"], columns["i(vholdb)"])


def read_transfer(folder):
    columns = linearity_post.read_columns(folder / "model_transfer.dat")
    injected = columns["i-sweep"]
    if injected.size != INJECT_POINTS or abs(injected[INJECT_ZERO]) > 1e-12:
        raise SweepError(f"model_transfer.dat: {injected.size} points, {INJECT_POINTS} wanted with zero "
                         f"at point {INJECT_ZERO}")
    current = columns["i(vprobea)"] - columns["i(vprobeb)"]
    vin = columns["v(suma)"] - columns["v(sumb)"]
    vth = columns["v(outp)"] - columns["v(outn)"]
    common = 0.5 * (columns["v(outp)"] + columns["v(outn)"])
    parameters, residual = model_fit.fit_transfer(current, vin, vth, common, float(np.mean(columns["v(vdd)"])))
    return parameters, residual, float(vth[INJECT_ZERO])


def supply_and_temperature():
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if vdd is None or temp is None:
        raise SweepError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
    return float(vdd), float(temp)


def model_sweep(folder, parameters):
    return model_run.model_sweep(folder, parameters, *supply_and_temperature())


def model_wake(folder, parameters):
    return model_run.model_wake(folder, parameters, *supply_and_temperature())


def group_dnl(groups, offset):
    """DNL and INL of the array's differential current alone, endpoint fit."""
    codes = np.arange(CODES)
    parameters = {f"igroup{bit}": value for bit, value in enumerate(groups)}
    parameters["ioffset"] = offset
    return figures(codes, model_fit.code_current(parameters, codes))


def print_parameters(parameters, groups):
    unit = sum(groups) / 255
    for bit, group in enumerate(groups):
        print(f"igroup{bit}_na = {group * 1e9:.4f}")
    for bit, group in enumerate(groups):
        print(f"group{bit}_units = {group / unit:.5f}")
    print(f"ioffset_na = {parameters['ioffset'] * 1e9:.5f}")
    print(f"rf_kohm = {parameters['rf'] * 1e-3:.5f}")
    print(f"gm_ms = {parameters['gm'] * 1e3:.5f}")
    print(f"skew_per_ua = {parameters['skew'] * 1e-6:.6f}")
    print(f"curve_per_ua2 = {parameters['curve'] * 1e-12:.3e}")
    print(f"voffset_mv = {parameters['voffset'] * 1e3:.4f}")
    print(f"vcm_ratio = {parameters['vcm_ratio']:.5f}")
    print(f"tau_loop_ns = {parameters['tau_loop'] * 1e9:.3f}")
    print(f"tau_bias_ns = {parameters['tau_bias'] * 1e9:.3f}")


def print_release(parameters):
    for key in model_fit.RELEASE_DEFAULTS:
        if key.startswith("tau_"):
            print(f"{key}_ns = {parameters[key] * 1e9:.3f}")
        else:
            print(f"{key} = {parameters[key]:.4f}")


def fit(folder):
    """The channel's operating point, then the block runs and every model parameter from them."""
    print(f"model: channel operating point at code {linearity.START_CODE}", flush=True)
    nodesets, op_cpu = linearity.operating_point(folder)

    # block runs: injected transfer, small-signal settling, then the group currents with the
    # summing nodes held
    print("model: block runs, transimpedance transfer, settling and group currents", flush=True)
    blocks_cpu = block_deck(folder, nodesets)
    settling_cpu = settling_seconds(folder)
    groups, offset = read_groups(folder)
    parameters, residual, block_vth = read_transfer(folder)
    tau_loop, tau_bias, loop_peak = read_settling(folder)
    parameters.update({f"igroup{bit}": float(group) for bit, group in enumerate(groups)})
    parameters.update(ioffset=float(offset), tau_bias=tau_bias, tau_loop=tau_loop, **model_fit.RELEASE_DEFAULTS)
    cpu = {"operating_point": op_cpu, "blocks": blocks_cpu, "settling": settling_cpu}
    return nodesets, parameters, groups, offset, residual, block_vth, loop_peak, cpu


def wake():
    """The model's wake against the transistors' at code 255, same corner, nominal."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, parameters, groups, _, _, _, loop_peak, cpu = fit(folder)
    print("model: transistor wake at code 0, the release's overshoot", flush=True)
    time, vth, common, cpu["release_wake"] = model_run.release_wake(folder, os.environ["SIGNOFF_HEADER"],
                                                                    os.environ["SIGNOFF_NETLIST"])
    parameters.update(model_fit.fit_release(time, vth, common, model_run.WAKE_RELEASE))
    print_release(parameters)
    print("model: Verilog-A wake at code 255", flush=True)
    model_settle, model_cpu = model_wake(folder, parameters)
    print("model: transistor wake at code 255", flush=True)
    transistor_settle, transistor_cpu = model_run.transistor_wake(folder, os.environ["SIGNOFF_HEADER"],
                                                                  os.environ["SIGNOFF_NETLIST"])
    print(f"model_settle_us = {model_settle * 1e6:.4f}")
    print(f"transistor_settle_us = {transistor_settle * 1e6:.4f}")
    print(f"wake_error_us = {(model_settle - transistor_settle) * 1e6:.4f}")
    print_parameters(parameters, groups)
    print(f"loop_peak_db = {loop_peak:.3f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"model_wake_cpu_s = {model_cpu:.2f}")
    print(f"transistor_wake_cpu_s = {transistor_cpu:.1f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    nodesets, parameters, groups, offset, residual, block_vth, loop_peak, cpu = fit(folder)

    # transistors
    print("model: transistor sweep, 256 codes", flush=True)
    sweep_cpu, fallbacks, iterations = linearity.sweep(folder, "linearity_sweep", nodesets)
    columns = linearity_post.read_columns(folder / "linearity_sweep.dat")
    transistor_codes = np.rint(columns["v-sweep"]).astype(int)
    transistor = figures(transistor_codes, columns["vth"])
    _, transistor_inl, transistor_dnl = endpoint_fit(columns["vth"])

    # model
    print("model: Verilog-A sweep, 256 codes", flush=True)
    model_codes, model_vth, model_cpu = model_sweep(folder, parameters)
    print("model: Verilog-A wake at code 255", flush=True)
    model_settle, wake_cpu = model_wake(folder, parameters)
    model = figures(model_codes, model_vth)
    _, model_inl, model_dnl = endpoint_fit(model_vth)
    equations = np.max(np.abs(model_vth - model_fit.model_transfer(parameters, model_codes)))

    # The block deck at code 128 with no injection is the channel at code 128, so a sample drawn
    # differently would show here as a difference of millivolts.
    same_sample = abs(block_vth - columns["vth"][linearity.START_CODE])
    error, error_code = model_fit.inl_error(columns["vth"], model_vth)
    print(f"inl_error_lsb = {error:.4f}")
    print(f"inl_error_code = {error_code}")
    print(f"dnl_error_lsb = {float(np.max(np.abs(model_dnl - transistor_dnl))):.4f}")
    print(f"transistor_inl_lsb = {transistor['inl_lsb_worst']:.4f}")
    print(f"transistor_dnl_lsb = {transistor['dnl_lsb_worst']:.4f}")
    print(f"model_inl_lsb = {model['inl_lsb_worst']:.4f}")
    print(f"model_dnl_lsb = {model['dnl_lsb_worst']:.4f}")
    print(f"transistor_span_mv = {transistor['span_mv']:.4f}")
    print(f"model_span_mv = {model['span_mv']:.4f}")
    print(f"transistor_offset_mv = {transistor['offset_mv']:.4f}")
    print(f"model_offset_mv = {model['offset_mv']:.4f}")
    print(f"groups_dnl_lsb = {group_dnl(groups, offset)['dnl_lsb_worst']:.4f}")
    print(f"same_sample_uv = {same_sample * 1e6:.3f}")
    print(f"model_equations_uv = {equations * 1e6:.3f}")
    print(f"transfer_residual_uv = {residual * 1e6:.3f}")
    print_parameters(parameters, groups)
    print(f"loop_peak_db = {loop_peak:.3f}")
    print(f"model_settle_us = {model_settle * 1e6:.4f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"model_wake_cpu_s = {wake_cpu:.2f}")
    print(f"sweep_fallbacks = {fallbacks}")
    print(f"sweep_iterations = {iterations}")

    # write both transfers for plots
    with (folder / "model_compare.csv").open("w") as handle:
        handle.write("code,transistor_volts,model_volts,transistor_inl_lsb,model_inl_lsb\n")
        for code in range(transistor_codes.size):
            handle.write(f"{code},{columns['vth'][code]:.9e},{model_vth[code]:.9e},"
                         f"{transistor_inl[code]:.6f},{model_inl[code]:.6f}\n")

    # refuse a comparison of two samples, or a model that is not its own equations
    if same_sample > SAME_SAMPLE_LIMIT:
        raise SweepError(f"the block deck and the channel deck differ by {same_sample * 1e6:.1f} uV at code "
                         f"{linearity.START_CODE}, so they are not the same sample")
    if equations > EQUATIONS_LIMIT:
        raise SweepError(f"the compiled model is {equations * 1e6:.1f} uV from its equations")


if __name__ == "__main__":
    try:
        wake() if sys.argv[1:] == ["--wake"] else main()
    except SweepError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
