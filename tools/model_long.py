#!/usr/bin/env python3
"""The model bench over a long record at every corner, one corner after the other."""
import argparse
import os
import pathlib
import subprocess
import sys

from ikagain import decks

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

COLUMNS = [
    ("transistor_settle_ns", "transistor settling (ns)", ".2f"),
    ("settle_ns", "model settling (ns)", ".2f"),
    ("settle_error_pct", "difference (%)", ".2f"),
    ("thd_dbc", "THD (dBc)", ".2f"),
    ("distortion_dbc", "distortion without noise (dBc)", ".1f"),
    ("sndr_db", "SNDR (dB)", ".2f"),
    ("total_input_uv", "input noise (uVrms)", ".1f"),
    ("gm_ms", "gm (mS)", ".3f"),
    ("beta", "beta", ".4f"),
    ("load_pf", "load (pF)", ".3f"),
    ("slew_rise_v_per_us", "slew rate (V/us)", ".1f"),
    ("doublet_pole_mhz", "doublet pole (MHz)", ".0f"),
    ("doublet_zero_mhz", "doublet zero (MHz)", ".0f"),
    ("min_gain_db", "lowest gain (dB)", ".2f"),
]


def run_corner(corner, folder, samples):
    out = folder / corner
    environ = dict(os.environ, MODEL_SAMPLES=str(samples))
    command = ["signoff", "sim", "signoff/ikagain.toml", "model", "--corner", corner, "--samples", "0",
               "--out", str(out)]
    done = subprocess.run(command, capture_output=True, text=True, env=environ)
    (folder / f"{corner}.log").write_text(done.stdout + done.stderr)
    log = out / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        return None
    return decks.figures(log.read_text(errors="replace"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/model_long.py")
    parser.add_argument("--out", default="build/model_long")
    parser.add_argument("--samples", type=int, default=65536)
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    failures = 0
    for corner in args.corner or CORNERS:
        figures = run_corner(corner, folder, args.samples)
        missing = [name for name, _, _ in COLUMNS if not figures or name not in figures]
        if missing or figures.get("samples") != args.samples:
            failures += 1
            print(f"model_long: {corner} gave no {', '.join(missing) or 'samples'}, see {folder / corner}.log",
                  file=sys.stderr)
            lines.append(f"| {corner} | " + " | ".join("not measured" for _ in COLUMNS) + " |")
            continue
        lines.append(f"| {corner} | " + " | ".join(format(figures[name], spec) for name, _, spec in COLUMNS) + " |")
        print(f"model_long: {corner} done", file=sys.stderr)

    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table, end="")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
