# =============================================================================
# wake_edges.py  CLKD edges from PDS release to settled codes
# =============================================================================
"""For each wake run, count the CLKD edges after PDS falls up to the first
edge from which every code stays within 1 LSB of the settled code, and the
edge on which the replayed logic raises VALID."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure.record import RecordError, crossings, read_columns
from measure.replay import with_logic
from measure.wake import COLUMNS, SETTLED_CODES, TOLERANCE_LSB, codes_at_edges, release_time


def pds_fall(decisions):
    columns = read_columns(decisions, ["time", "v(vdda)", "v(pds)"])
    level = 0.5 * float(columns["v(vdda)"][-1])
    falls = crossings(columns["time"], columns["v(pds)"], level, rising=False)
    if len(falls) != 1:
        raise RecordError(f"{decisions}: PDS falls {len(falls)} times, once expected")
    return falls[0]


def wake_edges(run):
    """Edge counts of one run, edges numbered from 1 after PDS falls."""
    run = Path(run)
    columns = with_logic(run / "wake.txt", COLUMNS, run / "decisions.txt")
    release = release_time(columns)
    start = pds_fall(run / "decisions.txt")
    edges, codes = codes_at_edges(columns)
    valid_edges, valid = codes_at_edges(columns, "valid")
    keep = edges > start
    edges, codes, valid = edges[keep], codes[keep], valid[valid_edges > start]
    if len(codes) < 2 * SETTLED_CODES:
        raise RecordError(f"{run}: {len(codes)} CLKD edges after PDS falls")

    settled = int(np.median(codes[-SETTLED_CODES:]))
    bad = np.nonzero(np.abs(codes - settled) > TOLERANCE_LSB)[0]
    first_good = 0 if len(bad) == 0 else int(bad[-1]) + 1
    high = np.nonzero(valid > 0)[0]
    first_valid = int(high[0]) if len(high) else None
    return {
        "pds_ns": (start - release) * 1e9,
        "settled": settled,
        "good_edge": first_good + 1,
        "good_us": (edges[first_good] - release) * 1e6,
        "valid_edge": None if first_valid is None else first_valid + 1,
        "valid_us": None if first_valid is None else (edges[first_valid] - release) * 1e6,
        "edge_us": [(edge - release) * 1e6 for edge in edges[:16]],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="CLKD edges from PDS release to settled codes")
    parser.add_argument("runs", nargs="+", help="wake run folders holding wake.txt and decisions.txt")
    args = parser.parse_args(argv)

    print(f"{'run':<12} {'PDS ns':>7} {'code':>5} {'good edge':>9} {'good us':>8} "
          f"{'VALID edge':>10} {'VALID us':>8} {'margin':>6}")
    status = 0
    for run in args.runs:
        try:
            figures = wake_edges(run)
        except RecordError as error:
            print(f"wake_edges: {error}", file=sys.stderr)
            status = 1
            continue
        valid_edge = figures["valid_edge"]
        margin = "" if valid_edge is None else valid_edge - figures["good_edge"]
        valid_us = "" if figures["valid_us"] is None else f"{figures['valid_us']:.4f}"
        print(f"{Path(run).name:<12} {figures['pds_ns']:7.1f} {figures['settled']:5d} {figures['good_edge']:9d} "
              f"{figures['good_us']:8.4f} {'' if valid_edge is None else valid_edge:>10} {valid_us:>8} {margin:>6}")
        print("    edges after PD release (us): " + " ".join(f"{t:.4f}" for t in figures["edge_us"]))
    return status


if __name__ == "__main__":
    sys.exit(main())
