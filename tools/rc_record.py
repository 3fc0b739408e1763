#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rc_record.py           drawn blocks with wire resistance, against C only
# ----------------------------------------------------------------------------
"""Extract each drawn block with wire resistance (Magic's extresist), run the
channel's tone testbench at tt and its noise testbench at ss and 85 C once
with the capacitance-only extraction of sign-off and once with the resistance
netlists, and keep both side by side in a record.
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sweep_record import RecordError, commit, run_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# Largest change that the wiring may cause, and the largest systematic offset
GAIN_LIMIT_DB = 0.1
NOISE_LIMIT_NV = 0.2
OFFSET_LIMIT_MV = 0.2
GAIN_CODES = 5

# Each run: label, bench, signoff sim arguments
RUNS = [
    ("tone_tt", "tone", ["--corner", "tt", "--samples", "0"]),
    ("noise_ss_85", "noise", ["--corner", "ss", "--at", "temp=85", "--at", "vos_in_mv=15", "--samples", "0"]),
]


# ----------------------------------------------------------------------------
# Extraction with resistance
# ----------------------------------------------------------------------------

def magic_script(gds, cell):
    """Magic commands that flatten CELL from GDS and extract it with resistance."""
    return "\n".join([
        "crashbackups stop",
        "drc off",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        f"flatten {cell}_rc",
        f"load {cell}_rc",
        "select top cell",
        "extract do local",
        "extract do aliases",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        "ext2spice extresist on",
        f"ext2spice -o {cell}_rc.spice",
        "quit -noprompt",
    ]) + "\n"


def subckt_ports(text, cell):
    """Port names of .subckt CELL, with continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise RecordError(f"no .subckt {cell}")


def rename_subckt(text, old, new, ports):
    """The extracted netlist as .subckt NEW with the schematic's port order."""
    found = subckt_ports(text, old)
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise RecordError(f"ports differ from the schematic: missing {missing}, extra {extra}")
    lines = text.splitlines()
    out = []
    skipping = False
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == old:
            out.append(f".subckt {new} " + " ".join(ports))
            skipping = True
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        out.append(line)
    body = "\n".join(out)
    resistors = sum(1 for line in out if re.match(r"^R\S*\s", line))
    if resistors == 0:
        raise RecordError("the netlist holds no wire resistance")
    return body + "\n", resistors


