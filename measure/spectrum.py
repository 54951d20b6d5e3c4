# =============================================================================
# spectrum.py  SNDR, SFDR and ENOB of a coherent sine record
# =============================================================================

import argparse
import sys

import numpy as np

from measure.codes import check_codes, read_codes
from measure.record import RecordError

MIN_LENGTH = 64


def power_spectrum(codes):
    """Mean-square power of bins 0 to N/2 with the mean removed."""
    length = len(codes)
    spectrum = np.fft.rfft(codes - np.mean(codes))
    power = 2.0 * np.abs(spectrum) ** 2 / length ** 2

    # The Nyquist bin has no mirror image, so it carries half the weight.
    power[-1] /= 2.0
    return power


def analyse(codes, bits=8):
    """Figures of a coherently sampled sine, without a window. The signal
    is the largest bin from 1 to N/2, and every other bin in that range
    counts as noise and distortion."""
    codes = check_codes(codes, bits).astype(float)
    length = len(codes)
    if length < MIN_LENGTH or length & (length - 1):
        raise RecordError(f"{length} codes, a power of two of at least {MIN_LENGTH} wanted")
    if np.all(codes == codes[0]):
        raise RecordError(f"no signal, every code is {int(codes[0])}")

    power = power_spectrum(codes)[1:]
    signal_bin = int(np.argmax(power)) + 1
    signal = power[signal_bin - 1]
    others = np.delete(power, signal_bin - 1)
    noise = float(np.sum(others))
    spur = float(np.max(others))
    spur_bin = int(np.argmax(others)) + 1
    spur_bin += spur_bin >= signal_bin
    if noise <= 0.0 or spur <= 0.0:
        raise RecordError("no noise or distortion in the record, SNDR is unbounded")

    sndr_db = 10.0 * np.log10(signal / noise)
    amplitude = np.sqrt(2.0 * signal)
    return {
        "sndr_db": float(sndr_db),
        "sfdr_db": float(10.0 * np.log10(signal / spur)),
        "enob": float((sndr_db - 1.76) / 6.02),
        "signal_bin": signal_bin,
        "signal_dbfs": float(20.0 * np.log10(amplitude / 2 ** (bits - 1))),
        "spur_bin": spur_bin,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and ENOB of a coherent sine record")
    parser.add_argument("record", help="text file with one output code a line")
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        figures = analyse(read_codes(args.record, args.bits), args.bits)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob = {figures['enob']:.3f}")
    print(f"signal_bin = {figures['signal_bin']}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
