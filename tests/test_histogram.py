# =============================================================================
# test_histogram.py  code histogram figures on records with known answers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import histogram
from measure.codes import read_codes
from measure.record import RecordError

CASES = Path(__file__).parent / "cases"
LENGTH = 2 ** 17
CYCLES = 4099
OVERDRIVE = 10 ** (1 / 20)
SAMPLE = np.arange(LENGTH)
IDEAL = -1.0 + np.arange(1, 256) / 128


def overdriven_sine(cycles=CYCLES, amplitude=OVERDRIVE, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * cycles * SAMPLE / LENGTH + 0.1)


def quantise(transitions, x):
    """Code k spans transitions[k - 1] to transitions[k]."""
    return np.searchsorted(transitions, x, side="right")


def transitions_of(transfer):
    """Inputs at which transfer(x) crosses the ideal transitions, by bisection."""
    low = np.full(len(IDEAL), -2.0)
    high = np.full(len(IDEAL), 2.0)
    for _ in range(60):
        middle = 0.5 * (low + high)
        below = transfer(middle) < IDEAL
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return 0.5 * (low + high)


def endpoint_inl(transitions):
    width = (transitions[-1] - transitions[0]) / (len(transitions) - 1)
    return (transitions - transitions[0]) / width - np.arange(len(transitions))


def with_widths(scale):
    """Ideal transitions from code 1 on, with code k scaled by scale[k]."""
    widths = np.ones(254) / 128
    for code, factor in scale.items():
        widths[code - 1] *= factor
    return IDEAL[0] + np.concatenate([[0.0], np.cumsum(widths)])


# ideal quantiser

@pytest.mark.parametrize("x", [overdriven_sine(), OVERDRIVE * np.sin(2 * np.pi * SAMPLE / 37.3214 + 0.1)],
                         ids=["coprime_cycles", "non_integer_ratio"])
def test_ideal_quantiser_reads_zero(x):
    figures = histogram.analyse(quantise(IDEAL, x))
    assert figures["dnl_lsb"] < 0.05
    assert figures["inl_lsb"] < 0.05
    assert figures["missing_codes"] == 0
    assert np.isnan(figures["dnl"][[0, 255]]).all()
    assert np.isnan(figures["inl"][0])


def test_six_bit_quantiser_reads_zero():
    transitions = -1.0 + np.arange(1, 64) / 32
    figures = histogram.analyse(quantise(transitions, overdriven_sine()), bits=6)
    assert len(figures["dnl"]) == 64
    assert figures["dnl_lsb"] < 0.05
    assert figures["inl_lsb"] < 0.05


# missing and wide codes

def test_missing_code():
    transitions = IDEAL.copy()
    transitions[99] = transitions[100]
    figures = histogram.analyse(quantise(transitions, overdriven_sine()))
    assert figures["missing_codes"] == 1
    assert figures["dnl"][100] == pytest.approx(-1.0, abs=0.01)
    assert figures["dnl"][99] == pytest.approx(1.0, abs=0.02)


def test_code_twice_as_wide():
    transitions = IDEAL.copy()
    transitions[149] = transitions[148]
    figures = histogram.analyse(quantise(transitions, overdriven_sine()))
    assert figures["dnl"][150] == pytest.approx(1.0, abs=0.02)
    assert figures["dnl"][149] == pytest.approx(-1.0, abs=0.01)
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("wide, narrow", [(60, 180), (180, 60)])
@pytest.mark.parametrize("wide_by, narrow_by", [(0.6, 0.3), (0.3, 0.6)])
def test_worst_dnl_in_either_order(wide, narrow, wide_by, narrow_by):
    transitions = with_widths({wide: 1 + wide_by, narrow: 1 - narrow_by})
    figures = histogram.analyse(quantise(transitions, overdriven_sine()))
    expected = np.diff(transitions) / np.mean(np.diff(transitions)) - 1
    worst = wide if wide_by > narrow_by else narrow
    assert figures["worst_dnl_code"] == worst
    assert figures["dnl"][worst] == pytest.approx(expected[worst - 1], abs=0.02)
    assert figures["dnl"][wide] > 0 > figures["dnl"][narrow]
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=0.02)


# integral non-linearity

