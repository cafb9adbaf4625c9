"""Figures of the settling, stage and gain_swing benches, printed as 'name = number'."""
import argparse
import os
import sys

import numpy as np

from ikagain import measure


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def settling(args):
    names = ["time", "v(phi2)", "v(outp)", "v(outn)"]
    time, column = measure.read_record(record_path(args.record), names, until=args.until)
    differential = column["v(outp)"] - column["v(outn)"]
    try:
        settle, final, _ = measure.settling_of_last_phase(time, column["v(phi2)"], differential)
    except measure.NotSettled as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"final_v = {final:.6f}")
    return 0


def stage(args):
    names = ["time", "v(phi1)", "v(phi2)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"]
    time, column = measure.read_record(record_path(args.record), names, until=args.until)
    inputs, outputs = measure.held_samples(
        time, column["v(phi2)"], column["v(outp)"] - column["v(outn)"],
        column["v(inp)"] - column["v(inn)"], column["v(phi1)"])
    inputs, outputs = inputs[args.skip:], outputs[args.skip:]
    gain, offset, inl = measure.staircase(inputs, outputs)
    print(f"gain = {gain:.5f}")
    print(f"output_offset_mv = {offset * 1e3:.3f}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"steps = {inputs.size}")
    return 0


def gain_swing(args):
    names = ["v-sweep", "v(vin)", "v(vout)"]
    vin, vout = [], []
    for record in args.record:
        _, column = measure.read_record(record_path(record), names)
        vin.append(column["v(vin)"])
        vout.append(column["v(vout)"])
    gain_db, where = measure.gain_against_swing(np.concatenate(vin), np.concatenate(vout), args.span)
    print(f"min_gain_db = {gain_db:.2f}")
    print(f"min_gain_at_v = {where:.3f}")
    return 0


def startup(args):
    names = ["time", "i(vmeter_ramp)", "i(vmeter_release)"]
    time, column = measure.read_record(record_path(args.record), names, until=args.until)
    times = []
    for name, event in (("i(vmeter_ramp)", args.ramp_end), ("i(vmeter_release)", args.release)):
        current = column[name]
        final = float(np.mean(current[time >= time[-1] - args.tail]))
        try:
            settle = measure.settling_time(time, current, event, final, tolerance=args.tolerance)
        except measure.NotSettled as error:
            print(f"startup: {name} {error}", file=sys.stderr)
            return 1
        times.append(settle)
        label = name[len("i(vmeter_"):-1]
        print(f"{label}_settle_ns = {settle * 1e9:.1f}")
        print(f"{label}_final_ua = {final * 1e6:.2f}")
    print(f"settle_ns = {max(times) * 1e9:.1f}")
    return 0


def wakeup(args):
    names = ["time", "v(pd)", "v(phi2)", "v(ready)", "v(outp_low)", "v(outn_low)",
             "v(outp_high)", "v(outn_high)"]
    time, column = measure.read_record(record_path(args.record), names, until=args.until)
    figures = []
    for copy in ("low", "high"):
        differential = column[f"v(outp_{copy})"] - column[f"v(outn_{copy})"]
        try:
            ready, settled = measure.wake_times(time, column["v(pd)"], column["v(ready)"],
                                                column["v(phi2)"], differential)
        except measure.NotSettled as error:
            print(f"wakeup: copy {copy}: {error}", file=sys.stderr)
            return 1
        print(f"settle_{copy}_us = {settled * 1e6:.3f}")
        figures += [ready, settled]
    print(f"ready_us = {ready * 1e6:.3f}")
    print(f"wake_us = {max(figures) * 1e6:.3f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ikagain.post")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("settling")
    command.add_argument("--record", default="settling.dat")
    command.add_argument("--until", type=float, required=True)
    command.set_defaults(run=settling)

    command = commands.add_parser("stage")
    command.add_argument("--record", default="stage.dat")
    command.add_argument("--until", type=float, required=True)
    command.add_argument("--skip", type=int, default=2)
    command.set_defaults(run=stage)

    command = commands.add_parser("gain_swing")
    command.add_argument("--record", nargs="+",
                         default=["gain_swing_low.dat", "gain_swing_middle.dat", "gain_swing_high.dat"])
    command.add_argument("--span", type=float, default=1.6)
    command.set_defaults(run=gain_swing)

    command = commands.add_parser("startup")
    command.add_argument("--record", default="startup.dat")
    command.add_argument("--until", type=float, required=True)
    command.add_argument("--ramp-end", type=float, required=True)
    command.add_argument("--release", type=float, required=True)
    command.add_argument("--tolerance", type=float, default=0.01)
    command.add_argument("--tail", type=float, default=200e-9)
    command.set_defaults(run=startup)

    command = commands.add_parser("wakeup")
    command.add_argument("--record", default="wakeup.dat")
    command.add_argument("--until", type=float, required=True)
    command.set_defaults(run=wakeup)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (measure.RecordError, ValueError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
