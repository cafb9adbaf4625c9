#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges that no corner covers."""
import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib

CROSSINGS = [
    {"name": "ff_low_supply", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "case": "ff devices at 1.62 V and 85 C"},
    {"name": "ss_high_supply", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high",
     "case": "ss devices at 1.98 V and -40 C"},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low",
     "case": "ss devices at 1.62 V and 85 C, resistors and capacitors low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high",
     "case": "ff devices at 1.98 V and 85 C, resistors and capacitors high"},
    {"name": "sf_low_supply", "process": "sf", "vdd": 1.62, "temp": 85,
     "case": "sf devices at 1.62 V and 85 C"},
    {"name": "fs_low_supply", "process": "fs", "vdd": 1.62, "temp": 85,
     "case": "fs devices at 1.62 V and 85 C"},
    {"name": "sf_cold", "process": "sf", "vdd": 1.62, "temp": -40, "benches": ["por"],
     "case": "sf devices at 1.62 V and -40 C"},
    {"name": "fs_cold", "process": "fs", "vdd": 1.62, "temp": -40, "benches": ["por"],
     "case": "fs devices at 1.62 V and -40 C"},
]

# Keys of a crossing that are not corner settings
NOT_CORNER = ("case", "benches")

# block, and the bench that stands for it
BENCHES = [
    ("ota_core", "open_loop"),
    ("ota_core", "booster_loop"),
    ("ota_core", "gain_swing"),
    ("bias_hs", "startup"),
    ("cmfb_sc", "cm_loop"),
    ("tgate, clock_driver and the stage", "settling"),
    ("por", "por"),
]


def write_config(folder):
    """A configuration over the project's own, with the crossings as corners, kept out of signoff/."""
    lines = ['include = "signoff/ikagain.toml"', ""]
    for corner in CROSSINGS:
        lines.append("[[corner]]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner.items() if key not in NOT_CORNER]
        lines.append("")
    path = folder / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def crossings_of(bench):
    """The crossings that a bench runs at; a threshold detector also runs at the cold skewed corners."""
    return [corner for corner in CROSSINGS if bench in corner.get("benches", [bench])]


def rows_of(bench):
    """Binding single-run rows that a bench's figures answer: the specification's, then the project's own."""
    rows = []
    for path in ("signoff/ikagain.limits.toml", "signoff/ikagain.toml"):
        rows += tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    return [row for row in rows
            if row["figure"].split(".")[0] == bench and not row.get("stretch") and not row.get("samples")
            and not row.get("corners")]


def run_bench(config, bench, folder, cores):
    corners = ",".join(corner["name"] for corner in crossings_of(bench))
    out = folder / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corners, "--samples", "0",
               "-j", str(cores), "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    values = {}
    table = out / "spec" / "values.csv"
    if table.exists():
        with open(table) as handle:
            for record in csv.DictReader(handle):
                values.setdefault((record["row"], record["where"].split()[0]), []).append(float(record["value"]))
    return values


def verdict(row, values):
    """A row with an at key has several values at one crossing, and each of them must hold."""
    if not values:
        return "not measured"
    low, high = row.get("min"), row.get("max")
    met = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    return "met" if met else "missed"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/crossings.py")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", dest="cores", type=int, default=3)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)

    lines = ["| block | bench | case | figure | value | limit | verdict |", "|---|---|---|---|---|---|---|"]
    failures = 0
    for block, bench in BENCHES:
        if args.bench and bench not in args.bench:
            continue
        rows = rows_of(bench)
        if not rows:
            print(f"crossings: no single-run row of the specification reads bench {bench}", file=sys.stderr)
            return 1
        values = run_bench(config, bench, folder, args.cores)
        for corner in crossings_of(bench):
            for row in rows:
                found = values.get((row["name"], corner["name"]), [])
                word = verdict(row, found)
                failures += word != "met"
                limit = " ".join(f"{sign} {row[key]:g}" for key, sign in (("min", ">="), ("max", "<=")) if key in row)
                shown = " to ".join(f"{value:.4g}" for value in sorted({min(found), max(found)})) if found else ""
                lines.append(f"| {block} | {bench} | {corner['case']} | {row['figure']} | {shown} "
                             f"| {limit} {row.get('unit', '')} | {word} |")
        print(f"crossings: {bench} done, log in {folder / (bench + '.log')}", file=sys.stderr)

    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table, end="")
    print(f"{failures} of {len(lines) - 2} cases missed or not measured")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