@pytest.mark.parametrize("cubic", [0.022, -0.022])
def test_cubic_bow(cubic):
    transitions = transitions_of(lambda x: x + cubic * x ** 3)
    expected = endpoint_inl(transitions)
    upper = 128 + int(np.argmax(np.abs(expected[127:])))
    lower = int(np.argmax(np.abs(expected[:127]))) + 1
    assert abs(expected[upper - 1]) > 0.9

    figures = histogram.analyse(quantise(transitions, overdriven_sine()))
    assert figures["inl_lsb"] == pytest.approx(abs(expected[upper - 1]), abs=0.05)
    assert figures["inl"][upper] == pytest.approx(expected[upper - 1], abs=0.05)
    assert figures["inl"][lower] == pytest.approx(expected[lower - 1], abs=0.05)
    assert np.sign(figures["inl"][upper]) == np.sign(cubic)
    assert np.sign(figures["inl"][lower]) == -np.sign(cubic)


@pytest.mark.parametrize("square", [0.0066, -0.0066])
def test_worst_inl_in_either_half(square):
    transitions = transitions_of(lambda x: x + 0.022 * x ** 3 + square * x ** 2)
    expected = endpoint_inl(transitions)
    worst = int(np.argmax(np.abs(expected))) + 1
    assert (worst > 128) == (square > 0)

    figures = histogram.analyse(quantise(transitions, overdriven_sine()))
    assert abs(figures["worst_inl_code"] - worst) <= 3
    assert figures["inl_lsb"] == pytest.approx(abs(expected[worst - 1]), abs=0.05)
    assert np.sign(figures["inl"][figures["worst_inl_code"]]) == np.sign(expected[worst - 1])


# rejected records

@pytest.mark.parametrize("x", [overdriven_sine(amplitude=10 ** (-0.5 / 20)),
                               overdriven_sine(amplitude=0.9, offset=0.2),
                               overdriven_sine(amplitude=0.9, offset=-0.2)],
                         ids=["neither_end", "low_end", "high_end"])
def test_no_overdrive_fails(x):
    with pytest.raises(RecordError, match="does not overdrive"):
        histogram.analyse(quantise(IDEAL, x))


def test_short_record_fails():
    with pytest.raises(RecordError, match="at least 256"):
        histogram.analyse(quantise(IDEAL, overdriven_sine())[:255])


def test_end_codes_only_fail():
    with pytest.raises(RecordError, match="no inner code"):
        histogram.analyse(np.tile([0, 255], 200))


@pytest.mark.parametrize("name, line", [("histogram_garbled.txt", 4), ("histogram_two_fields.txt", 2),
                                        ("histogram_out_of_range.txt", 4)])
def test_bad_line_is_located(name, line):
    with pytest.raises(RecordError, match=f"{name}:{line}:"):
        read_codes(CASES / name)


def test_comments_only_is_empty():
    with pytest.raises(RecordError, match="empty record"):
        read_codes(CASES / "histogram_comments_only.txt")


# command line

def write_codes(path, codes):
    np.savetxt(path, codes, fmt="%d", header="output codes")


def test_command_line_prints_figures(tmp_path, capsys):
    transitions = with_widths({60: 1.6, 180: 0.7})
    path = tmp_path / "sine.txt"
    write_codes(path, quantise(transitions, overdriven_sine()))
    assert histogram.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["dnl_lsb", "inl_lsb", "missing_codes", "worst_dnl_code", "worst_inl_code"]
    assert float(lines["dnl_lsb"]) == pytest.approx(0.6, abs=0.02)
    assert lines["missing_codes"] == "0"
    assert lines["worst_dnl_code"] == "60"


@pytest.mark.parametrize("name", ["histogram_garbled.txt", "histogram_two_fields.txt",
                                  "histogram_out_of_range.txt", "histogram_comments_only.txt", "absent.txt"])
def test_command_line_fails_on_bad_record(name, capsys):
    assert histogram.main([str(CASES / name)]) == 1
    assert capsys.readouterr().err.startswith("histogram: ")


def test_command_line_fails_without_overdrive(tmp_path, capsys):
    path = tmp_path / "sine.txt"
    write_codes(path, quantise(IDEAL, overdriven_sine(amplitude=10 ** (-0.5 / 20))))
    assert histogram.main([str(path)]) == 1
    assert "does not overdrive" in capsys.readouterr().err
