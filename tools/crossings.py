#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py           short benches at the crossed corners
# ----------------------------------------------------------------------------
"""Each block's shortest bench at the crossed corners, through `signoff sim`.

The table keeps the lines that signoff printed; nothing here judges a figure.
"""
import argparse
import pathlib
import subprocess
import sys
import time

CROSSINGS = [
    ("ss, 1.62 V, 85 C", ["--corner", "ss", "--at", "temp=85"]),
    ("ff, 1.98 V, -40 C", ["--corner", "ff", "--at", "temp=-40"]),
    ("ff, 1.62 V, 85 C", ["--corner", "ff", "--at", "vdd=1.62"]),
    ("ss, 1.98 V, -40 C", ["--corner", "ss", "--at", "vdd=1.98"]),
    ("tt, res high, cap low", ["--corner", "tt_rh_cl"]),
    ("tt, res low, cap high", ["--corner", "tt_rl_ch"]),
]

BENCHES = [
    ("mt_bias", "startup", []),
    ("mt_vga, channel", "ac", []),
    ("mt_vga, headroom", "im3", ["--at", "vcm_in=0.9", "--at", "vos_in_mv=15"]),
    ("mt_dac", "trim_range", []),
    ("mt_ota, mt_cmfb, servo", "loops", []),
    ("mt_comp", "comparator", ["--samples", "30"]),
]

# The input common mode and the trimmed offset at the ends of their ranges,
# at the low supply and both temperature ends of each corner. One call of
# signoff sim holds the eight combinations of a corner.
INPUT_ENDS = ["--at", "vdd=1.62", "--at", "temp=-40,85",
              "--at", "vcm_in=0.85,0.95", "--at", "vos_in_mv=25,-25"]

INPUT_CROSSINGS = [
    ("%s, 1.62 V, input ends" % corner, ["--corner", corner] + INPUT_ENDS)
    for corner in ("tt", "ss", "ff")
]

INPUT_BENCHES = [
    ("mt_vga, headroom", "im3", []),
]


def operating_point_notes(folder, bench):
    """Count the fallbacks that ngspice logged while finding operating points."""
    counts = {"gmin stepping": 0, "source stepping": 0, "transient op": 0}
    for log in folder.glob("spec/%s/*/run.log" % bench):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("Note: Starting dynamic gmin") or line.startswith("Note: Starting true gmin"):
                counts["gmin stepping"] += 1
            elif line.startswith("Note: Starting source stepping"):
                counts["source stepping"] += 1
            elif line.startswith("Note: Transient op started"):
                counts["transient op"] += 1
    return ", ".join("%s %d" % item for item in counts.items())


def run_one(config, bench, arguments, jobs, folder, log_path):
    command = ["signoff", "sim", config, bench, "-j", str(jobs), "--out", str(folder)] + arguments
    started = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    figures = [line for line in lines if line.startswith(bench + " ")]
    rows = [line for line in lines if line.startswith("row ")]
    # signoff sim exits 1 when a row is missed, which the rows below show; only
    # a run that printed no figure line counts as a failed run here.
    if not figures:
        status = "no figure (exit %d, see %s)" % (result.returncode, log_path.name)
    else:
        status = ""
    return {
        "command": " ".join(command),
        "figures": figures,
        "rows": rows,
        "status": status,
        "seconds": time.time() - started,
        "op_notes": operating_point_notes(folder, bench),
    }


def cell(text):
    return text.replace("|", "/")


def point_name(bench, arguments):
    values = [a.replace("=", "").replace(",", "_") for a in arguments[1::2]]
    return "%s_%s" % (bench, "_".join(values))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/mastertrim_crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--only", nargs="*", help="bench names to run")
    parser.add_argument("--sets", nargs="*", choices=["corners", "inputs"],
                        default=["corners", "inputs"],
                        help="the corner crossings, the input ends, or both")
    parser.add_argument("-j", "--jobs", type=int, default=1,
                        help="cores that each call of signoff sim may use")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("-j needs at least one core")

    out = pathlib.Path(args.out)
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)

    plan = []
    if "corners" in args.sets:
        plan += [(c, b) for c in CROSSINGS for b in BENCHES]
    if "inputs" in args.sets:
        plan += [(c, b) for c in INPUT_CROSSINGS for b in INPUT_BENCHES]

    table = ["| crossing | block | command | figures | rows | operating points | seconds |",
             "|---|---|---|---|---|---|---|"]
    failed = 0
    for (crossing, corner_arguments), (block, bench, extra) in plan:
        if args.only and bench not in args.only:
            continue
        name = point_name(bench, corner_arguments)
        result = run_one(args.config, bench, corner_arguments + extra, args.jobs,
                         out / "runs" / name, logs / (name + ".log"))
        if result["status"]:
            failed += 1
        missed = [row for row in result["rows"] if ", missed" in row]
        figures = "<br>".join(cell(f) for f in result["figures"]) or result["status"]
        rows = "<br>".join(cell(r) for r in result["rows"])
        table.append("| %s | %s | `%s` | %s | %s | %s | %.0f |" % (
            crossing, block, result["command"], figures, rows, result["op_notes"],
            result["seconds"]))
        print("%-30s %-12s %s%s" % (crossing, bench,
                                    "MISSED " if missed else "",
                                    result["status"] or "done"), flush=True)

    (out / "table.md").write_text("\n".join(table) + "\n")
    print("table in %s" % (out / "table.md"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
