# =============================================================================
# residue.py  stage residue error against the ideal transfer
# =============================================================================

import argparse
import sys

import numpy as np

from measure.record import RecordError, clock_edge, crossings, midlevel, read_columns

COLUMNS = ["time", "clk", "ph1e", "ph2", "vin", "res", "dh", "dl", "vref"]
DRIVE_COLUMNS = ["drive_p", "drive_n"]
FULL_SCALE_PP = 0.8


def amplification_rises(columns, first_clock, count, delay):
    """The first `count` rises of the amplifying phase after rising CLK edge
    first_clock, each of which is read `delay` later, within the record."""
    rises = crossings(columns["time"], columns["ph2"], midlevel(columns["ph2"]), rising=True)
    rises = rises[rises > clock_edge(columns, first_clock)][:count]
    if len(rises) < count:
        raise RecordError(f"{len(rises)} amplification phases in the window, {count} wanted")
    if rises[-1] + delay > columns["time"][-1]:
        raise RecordError("record ends before the last measuring instant")
    return rises


def residue_errors(columns, first_clock, count, delay):
    """Residue error, in volts, `delay` after each rise of the amplifying
    phase, against 2 x - D Vr with the stage's own decisions and the
    reference it sees. The first level is the one amplified after rising
    CLK edge number first_clock, counted from zero."""
    time = columns["time"]
    rises = amplification_rises(columns, first_clock, count, delay)
    samples = crossings(time, columns["ph1e"], midlevel(columns["ph1e"]), rising=False)

    # Decisions are judged against the full-swing phase, so a record whose
    # DH never rises still reads as low.
    logic_mid = midlevel(columns["ph2"])
    inputs, errors = [], []
    for rise in rises:
        taken = samples[samples < rise]
        if len(taken) == 0:
            raise RecordError(f"no sampling instant before the amplification at {rise:g} s")
        at = rise + delay
        x = float(np.interp(taken[-1], time, columns["vin"]))
        level = int(np.interp(at, time, columns["dh"]) > logic_mid) + int(np.interp(at, time, columns["dl"]) > logic_mid) - 1
        ideal = 2.0 * x - level * float(np.interp(at, time, columns["vref"]))
        inputs.append(x)
        errors.append(float(np.interp(at, time, columns["res"])) - ideal)
    return np.array(inputs), np.array(errors)


def gate_drives(columns, first_clock, count, delay):
    """Least gate drive of the two flip switches, in volts, at each reading
    instant of residue_errors."""
    at = amplification_rises(columns, first_clock, count, delay) + delay
    drives = np.minimum(columns["drive_p"], columns["drive_n"])
    return np.interp(at, columns["time"], drives)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage residue error")
    parser.add_argument("record")
    parser.add_argument("--first-clock", type=int, required=True,
                        help="rising CLK edge, from zero, after which the first level is sampled")
    parser.add_argument("--levels", type=int, required=True)
    parser.add_argument("--delay", type=float, default=45e-9, help="s after the amplifying phase rises")
    parser.add_argument("--drive", action="store_true", help="also read the flip switches' gate drive")
    args = parser.parse_args(argv)

    try:
        columns = read_columns(args.record, COLUMNS + (DRIVE_COLUMNS if args.drive else []))
        inputs, errors = residue_errors(columns, args.first_clock, args.levels, args.delay)
        drives = gate_drives(columns, args.first_clock, args.levels, args.delay) if args.drive else None
    except RecordError as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1

    worst = int(np.argmax(np.abs(errors)))
    print(f"error_pct_fs = {100 * abs(errors[worst]) / FULL_SCALE_PP:.4f}")
    print(f"worst_input_v = {inputs[worst]:.4f}")
    if drives is not None:
        print(f"flip_drive_min_v = {np.min(drives):.4f}")
    for index, (x, error) in enumerate(zip(inputs, errors)):
        drive = f"  flip drive {drives[index]:.3f} V" if drives is not None else ""
        print(f"  input {x:+.4f} V  error {1e3 * error:+.3f} mV{drive}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
