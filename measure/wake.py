# =============================================================================
# wake.py  wake-up time from power-down release to settled codes
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.ramp import ideal_code
from measure.record import RecordError, crossings, midlevel, read_columns
from measure.replay import with_logic

COLUMNS = ["time", "pd", "clkd", "code"]
SETTLED_CODES = 4
TOLERANCE_LSB = 1

# VALID comes through a dac_bridge with out_low = 0 V and out_high = 1 V.
VALID_THRESHOLD = 0.5
VALID_LEVEL_SLACK = 0.05


def codes_at_edges(columns, name="code"):
    """Each CLKD rising edge and the value of column `name` registered on it,
    read halfway to the next edge."""
    time = columns["time"]
    edges = crossings(time, columns["clkd"], midlevel(columns["clkd"]), rising=True)
    if len(edges) < SETTLED_CODES + 2:
        raise RecordError(f"{len(edges)} CLKD edges, too few to judge a wake-up")
    read_at = 0.5 * (edges[:-1] + edges[1:])
    codes = np.interp(read_at, time, columns[name])
    if np.any(np.abs(codes - np.round(codes)) > 0.01):
        raise RecordError(f"{name} column holds values that are not codes")
    return edges[:-1], np.round(codes).astype(int)


def wake_time(release, edges, codes):
    """Time from release to the first edge after which every code stays
    within one LSB of the settled code, and that settled code."""
    settled = int(np.median(codes[-SETTLED_CODES:]))
    bad = np.nonzero(np.abs(codes - settled) > TOLERANCE_LSB)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    if first_good > len(codes) - SETTLED_CODES:
        raise RecordError("codes do not settle before the record ends")
    return edges[first_good] - release, settled


def check_settled(settled, vin):
    """A converter that settles on a wrong code has not woken, so the wake
    time counts only when the settled code is the ideal one within 1 LSB."""
    ideal = int(ideal_code(vin))
    error = settled - ideal
    if abs(error) > TOLERANCE_LSB:
        raise RecordError(f"settled code {settled} is {error:+d} LSB from the ideal code {ideal}")
    return error


def release_time(columns):
    falls = crossings(columns["time"], columns["pd"], midlevel(columns["pd"]), rising=False)
    if len(falls) != 1:
        raise RecordError(f"PD falls {len(falls)} times, once expected")
    return falls[0]


def has_column(path, name):
    path = Path(path)
    if not path.is_file():
        return False
    with path.open() as handle:
        for line in handle:
            if line.strip():
                return name in line.lower().split()
    return False


def valid_at_edges(columns, release):
    """VALID registered on each CLKD edge after release, as booleans."""
    time = columns["time"]
    edges = crossings(time, columns["clkd"], midlevel(columns["clkd"]), rising=True)
    read_at = 0.5 * (edges[:-1] + edges[1:])
    level = np.interp(read_at, time, columns["valid"])
    if np.any((np.abs(level) > VALID_LEVEL_SLACK) & (np.abs(level - 1.0) > VALID_LEVEL_SLACK)):
        raise RecordError("valid column holds values that are not logic levels")
    keep = edges[:-1] > release
    return edges[:-1][keep], level[keep] > VALID_THRESHOLD


def valid_figures(release, edges, valid, wake_edge):
    """Time from release to the first edge with VALID high, and the count of
    edges with VALID high before the codes settle. None where VALID never
    rises."""
    high = np.nonzero(valid)[0]
    if len(high) == 0:
        return None
    early = int(np.count_nonzero(valid & (edges < wake_edge - 1e-12)))
    return edges[high[0]] - release, early


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up time after power-down release")
    parser.add_argument("record", help="wrdata file with time, pd, clkd, code and, optionally, valid")
    parser.add_argument("--vin", type=float, required=True, help="held differential input, V")
    parser.add_argument("--decisions",
                        help="decisions record; code and VALID then come from adc_logic run on it")
    args = parser.parse_args(argv)

    with_valid = bool(args.decisions) or has_column(args.record, "valid")
    try:
        if args.decisions:
            columns = with_logic(args.record, COLUMNS, args.decisions)
        else:
            columns = read_columns(args.record, COLUMNS + (["valid"] if with_valid else []))
        release = release_time(columns)
        edges, codes = codes_at_edges(columns)
        keep = edges > release
        delay, settled = wake_time(release, edges[keep], codes[keep])
        print(f"settled_code = {settled}")
        print(f"settled_error_lsb = {settled - int(ideal_code(args.vin))}")
        check_settled(settled, args.vin)
        valid = None
        if with_valid:
            valid_edges, valid_high = valid_at_edges(columns, release)
            valid = valid_figures(release, valid_edges, valid_high, release + delay)
    except RecordError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    print(f"wake_time_us = {delay * 1e6:.4f}")

    # VALID is reported here, and the logic bench judges it
    if with_valid and valid is None:
        print("wake: VALID never rises after release", file=sys.stderr)
    elif valid is not None:
        print(f"valid_time_us = {valid[0] * 1e6:.4f}")
        print(f"valid_early_edges = {valid[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
