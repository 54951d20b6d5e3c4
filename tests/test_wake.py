# =============================================================================
# test_wake.py  wake-up measurement on records with known answers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import wake
from measure.record import RecordError, read_columns

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9
VDD = 1.2
RELEASE = 2.0e-6


def record(path, codes_after_release, releases=1, valid_after_release=None, valid_level=1.0):
    """CLKD rises at (k + 1/4) T; code k and VALID k are registered on edge k."""
    step = 1e-9
    time = np.arange(0.0, RELEASE + PERIOD * (len(codes_after_release) + 2), step)
    phase = (time % PERIOD) / PERIOD
    clkd = np.where((phase >= 0.25) & (phase < 0.75), VDD, 0.0)
    pd = np.where(time < RELEASE, VDD, 0.0)
    if releases == 2:
        pd = np.where((time > RELEASE + 3e-7) & (time < RELEASE + 4e-7), VDD, pd)
    code = np.zeros_like(time)
    valid = np.zeros_like(time)
    first_edge = int(np.ceil(RELEASE / PERIOD - 0.25))
    for k, value in enumerate(codes_after_release):
        code[time >= (first_edge + k + 0.25) * PERIOD] = value
    if valid_after_release is not None:
        for k, value in enumerate(valid_after_release):
            valid[time >= (first_edge + k + 0.25) * PERIOD] = valid_level * value
    names = ["time", "pd", "clkd", "code"] + (["valid"] if valid_after_release is not None else [])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(time, pd, clkd, code, valid):
            handle.write(" ".join(f"{value:.9e}" for value in row[:len(names)]) + "\n")


def measure(path):
    columns = read_columns(path, wake.COLUMNS)
    release = wake.release_time(columns)
    edges, codes = wake.codes_at_edges(columns)
    keep = edges > release
    return wake.wake_time(release, edges[keep], codes[keep])


def test_settles_on_known_edge(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 0, 0, 0, 0, 120, 238, 241, 240, 240, 239, 240, 240, 240])
    delay, settled = measure(path)
    assert settled == 240
    # 238 is the last code off by more than 1 LSB, so the eighth edge counts
    assert delay == pytest.approx(0.725e-6, abs=2e-9)


def test_late_excursion_restarts_the_count(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 240, 240, 240, 243, 240, 240, 240, 240, 240])
    delay, _ = measure(path)
    assert delay == pytest.approx(0.525e-6, abs=2e-9)


@pytest.mark.parametrize("codes, delay_us", [
    ([0, 240, 242, 240, 240, 240, 240, 240], 0.325),
    ([0, 242, 240, 240, 240, 240, 240, 240], 0.225),
])
def test_tolerance_is_one_lsb_in_either_order(tmp_path, codes, delay_us):
    path = tmp_path / "wake.txt"
    record(path, codes)
    delay, _ = measure(path)
    assert delay == pytest.approx(delay_us * 1e-6, abs=2e-9)


def test_unsettled_record_fails(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 10, 50, 90, 130, 170, 210, 250])
    with pytest.raises(RecordError):
        measure(path)


def test_second_release_fails(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 240, 240, 240, 240, 240, 240, 240], releases=2)
    with pytest.raises(RecordError):
        measure(path)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        read_columns(CASES / "garbled_number.txt", wake.COLUMNS)


def test_command_line_prints_error_against_ideal(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0, 0, 241, 241, 241, 241, 241, 241])
    assert wake.main([str(path), "--vin", "0.3515625"]) == 0
    out = capsys.readouterr().out
    assert "settled_code = 241" in out
    assert "settled_error_lsb = 1" in out


# -----------------------------------------------------------------------------
# Settled code against the ideal code
# -----------------------------------------------------------------------------

def test_all_zero_record_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0] * 14)
    assert wake.main([str(path), "--vin", "0.3515625"]) == 1
    out = capsys.readouterr().out
    assert "settled_code = 0" in out
    assert "wake_time_us" not in out


def test_frozen_record_fails(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0, 0, 0, 0, 0, 127, 127, 127, 127, 127, 127, 127, 127, 127])
    assert wake.main([str(path), "--vin", "0.3515625"]) == 1
    out = capsys.readouterr().out
    assert "settled_error_lsb = -113" in out
    assert "wake_time_us" not in out


@pytest.mark.parametrize("settled, passes", [
    (239, True), (241, True), (238, False), (242, False),
])
def test_ideal_tolerance_is_one_lsb_either_side(tmp_path, settled, passes):
    path = tmp_path / "wake.txt"
    record(path, [0, 0] + [settled] * 6)
    assert (wake.main([str(path), "--vin", "0.3515625"]) == 0) == passes


def test_swapped_input_sign_fails(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 0] + [240] * 6)
    assert wake.main([str(path), "--vin", "-0.3515625"]) == 1


def test_halved_input_fails(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 0] + [240] * 6)
    assert wake.main([str(path), "--vin", str(0.3515625 / 2)]) == 1


def test_missing_record_fails(tmp_path):
    assert wake.main([str(tmp_path / "absent.txt"), "--vin", "0.3515625"]) == 1


def test_record_without_code_fails():
    assert wake.main([str(CASES / "wake_no_code.txt"), "--vin", "0.3515625"]) == 1


# -----------------------------------------------------------------------------
# VALID, reported and not judged
# -----------------------------------------------------------------------------

def test_valid_time_on_known_edge(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0, 0, 0, 0, 0, 120, 238, 241, 240, 240, 239, 240, 240, 240],
           valid_after_release=[0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1])
    assert wake.main([str(path), "--vin", "0.3515625"]) == 0
    out = capsys.readouterr().out
    assert "wake_time_us = 0.7250" in out
    # VALID rises on the seventh edge, one before the codes settle
    assert "valid_time_us = 0.6250" in out
    assert "valid_early_edges = 1" in out


def test_valid_after_settling_counts_no_early_edge(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0, 0, 240, 240, 240, 240, 240, 240, 240, 240],
           valid_after_release=[0, 0, 0, 0, 1, 1, 1, 1, 1, 1])
    assert wake.main([str(path), "--vin", "0.3515625"]) == 0
    out = capsys.readouterr().out
    assert "wake_time_us = 0.2250" in out
    assert "valid_time_us = 0.4250" in out
    assert "valid_early_edges = 0" in out


def test_valid_never_high_prints_no_valid_figure(tmp_path, capsys):
    path = tmp_path / "wake.txt"
    record(path, [0, 240, 240, 240, 240, 240, 240, 240], valid_after_release=[0] * 8)
    assert wake.main([str(path), "--vin", "0.3515625"]) == 0
    captured = capsys.readouterr()
    assert "wake_time_us" in captured.out
    assert "valid_time_us" not in captured.out
    assert "VALID never rises" in captured.err


def test_valid_off_logic_level_fails(tmp_path):
    path = tmp_path / "wake.txt"
    record(path, [0, 240, 240, 240, 240, 240, 240, 240],
           valid_after_release=[0, 1, 1, 1, 1, 1, 1, 1], valid_level=0.6)
    assert wake.main([str(path), "--vin", "0.3515625"]) == 1


def test_garbled_valid_fails():
    assert wake.main([str(CASES / "wake_garbled_valid.txt"), "--vin", "0.3515625"]) == 1
