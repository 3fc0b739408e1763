#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_icarus.py          Icarus benches of mt_ctrl and their counts
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# The figure that its row judges, then a count that must not be zero.
COUNTS = {
    "sar_bench": ("failures", "cases"),
    "sar_reset": ("unknown_outputs", "checked_bits"),
}


def read_counts(log, names):
    """Each name must be printed exactly once as 'name = N'."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        counts[name] = int(found[0])
    if counts[names[1]] == 0:
        raise ValueError(f"{names[1]} is 0, so nothing was checked")
    return counts


def figure_line(line, names):
    return any(re.match(rf"{name}\s*=", line) for name in names)


def main():
    parser = argparse.ArgumentParser(description="Build and run one Icarus bench of mt_ctrl.")
    parser.add_argument("bench", choices=sorted(COUNTS))
    parser.add_argument("--testbench", type=Path, help="source of the bench (default tests/ctrl/BENCH.sv)")
    parser.add_argument("--out", type=Path, help="build folder (default $SIGNOFF_DIR or build/sar)")
    parser.add_argument("--strict", action="store_true", help="exit 1 unless the judged figure is 0")
    args = parser.parse_args()

    names = COUNTS[args.bench]
    testbench = args.testbench or ROOT / f"tests/ctrl/{args.bench}.sv"
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/sar")
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{args.bench}.vvp"

    # Build
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", args.bench,
                            str(ROOT / "rtl/mt_ctrl.sv"), str(testbench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        sys.stdout.write(built.stdout + built.stderr)
        print(f"error: iverilog could not build {args.bench}")
        return 1

    # Run
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    log = run.stdout + run.stderr

    # Figures are passed on only from a whole run, so a broken one gives none.
    for line in log.splitlines():
        if not figure_line(line, names):
            print(line)
    if run.returncode != 0:
        print(f"error: vvp exited with {run.returncode}")
        return 1
    try:
        counts = read_counts(log, names)
    except ValueError as error:
        print(f"error: {args.bench}: {error}")
        return 1
    for name in names:
        print(f"{name} = {counts[name]}")

    return 1 if args.strict and counts[names[0]] != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