def extract(cell, gds, schematic, folder):
    """Run Magic on one drawn block and write folder/CELL.spice."""
    folder.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise RecordError(f"no layout at {gds}")
    if not schematic.is_file():
        raise RecordError(f"no schematic netlist at {schematic}")
    script = folder / f"{cell}_rc.tcl"
    script.write_text(magic_script(gds.resolve(), cell))
    rc = os.path.expandvars(MAGICRC.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")))
    with open(folder / f"{cell}_rc.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script.name],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    raw = folder / f"{cell}_rc.spice"
    if result.returncode != 0 or not raw.is_file():
        raise RecordError(f"Magic failed on {cell}, see {folder / (cell + '_rc.log')}")
    ports = subckt_ports(schematic.read_text(), cell)
    text, resistors = rename_subckt(raw.read_text(), f"{cell}_rc", cell, ports)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    (folder / f"{cell}_kit_heads.spice").write_text(kit_heads(text))
    return netlist, resistors


def kit_heads(text):
    """The netlist with the contact resistance of each poly resistor's heads at 1 mOhm.

    The kit's res_high_po model holds an end resistance for its heads, and
    Magic adds the heads' poly contacts again, as the one wire resistor that
    joins each resistor terminal to the rest of its net. A block with no
    poly resistor comes back unchanged.
    """
    terminals = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and any("res_high_po" in word for word in words):
            nodes = [word for word in words[1:] if "=" not in word]
            terminals.update(nodes[:2])
    found = {terminal: 0 for terminal in terminals}
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and re.match(r"^R\S*$", words[0]) and len(words) >= 4:
            touched = [node for node in words[1:3] if node in found]
            if touched:
                for node in touched:
                    found[node] += 1
                line = f"{words[0]} {words[1]} {words[2]} 0.001"
        out.append(line)
    odd = sorted(node for node, count in found.items() if count != 1 and "." in node)
    if odd:
        raise RecordError(f"resistor terminals without exactly one contact resistor: {odd[:3]}")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Configuration with the resistance netlists
# ----------------------------------------------------------------------------

def rc_config(base_text, netlists, base_path="signoff/mastertrim.toml"):
    """The base configuration with extracted = "path" on each drawn cell's table."""
    try:
        config = tomllib.loads(base_text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{base_path}: {error}") from None
    cells = {cell.get("name"): cell for cell in config.get("cell", [])}
    for name in netlists:
        if name not in cells or "layout" not in cells[name]:
            raise RecordError(f"{base_path} has no [[cell]] with a layout for {name}")
        if "extracted" in cells[name]:
            raise RecordError(f"{base_path} already sets extracted for {name}")

    lines = base_text.splitlines()
    out = []
    in_cell = False
    for line in lines:
        out.append(line)
        stripped = line.strip()
        if stripped.startswith("["):
            in_cell = stripped == "[[cell]]"
            continue
        match = re.match(r'name\s*=\s*"([^"]+)"', stripped)
        if in_cell and match and match.group(1) in netlists:
            out.append(f'extracted  = "{netlists[match.group(1)]}"')
            in_cell = False
    text = "\n".join(out) + "\n"

    check = {cell.get("name"): cell for cell in tomllib.loads(text).get("cell", [])}
    for name, path in netlists.items():
        if check[name].get("extracted") != str(path):
            raise RecordError(f"extracted was not set for {name}")
    return text


# ----------------------------------------------------------------------------
# Runs and the record
# ----------------------------------------------------------------------------

def run_folder(out):
    """The one run folder that a signoff sim call left under out/spec/BENCH."""
    folders = sorted(path for path in out.glob("spec/*/*") if path.is_dir())
    if len(folders) != 1:
        raise RecordError(f"{out}: expected one run, found {len(folders)}")
    return folders[0]


def simulate(config, bench, arguments, out):
    command = ["signoff", "sim", str(config), bench, "-j", "1", "--out", str(out)] + arguments
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.log").write_text(result.stdout + result.stderr)
    return command, result.returncode


def single(figures, name, where):
    values = figures.get(name)
    if not values:
        raise RecordError(f"{where}: no {name}")
    if len(values) != 1:
        raise RecordError(f"{where}: {name} printed {len(values)} times")
    return values[0]


def collect(folders):
    """The record's figures from the tone and noise runs of one netlist set."""
    tone = run_figures(folders["tone_tt"])
    noise = run_figures(folders["noise_ss_85"])
    figures = {}
    for code in range(GAIN_CODES):
        figures[f"gain_g{code}_db"] = single(tone, f"gain_g{code}_db", "tone at tt")
    figures["vn_1mhz_nv"] = single(noise, "vn_1mhz_nv", "noise at ss, 85 C")
    figures["out_offset_mv"] = single(tone, "out_offset_mv", "tone at tt")
    figures["idd_ua"] = single(tone, "idd_ua", "tone at tt")
    figures["out_cm_v"] = single(tone, "out_cm_v", "tone at tt")
    return figures


ROWS = [(f"gain_g{code}_db", f"gain, code {code}", "dB", "diff", GAIN_LIMIT_DB) for code in range(GAIN_CODES)] + [
    ("vn_1mhz_nv", "noise at 1 MHz, ss, 85 C", "nV/rtHz", "diff", NOISE_LIMIT_NV),
    ("out_offset_mv", "systematic output offset", "mV", "value", OFFSET_LIMIT_MV),
    ("idd_ua", "supply current", "uA", None, None),
    ("out_cm_v", "output common mode", "V", None, None),
]


def judge(c_only, with_r):
    """Rows of the table: figure, C only, with R, difference, limit, verdict."""
    rows = []
    missed = []
    for key, label, unit, kind, limit in ROWS:
        c_value = c_only[key]
        r_value = with_r[key]
        difference = r_value - c_value
        if kind == "diff":
            verdict = "met" if abs(difference) <= limit else "missed"
            bound = f"|diff| <= {limit:g}"
        elif kind == "value":
            verdict = "met" if abs(r_value) < limit else "missed"
            bound = f"|R| < {limit:g}"
        else:
            verdict, bound = "", ""
        if verdict == "missed":
            missed.append(label)
        rows.append((f"{label} ({unit})", c_value, r_value, difference, bound, verdict))
    return rows, missed


def table(rows, heads_rows):
    """One set's table: the extraction as Magic gives it, then with the heads once."""
    width = max(len(row[0]) for row in rows)
    lines = [f"{'figure':<{width}}  {'C only':>10}  {'with R':>10}  {'diff':>9}  {'verdict':<7}  "
             f"{'heads once':>10}  {'diff':>9}  {'verdict':<7}  limit"]
    for row, heads in zip(rows, heads_rows):
        name, c_value, r_value, difference, bound, verdict = row
        line = (f"{name:<{width}}  {c_value:>10.4f}  {r_value:>10.4f}  {difference:>+9.4f}  {verdict:<7}  "
                f"{heads[2]:>10.4f}  {heads[3]:>+9.4f}  {heads[5]:<7}  {bound}")
        lines.append(line.rstrip())
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", action="append", required=True, help="a drawn block")
    parser.add_argument("--config", type=Path, default=Path("signoff/mastertrim.toml"))
    parser.add_argument("--work", type=Path, default=Path("build/rc_record"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    revision = commit()
    lines = [f"# Generated by tools/rc_record.py (make rc-record); do not edit.",
             f"# commit {revision}, {datetime.date.today().isoformat()}"]
    try:
        netlists = {}
        lines.append("")
        lines.append("# extraction with resistance (Magic: extract do resistance, extract all, "
                     "ext2sim, extresist all, ext2spice extresist on)")
        for block in args.block:
            netlist, resistors = extract(block, ROOT / f"build/layout/{block}.gds",
                                         ROOT / f"build/lvs/{block}.spice", ROOT / args.work / block)
            netlists[block] = netlist.relative_to(ROOT)
            lines.append(f"#   {block}: {resistors} wire resistors in {netlists[block]}")

        base = (ROOT / args.config).read_text()
        heads_netlists = {block: path.with_name(f"{block}_kit_heads.spice") for block, path in netlists.items()}

        # each drawn block alone with resistance, then all of them together
        sets = [(block, [block]) for block in args.block]
        if len(args.block) > 1:
            sets.append(("all", list(args.block)))
        configs = [("c", args.config)]
        for name, blocks in sets:
            for variant, paths in (("rc", netlists), ("heads", heads_netlists)):
                config = args.work / f"mastertrim_{variant}_{name}.toml"
                (ROOT / config).write_text(rc_config(base, {block: paths[block] for block in blocks},
                                                     str(args.config)))
                configs.append((f"{variant}_{name}", config))

        calls = []
        for label, config_path in configs:
            for run, bench, arguments in RUNS:
                calls.append((label, run, config_path, bench, arguments, args.work / label / run))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda call: simulate(call[2], call[3], call[4], call[5]), calls))

        # A run whose figures miss a row of the configuration exits 1 and
        # still prints them, so the record reads the figures, not the status.
        folders = {label: {} for label, _ in configs}
        lines.append("")
        for call, (command, status) in zip(calls, results):
            lines.append(f"# {' '.join(command)}: exit status {status}")
            folders[call[0]][call[1]] = run_folder(ROOT / call[5])
        figures = {label: collect(runs) for label, runs in folders.items()}
    except RecordError as error:
        lines += ["", f"failed: {error}"]
        (ROOT / args.out).write_text("\n".join(lines) + "\n")
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines += ["", "# Tone at tt and noise at ss, 85 C. The offset is v(outp) - v(outn) with no",
              "# input offset, the DAC off and the servo held. 'with R' is Magic's extraction",
              "# with resistance as it comes. 'heads once' sets the poly contacts of each",
              "# resistor head to 1 mOhm, because the kit's res_high_po model already holds",
              "# the heads' end resistance (rhead), contacts included, so Magic's contact",
              "# resistors count it twice. The record is met when 'heads once' is met."]
    missed = []
    for name, blocks in sets:
        rows, _ = judge(figures["c"], figures[f"rc_{name}"])
        heads_rows, heads_missed = judge(figures["c"], figures[f"heads_{name}"])
        heading = ("# every drawn block with resistance" if name == "all"
                   else f"# {name} with resistance, the other drawn blocks capacitance only")
        lines += ["", heading]
        lines += table(rows, heads_rows)
        missed += [f"{name}: {label}" for label in heads_missed]
    (ROOT / args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if missed:
        print(f"error: missed {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
