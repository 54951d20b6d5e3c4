# =============================================================================
# histogram.py  DNL and INL from a sine code histogram
# =============================================================================

import argparse
import sys

import numpy as np

from measure.codes import check_codes, read_codes
from measure.record import RecordError


def analyse(codes, bits=8):
    """DNL and INL of an overdriven sine record, with the arcsine correction
    of the sine-wave histogram test in IEEE Standard for Terminology and Test
    Methods for Analog-to-Digital Converters (IEEE Std 1241).

    dnl and inl are indexed by code and hold nan where a figure is not
    defined: the end codes for DNL, code 0 for INL. inl[k] is the
    transition into code k against the end-point line, in LSB, positive
    when the transition lies above the line."""
    codes = check_codes(codes, bits)
    if bits < 2:
        raise RecordError(f"bits must be at least 2 for inner codes, not {bits}")
    levels = 2 ** bits
    length = len(codes)
    if length < levels:
        raise RecordError(f"{length} codes, at least {levels} wanted")

    counts = np.bincount(codes, minlength=levels)
    inner = float(np.mean(counts[1:-1]))
    for end in (0, levels - 1):
        if counts[end] <= inner:
            raise RecordError(f"sine does not overdrive, code {end} has {counts[end]} hits "
                              f"against {inner:.1f} on average for an inner code")

    # transition levels in units of the sine amplitude
    below = np.cumsum(counts)[:-1]
    transitions = -np.cos(np.pi * below / length)

    widths = np.diff(transitions)
    ideal_width = float(np.mean(widths))
    if ideal_width <= 0.0:
        raise RecordError("no inner code is hit")

    dnl = np.full(levels, np.nan)
    dnl[1:-1] = widths / ideal_width - 1.0
    inl = np.full(levels, np.nan)
    inl[1:] = (transitions - transitions[0]) / ideal_width - np.arange(levels - 1)

    worst_dnl_code = int(np.nanargmax(np.abs(dnl)))
    worst_inl_code = int(np.nanargmax(np.abs(inl)))
    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(abs(dnl[worst_dnl_code])),
        "inl_lsb": float(abs(inl[worst_inl_code])),
        "missing_codes": int(np.count_nonzero(counts == 0)),
        "worst_dnl_code": worst_dnl_code,
        "worst_inl_code": worst_inl_code,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from a sine code histogram")
    parser.add_argument("record", help="text file with one output code a line")
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_codes(args.record, args.bits), args.bits)
    except RecordError as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 1

    print(f"dnl_lsb = {figures['dnl_lsb']:.3f}")
    print(f"inl_lsb = {figures['inl_lsb']:.3f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"worst_dnl_code = {figures['worst_dnl_code']}")
    print(f"worst_inl_code = {figures['worst_inl_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
