# =============================================================================
# plot_ramp.py  codes against input for the ramp bench
# =============================================================================

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.ramp import CODES, ideal_code
from measure.record import RecordError


def read_codes(path):
    """Input and code columns of a table written by measure.ramp --codes-out."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != 4:
        raise RecordError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, four columns expected")
    vin, codes = table[:, 1], table[:, 2]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > CODES - 1):
        raise RecordError(f"{path}: code column holds values that are not codes")
    return vin, codes.astype(int)


def plot(vin, codes, png):
    fine = np.linspace(-0.42, 0.42, 2000)
    figure, axes = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].step(fine, ideal_code(fine), where="post", color="0.6", linewidth=0.8, label="ideal quantiser")
    axes[0].plot(vin, codes, "o", markersize=3, label="converter")
    axes[0].set_ylabel("code")
    axes[0].legend(loc="upper left")
    axes[1].plot(vin, codes - ideal_code(vin), "o", markersize=3)
    axes[1].axhline(1.5, color="r", linewidth=0.8)
    axes[1].axhline(-1.5, color="r", linewidth=0.8)
    axes[1].set_ylabel("error (LSB)")
    axes[1].set_xlabel("differential input (V)")
    figure.tight_layout()
    figure.savefig(png, dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_ramp CODES_TABLE PNG", file=sys.stderr)
        return 2
    try:
        vin, codes = read_codes(argv[0])
    except RecordError as error:
        print(f"plot_ramp: {error}", file=sys.stderr)
        return 1
    plot(vin, codes, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
