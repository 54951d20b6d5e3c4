# =============================================================================
# codes.py  reader and checks for output code records
# =============================================================================

import re
from pathlib import Path

import numpy as np

from measure.record import RecordError

CODE = re.compile(r"-?[0-9]+")


def check_bits(bits):
    if not isinstance(bits, (int, np.integer)) or not 1 <= bits <= 24:
        raise RecordError(f"bits must be an integer from 1 to 24, not {bits!r}")


def read_codes(path, bits=8):
    """Codes of a record with one integer code a line. Blank lines and
    lines starting with '#' are skipped."""
    check_bits(bits)
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")

    top = 2 ** bits - 1
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if CODE.fullmatch(text) is None:
            raise RecordError(f"{path}:{number}: not one integer code in '{text}'")
        value = int(text)
        if not 0 <= value <= top:
            raise RecordError(f"{path}:{number}: code {value} outside 0 to {top}")
        codes.append(value)

    if not codes:
        raise RecordError(f"{path}: empty record")
    return np.array(codes, dtype=int)


def check_codes(codes, bits):
    """Codes of an array, checked as integers from 0 to 2^bits - 1."""
    check_bits(bits)
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise RecordError("codes must be a non-empty one-dimensional array")
    numeric = np.issubdtype(codes.dtype, np.integer) or np.issubdtype(codes.dtype, np.floating)
    if not numeric or not np.all(np.isfinite(codes)):
        raise RecordError("codes must be finite numbers")
    if np.any(codes != np.round(codes)):
        raise RecordError("codes must be integers")
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise RecordError(f"codes outside 0 to {top}")
    return codes.astype(int)
