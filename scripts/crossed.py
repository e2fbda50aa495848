#!/usr/bin/env python3
# ============================================================================
# crossed.py - channel benches at the crossed corners
# ============================================================================
"""Run every bench of the channel once at each crossed corner.

Each corner of scripts/crossed.toml that is not a corner of the locked limits
gets one ``signoff sim`` of all benches. The verdict on each row of the
specification is the one that signoff sim prints, copied into
doc/crossed/STAGE.csv with the worst value and where it occurs. The figures of
the project's own rows are copied as printed, one line a run. A corner whose
run stops is written as such.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CONFIG  = "scripts/crossed.toml"
LOCKED  = "signoff/channel.limits.toml"
CHANNEL = "signoff/channel.inc"

ROW_LINE    = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the (\w+))?: (.*)$")
FIGURE_LINE = re.compile(r"^(\S+) (\S+)(?: \S+)*: (.*)$")


# ---------------------------------------------------------------- configuration
def crossed_corners():
    locked = tomllib.loads((ROOT / LOCKED).read_text())
    crossed = tomllib.loads((ROOT / CONFIG).read_text())
    names = {corner["name"] for corner in locked["corner"]}
    return [corner for corner in crossed["corner"] if corner["name"] not in names]


# The overload record runs for about half an hour at tt and no row reads it,
# so the crossed runs leave it out.
SKIPPED = ("model", "model_records", "overload")


def bench_names():
    channel = tomllib.loads((ROOT / CHANNEL).read_text())
    return [bench["name"] for bench in channel["bench"] if bench["name"] not in SKIPPED]


def describe(corner):
    parts = [f"{corner['process']} MOS", f"{corner['vdd']} V", f"{corner['temp']} C"]
    for key in ("hbt", "res", "cap"):
        parts.append(f"{key} {corner.get(key, 'typ')}")
    return ", ".join(parts)


# ---------------------------------------------------------------- runs
def run_corner(corner, benches, stage, cores, schematic):
    out = ROOT / "build" / "crossed" / stage / corner["name"]
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner["name"],
               "--out", str(out.relative_to(ROOT)), "-j", str(cores)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent).mkdir(parents=True, exist_ok=True)
    (out.parent / f"{corner['name']}.log").write_text(f"exit {result.returncode}\n" + result.stdout + result.stderr)
    return result


def rows_of(text, corner, benches):
    """Rows judged by signoff sim, then the figures of benches that no row judges."""
    rows = []
    judged = set()
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, verdict, netlist, rest = match.groups()
            value, _, where = rest.partition(f" at {corner}")
            where = (corner + where).strip() if where else ""
            rows.append([corner, name, verdict, netlist or "", value.strip(), where])
            judged.add(name)
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in benches or match.group(2) != corner:
            continue
        bench = match.group(1)
        for pair in match.group(3).split(", "):
            figure, _, value = pair.partition("=")
            if f"{bench}.{figure}" in UNJUDGED:
                rows.append([corner, f"{bench}.{figure}", "printed", "", value, line.split(":")[0]])
    return rows


# figures of the project's own rows, which scripts/crossed.toml leaves out
UNJUDGED = {"vce_noiref.vce_noiref_v", "bias_loop.pm_deg", "ac.peak_db", "ac.dip_db",
            "startup.final_ua", "startup.zt_step_dbohm"}


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", help="name of the table, such as before, after or extracted")
    parser.add_argument("-j", "--cores", type=int, default=8)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic of a drawn cell instead of its layout")
    parser.add_argument("--bench", action="append",
                        help="run only this bench (repeatable); the default is every bench")
    parser.add_argument("--from-logs", action="store_true",
                        help="read the logs of an earlier run of the stage instead of running")
    args = parser.parse_args()

    benches = bench_names()
    if args.bench:
        unknown = sorted(set(args.bench) - set(benches))
        if unknown:
            parser.error(f"no bench named {', '.join(unknown)}")
        benches = [bench for bench in benches if bench in args.bench]
    table = []
    failed = 0
    for corner in crossed_corners():
        print(f"crossed: {corner['name']} ({describe(corner)})", flush=True)
        if args.from_logs:
            log = ROOT / "build" / "crossed" / args.stage / f"{corner['name']}.log"
            first, _, text = log.read_text().partition("\n")
            code = int(first.split()[1]) if first.startswith("exit ") else 0
            text = text if first.startswith("exit ") else first + "\n" + text
        else:
            result = run_corner(corner, benches, args.stage, args.cores, args.schematic)
            text, code = result.stdout + result.stderr, result.returncode
        rows = rows_of(text, corner["name"], benches)
        # signoff sim ends every finished run with this line, and exits 1
        # when a row is missed
        if code not in (0, 1) or not rows or "Not a sign-off." not in text:
            tail = text.strip().splitlines()[-1:] or ["no output"]
            rows.append([corner["name"], "run", "stopped", "", f"exit {code}", tail[0]])
            failed += 1
        table.extend(rows)
        for row in rows:
            print("   ", "  ".join(row[1:]))

    path = ROOT / "doc" / "crossed" / f"{args.stage}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["Corner", "Row", "Result", "Netlist", "Worst", "Where"])
        writer.writerows(table)
    print(f"crossed: wrote {path.relative_to(ROOT)}, {failed} corner runs stopped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
