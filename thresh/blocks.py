"""Runs the block benches at chosen corners."""

import re
import subprocess
import sys
from pathlib import Path

from thresh.corner import CORNERS

MODEL_LINE = re.compile(r"build/models/\w+\.spice")
NGSPICE_ERROR = re.compile(r"^\s*error\b|mif-error|simulation\(s\) aborted|\bfailed!", re.IGNORECASE)


def run(deck, corner, out):
    text = deck.read_text()
    if not MODEL_LINE.search(text):
        raise SystemExit(f"blocks: {deck} includes no build/models header")
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / deck.name
    copy.write_text(MODEL_LINE.sub(f"build/models/{corner}.spice", text))
    log = folder / (deck.stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(copy)], stdout=handle, stderr=subprocess.STDOUT,
                                timeout=1800)
    # ngspice's own error lines ("Error: ...", "Error on line ...", "MIF-ERROR", an aborted
    # analysis, a failed measure); words such as cm_error in a bench's echo lines are not errors
    errors = [line for line in log.read_text().splitlines() if NGSPICE_ERROR.search(line)]
    failed = result.returncode != 0 or bool(errors)
    print(f"{deck.stem} at {corner}: {'FAILED' if failed else 'ran'}, log {log}", flush=True)
    return not failed


def main():
    arguments = sys.argv[1:]
    if "--" not in arguments:
        raise SystemExit("usage: python3 -m thresh.blocks CORNER ... -- DECK ...")
    split = arguments.index("--")
    corners, decks = arguments[:split], [Path(name) for name in arguments[split + 1:]]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners or not decks:
        raise SystemExit(f"blocks: corners {corners} (unknown {unknown}), decks {decks}")
    results = [run(deck, corner, Path("build/blocks")) for corner in corners for deck in decks]
    sys.exit(0 if all(results) else 1)


if __name__ == "__main__":
    main()
