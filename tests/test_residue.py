# =============================================================================
# test_residue.py  residue measurement on records with known answers
# =============================================================================

import numpy as np
import pytest

from measure import residue
from measure.record import RecordError, read_columns

PERIOD = 100e-9
VDD = 1.2
VR = 0.4


def record(path, levels, gain=2.0, offsets=None, sign=1.0, drives=None):
    """CLK rises at n T + 1 ns, PH1E falls at n T + 49 ns, PH2 rises at n T + 51 ns,
    level n is held from n T to (n + 1) T, and the residue follows
    gain x - D Vr. drives, a pair of per-level lists, adds the flip
    switches' gate drive columns."""
    offsets = np.zeros(len(levels)) if offsets is None else np.asarray(offsets)
    step = 0.5e-9
    time = np.arange(0.0, PERIOD * (len(levels) + 1), step)
    index = np.clip((time // PERIOD).astype(int), 0, len(levels) - 1)
    phase = (time % PERIOD) / PERIOD
    clk = np.where((phase >= 0.01) & (phase < 0.5), VDD, 0.0)
    ph1e = np.where(phase < 0.49, VDD, 0.0)
    ph2 = np.where(phase >= 0.51, VDD, 0.0)
    x = np.asarray(levels)[index]
    dh = (x > 0.1).astype(float)
    dl = (x > -0.1).astype(float)
    res = sign * (gain * x - (dh + dl - 1) * VR) + offsets[index]
    vref = np.full_like(time, VR)
    columns = [time, clk, ph1e, ph2, x, res, dh * VDD, dl * VDD, vref]
    names = list(residue.COLUMNS)
    if drives is not None:
        columns += [np.asarray(drive)[index] for drive in drives]
        names += residue.DRIVE_COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


LEVELS = [-0.4, -0.3, -0.05, 0.0, 0.05, 0.3, 0.4]


def measure(path, count=len(LEVELS)):
    return residue.residue_errors(read_columns(path, residue.COLUMNS), 0, count, 45e-9)


def test_ideal_stage_reads_zero(tmp_path):
    path = tmp_path / "res.txt"
    record(path, LEVELS)
    inputs, errors = measure(path)
    assert np.allclose(inputs, LEVELS)
    assert np.max(np.abs(errors)) < 1e-9


def test_gain_of_one_is_caught(tmp_path):
    path = tmp_path / "res.txt"
    record(path, LEVELS, gain=1.0)
    _, errors = measure(path)
    assert np.max(np.abs(errors)) == pytest.approx(0.4, abs=1e-6)


def test_swapped_residue_sign_is_caught(tmp_path):
    path = tmp_path / "res.txt"
    record(path, LEVELS, sign=-1.0)
    _, errors = measure(path)
    assert np.max(np.abs(errors)) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_worst_error_in_either_order(tmp_path, first, second):
    offsets = np.zeros(len(LEVELS))
    offsets[first] = 1e-3
    offsets[second] = -2e-3
    path = tmp_path / "res.txt"
    record(path, LEVELS, offsets=offsets)
    _, errors = measure(path)
    assert int(np.argmax(np.abs(errors))) == second
    assert errors[second] == pytest.approx(-2e-3, abs=1e-9)


def test_short_record_fails(tmp_path):
    path = tmp_path / "res.txt"
    record(path, LEVELS[:3])
    with pytest.raises(RecordError):
        measure(path, count=7)


def test_command_line_reports_percent_of_full_scale(tmp_path, capsys):
    offsets = np.zeros(len(LEVELS))
    offsets[2] = 2.4e-3
    path = tmp_path / "res.txt"
    record(path, LEVELS, offsets=offsets)
    assert residue.main([str(path), "--first-clock", "0", "--levels", "7"]) == 0
    out = capsys.readouterr().out
    assert "error_pct_fs = 0.3000" in out
    assert "worst_input_v = -0.0500" in out


def test_missing_record_fails(tmp_path, capsys):
    assert residue.main([str(tmp_path / "absent.txt"), "--first-clock", "0", "--levels", "7"]) == 1


def test_decisions_low_throughout(tmp_path):
    levels = [-0.4, -0.3, -0.2]
    path = tmp_path / "res.txt"
    record(path, levels)
    _, errors = measure(path, count=len(levels))
    assert np.max(np.abs(errors)) < 1e-9


@pytest.mark.parametrize("weak", [0, 1])
def test_least_drive_of_either_switch(tmp_path, weak):
    drives = [[0.85] * len(LEVELS), [0.80] * len(LEVELS)]
    drives[weak][2] = 0.55
    drives[1 - weak][5] = 0.60
    path = tmp_path / "res.txt"
    record(path, LEVELS, drives=drives)
    columns = read_columns(path, residue.COLUMNS + residue.DRIVE_COLUMNS)
    least = residue.gate_drives(columns, 0, len(LEVELS), 45e-9)
    expected = [0.80] * len(LEVELS)
    expected[2], expected[5] = 0.55, 0.60
    assert np.allclose(least, expected, atol=1e-9)


def test_command_line_reports_least_drive(tmp_path, capsys):
    drives = [[0.85] * len(LEVELS), [0.80] * len(LEVELS)]
    drives[0][4] = 0.499
    path = tmp_path / "res.txt"
    record(path, LEVELS, drives=drives)
    assert residue.main([str(path), "--first-clock", "0", "--levels", "7", "--drive"]) == 0
    out = capsys.readouterr().out
    assert "flip_drive_min_v = 0.4990" in out
    assert "error_pct_fs = 0.0000" in out


def test_drive_wanted_but_not_recorded_fails(tmp_path, capsys):
    path = tmp_path / "res.txt"
    record(path, LEVELS)
    assert residue.main([str(path), "--first-clock", "0", "--levels", "7", "--drive"]) == 1
    assert "drive_p" in capsys.readouterr().err


def test_drive_record_ending_early_fails(tmp_path):
    path = tmp_path / "res.txt"
    record(path, LEVELS, drives=[[0.8] * len(LEVELS), [0.8] * len(LEVELS)])
    columns = read_columns(path, residue.COLUMNS + residue.DRIVE_COLUMNS)
    with pytest.raises(RecordError):
        residue.gate_drives(columns, 0, len(LEVELS), 160e-9)


SETTLING_PERIOD = 200e-9
RISE = 51e-9
TAU = 8e-9


def ideal_residue(x):
    return 2.0 * x - ((x > 0.1).astype(float) + (x > -0.1) - 1) * VR


def settling_record(path, levels, tau=TAU, start=0.0):
    """CLK rises at n T + 1 ns, PH1E falls at n T + 49 ns and PH2 crosses
    mid-rail at n T + 51 ns and stays high to n T + 199 ns. The residue
    holds start until that crossing and then settles to 2 x - D Vr with
    time constant tau."""
    step = 0.5e-9
    time = np.arange(0.0, SETTLING_PERIOD * (len(levels) + 1), step)
    index = np.clip((time // SETTLING_PERIOD).astype(int), 0, len(levels) - 1)
    within = time - (time // SETTLING_PERIOD) * SETTLING_PERIOD
    clk = np.where((within >= 1e-9) & (within < 100e-9), VDD, 0.0)
    ph1e = np.where(within < 49e-9, VDD, 0.0)

    # 1 ns edge centred on RISE, so the measured crossing is exactly RISE
    ph2 = VDD * np.clip((within - RISE) / 1e-9 + 0.5, 0.0, 1.0)
    ph2 = np.where(within < 199e-9, ph2, 0.0)

    final = ideal_residue(np.asarray(levels))[index]
    x = np.asarray(levels)[index]
    dh = (x > 0.1).astype(float)
    dl = (x > -0.1).astype(float)
    elapsed = within - RISE
    res = np.where(elapsed >= 0, final + (start - final) * np.exp(-np.maximum(elapsed, 0) / tau), start)
    vref = np.full_like(time, VR)
    with open(path, "w") as handle:
        handle.write(" ".join(residue.COLUMNS) + "\n")
        for row in zip(time, clk, ph1e, ph2, x, res, dh * VDD, dl * VDD, vref):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_error_is_read_45_ns_into_amplification(tmp_path):
    path = tmp_path / "res.txt"
    settling_record(path, LEVELS)
    final = ideal_residue(np.array(LEVELS))
    columns = read_columns(path, residue.COLUMNS)
    expected = -final * np.exp(-45e-9 / TAU)
    _, errors = residue.residue_errors(columns, 0, len(LEVELS), 45e-9)
    assert np.allclose(errors, expected, rtol=0.01, atol=1e-7)
    assert np.max(np.abs(errors)) == pytest.approx(0.4 * np.exp(-45e-9 / TAU), rel=0.01)

    moving = np.abs(final) > 0
    _, early = residue.residue_errors(columns, 0, len(LEVELS), 1e-9)
    _, late = residue.residue_errors(columns, 0, len(LEVELS), 90e-9)
    assert np.all(np.abs(early[moving]) > 2 * np.abs(errors[moving]))
    assert np.all(np.abs(late[moving]) < 0.5 * np.abs(errors[moving]))
