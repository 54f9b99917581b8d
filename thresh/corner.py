"""Model headers for plain ngspice block benches, one a corner."""

import argparse
import os
from pathlib import Path

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 105, "low", "low"),

    # crossings, run outside CI
    "ss_cold_low_rc": ("ss", 1.62, -40, "low", "low"),
    "ss_hot_high_rc": ("ss", 1.62, 105, "high", "high"),
    "ss_hot_low_rc": ("ss", 1.62, 105, "low", "low"),
    "ff_hot_lv_high_rc": ("ff", 1.62, 105, "high", "high"),
    "ff_hot_lv_low_rc": ("ff", 1.62, 105, "low", "low"),
    "ff_cold_low_rc": ("ff", 1.98, -40, "low", "low"),
    "ff_cold_high_rc": ("ff", 1.98, -40, "high", "high"),
}


def header(name):
    process, vdd, temp, res, cap = CORNERS[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"corner: no combined models under {kit}")
    lines = [f"* {name}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    res_file = {"typical": "nom", "high": "high", "low": "low"}
    lines.append(f".include {combined}/continuous/parameters_fet_{process}.spice")
    lines.append(f".include {combined}/continuous/parameters_res_{res_file[res]}.spice")
    lines.append(f".include {combined}/continuous/parameters_cap_{res_file[cap]}.spice")
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines.append(f".include {combined}/corners/{process}.spice")
    lines.append(f".include {combined}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/models")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in CORNERS:
        (folder / f"{name}.spice").write_text(header(name))
        print(f"wrote {folder / name}.spice")


if __name__ == "__main__":
    main()
