"""Channel DNL from its eight group currents, summing nodes held at the loop's own operating point."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model  # noqa: E402
from thresh.linearity import SweepError  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # operating point at code 128, then each bit alone with the summing nodes held there
    # A yield study sets MODEL_OPERATING_POINT to the nominal run's operating point, which holds
    # the summing nodes within millivolts of each sample's own and saves the first pass.
    nominal = os.environ.get("MODEL_OPERATING_POINT")
    if nominal:
        print(f"model_groups: operating point from {nominal}", flush=True)
        nodesets, op_cpu = model.read_operating_point(nominal), 0.0
    else:
        print(f"model_groups: channel operating point at code {linearity.START_CODE}", flush=True)
        nodesets, op_cpu = linearity.operating_point(folder)
    print("model_groups: group steps", flush=True)
    cpu = model.block_deck(folder, nodesets, transfer=False)
    groups, offset = model.read_groups(folder)
    result = model.group_dnl(groups, offset)

    unit = sum(groups) / 255
    for bit, group in enumerate(groups):
        print(f"group{bit}_units = {group / unit:.5f}")
    print(f"dnl_lsb = {result['dnl_lsb_min']:.4f}")
    print(f"dnl_lsb = {result['dnl_lsb_max']:.4f}")
    print(f"inl_lsb = {result['inl_lsb_min']:.4f}")
    print(f"inl_lsb = {result['inl_lsb_max']:.4f}")
    print(f"worst DNL {result['dnl_lsb_worst']:.4f} LSB at code {result['dnl_code_worst']}")
    print(f"operating_point_cpu_s = {op_cpu:.1f}")
    print(f"blocks_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"model_groups: {error}", file=sys.stderr)
        sys.exit(1)
