# =============================================================================
# ramp.py  ramp code error against the ideal quantiser
# =============================================================================

import argparse
import sys

import numpy as np

from measure.record import RecordError, clock_edge, crossings, midlevel, read_columns
from measure.replay import with_logic

BITS = 8
FULL_SCALE = 0.4
CODES = 2 ** BITS

# CODE is registered on the fifth CLKD edge after the stage 1 sample: the
# first captures d1 and four more align and sum the digits.
LATENCY_EDGES = 4

COLUMNS = ["time", "clk", "vin", "ph1e", "clkd", "code"]


def ideal_code(vin):
    """Ideal quantiser, floor(128 (vin / 0.4 V + 1)) clipped to the codes."""
    code = np.floor(CODES / 2 * (np.asarray(vin, dtype=float) / FULL_SCALE + 1.0))
    return np.clip(code, 0, CODES - 1).astype(int)


def sample_codes(columns, first_clock, count):
    """Input at each sampling instant of the ramp and the code it produced.
    The ramp's first sample is the first fall of PH1E after rising CLK edge
    number first_clock, counted from zero."""
    time = columns["time"]
    start = clock_edge(columns, first_clock)
    sample_times = crossings(time, columns["ph1e"], midlevel(columns["ph1e"]), rising=False)
    sample_times = sample_times[sample_times >= start][:count]
    if len(sample_times) < count:
        raise RecordError(f"{len(sample_times)} sampling instants after {start:g} s, {count} wanted")

    edges = crossings(time, columns["clkd"], midlevel(columns["clkd"]), rising=True)
    vin = np.interp(sample_times, time, columns["vin"])
    codes = []
    for instant in sample_times:
        following = edges[edges > instant]
        if len(following) < LATENCY_EDGES + 2:
            raise RecordError(f"record ends before the code of the sample at {instant:g} s")
        read_at = 0.5 * (following[LATENCY_EDGES] + following[LATENCY_EDGES + 1])
        codes.append(float(np.interp(read_at, time, columns["code"])))

    codes = np.array(codes)
    if np.any(np.abs(codes - np.round(codes)) > 0.01) or np.any(codes < 0) or np.any(codes > CODES - 1):
        raise RecordError("code column holds values that are not codes")
    return sample_times, vin, np.round(codes).astype(int)


def ramp_error(vin, codes):
    """Largest code error in LSB and the per-sample errors."""
    errors = codes - ideal_code(vin)
    return int(np.max(np.abs(errors))), errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ramp code error against the ideal quantiser")
    parser.add_argument("record", help="wrdata file with time, clk, vin, ph1e, clkd and code")
    parser.add_argument("--decisions",
                        help="decisions record; the code column then comes from adc_logic run on it")
    parser.add_argument("--first-clock", type=int, required=True,
                        help="rising CLK edge, from zero, after which the ramp's first sample falls")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--codes-out", help="write instant, input, code and ideal code here")
    args = parser.parse_args(argv)

    try:
        if args.decisions:
            columns = with_logic(args.record, COLUMNS, args.decisions)
        else:
            columns = read_columns(args.record, COLUMNS)
        instants, vin, codes = sample_codes(columns, args.first_clock, args.samples)
    except RecordError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    worst, errors = ramp_error(vin, codes)
    if args.codes_out:
        table = np.column_stack([instants, vin, codes, ideal_code(vin)])
        np.savetxt(args.codes_out, table, fmt=["%.6e", "%.6f", "%d", "%d"],
                   header="instant_s vin_v code ideal_code")

    print(f"max_error_lsb = {worst}")
    print(f"code_min = {int(codes.min())}")
    print(f"code_max = {int(codes.max())}")
    print(f"mean_error_lsb = {float(np.mean(errors)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
