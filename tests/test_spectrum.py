# =============================================================================
# test_spectrum.py  spectrum figures on records with known answers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import spectrum
from measure.codes import read_codes
from measure.record import RecordError

CASES = Path(__file__).parent / "cases"
LENGTH = 4096
CYCLES = 2047
SAMPLE = np.arange(LENGTH)


def quantise(x, bits=8):
    half = 2 ** (bits - 1)
    return np.clip(np.floor(half * (x + 1.0)), 0, 2 * half - 1).astype(int)


def sine(dbfs, cycles=CYCLES, phase=0.0):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * cycles * SAMPLE / LENGTH + phase)


def write_codes(path, codes):
    np.savetxt(path, codes, fmt="%d", header="output codes")


# ideal quantiser

@pytest.mark.parametrize("bits", [8, 10])
def test_ideal_quantiser_near_nyquist(bits):
    figures = spectrum.analyse(quantise(sine(-0.5), bits), bits)
    assert figures["sndr_db"] == pytest.approx(6.02 * bits + 1.76 - 0.5, abs=0.5)
    assert figures["enob"] == pytest.approx(bits - 0.5 / 6.02, abs=0.1)
    assert figures["signal_bin"] == CYCLES
    assert figures["signal_dbfs"] == pytest.approx(-0.5, abs=0.02)


def test_dc_offset_is_excluded():
    codes = quantise(sine(-6.0))
    centred = spectrum.analyse(codes)
    shifted = spectrum.analyse(codes + 40)
    assert centred["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 6.0, abs=0.5)
    assert shifted["sndr_db"] == pytest.approx(centred["sndr_db"], abs=1e-9)
    assert shifted["signal_bin"] == CYCLES


# known spurs

def third_harmonic_record(amplitude):
    # The tone is placed in quadrature with the quantiser's own third
    # harmonic, which shares its bin, so the two do not add in amplitude.
    return quantise(sine(-0.5) + amplitude * np.cos(2 * np.pi * 3 * CYCLES * SAMPLE / LENGTH))


def test_third_harmonic_sets_sfdr():
    full = spectrum.analyse(third_harmonic_record(0.04))
    half = spectrum.analyse(third_harmonic_record(0.02))
    expected = 20 * np.log10(10 ** (-0.5 / 20) / 0.04)
    assert full["spur_bin"] == 3 * CYCLES - LENGTH
    assert full["signal_bin"] == CYCLES
    assert full["sfdr_db"] == pytest.approx(expected, abs=0.1)
    assert half["sfdr_db"] - full["sfdr_db"] == pytest.approx(6.02, abs=0.1)
    assert full["sndr_db"] < full["sfdr_db"]


@pytest.mark.parametrize("signal_bin, spur_bin", [(5, 6), (6, 5)])
def test_signal_is_the_largest_bin(signal_bin, spur_bin):
    x = 60 * np.sin(2 * np.pi * signal_bin * SAMPLE / LENGTH) + 24 * np.sin(2 * np.pi * spur_bin * SAMPLE / LENGTH)
    figures = spectrum.analyse(np.round(128 + x).astype(int))
    assert figures["signal_bin"] == signal_bin
    assert figures["spur_bin"] == spur_bin
    assert figures["sfdr_db"] == pytest.approx(20 * np.log10(60 / 24), abs=0.1)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(60 / 128), abs=0.05)


# rejected records

@pytest.mark.parametrize("length", [1000, 32])
def test_wrong_length_fails(length):
    with pytest.raises(RecordError, match="power of two"):
        spectrum.analyse(np.arange(length) % 256)


def test_constant_record_fails():
    with pytest.raises(RecordError, match="no signal"):
        spectrum.analyse(np.full(LENGTH, 131))


@pytest.mark.parametrize("codes", [[256] * 64, [-1] * 64, [12.5] * 64])
def test_codes_that_are_not_codes_fail(codes):
    with pytest.raises(RecordError):
        spectrum.analyse(np.array(codes))


@pytest.mark.parametrize("name, line", [("spectrum_garbled.txt", 4), ("spectrum_two_fields.txt", 3),
                                        ("spectrum_out_of_range.txt", 5)])
def test_bad_line_is_located(name, line):
    with pytest.raises(RecordError, match=f"{name}:{line}:"):
        read_codes(CASES / name)


def test_comments_only_is_empty():
    with pytest.raises(RecordError, match="empty record"):
        read_codes(CASES / "spectrum_comments_only.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_codes(tmp_path / "absent.txt")


# command line

def test_command_line_prints_figures(tmp_path, capsys):
    path = tmp_path / "sine.txt"
    write_codes(path, quantise(sine(-0.5)))
    assert spectrum.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["sndr_db", "sfdr_db", "enob", "signal_bin", "signal_dbfs"]
    assert float(lines["sndr_db"]) == pytest.approx(49.42, abs=0.5)
    assert lines["signal_bin"] == str(CYCLES)


def test_command_line_honours_bits(tmp_path, capsys):
    path = tmp_path / "sine.txt"
    write_codes(path, quantise(sine(-0.5), 10))
    assert spectrum.main([str(path), "--bits", "10"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["signal_dbfs"]) == pytest.approx(-0.5, abs=0.02)
    assert float(lines["enob"]) == pytest.approx(10 - 0.5 / 6.02, abs=0.1)
    assert spectrum.main([str(path)]) == 1
    assert "outside 0 to 255" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["spectrum_garbled.txt", "spectrum_two_fields.txt", "spectrum_out_of_range.txt",
                                  "spectrum_comments_only.txt", "absent.txt"])
def test_command_line_fails_on_bad_record(name, capsys):
    assert spectrum.main([str(CASES / name)]) == 1
    assert capsys.readouterr().err.startswith("spectrum: ")


def test_command_line_fails_on_wrong_length(tmp_path, capsys):
    path = tmp_path / "short.txt"
    write_codes(path, quantise(sine(-0.5))[:1000])
    assert spectrum.main([str(path)]) == 1
    assert "power of two" in capsys.readouterr().err
