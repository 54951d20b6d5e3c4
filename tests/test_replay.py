# =============================================================================
# test_replay.py  adc_logic replayed on decision records with known codes
# =============================================================================

import numpy as np
import pytest

from measure import replay
from measure.record import RecordError

PERIOD = 100e-9
VDD = 1.2
STEP = 0.5e-9
STOP = 1.2e-6
PDS_FALL = 150e-9


def decisions_record(path, high=(), lines=None):
    """CLKD at 10 MHz, PDS released at 150 ns, and the named lines held high."""
    time = np.arange(0.0, STOP, STEP)
    columns = {"time": time, "v(vdda)": np.full_like(time, VDD)}
    phase = (time % PERIOD) / PERIOD
    columns["v(clkd)"] = np.where((phase >= 0.25) & (phase < 0.75), VDD, 0.0)
    columns["v(pds)"] = np.where(time < PDS_FALL, VDD, 0.0)
    for line in replay.LINES[2:]:
        columns[replay.column(line)] = np.full_like(time, VDD if line in high else 0.0)
    if lines:
        columns.update(lines)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def final_code(path):
    time, code, valid = replay.replay(path)
    return int(round(code[-1])), int(round(valid[-1]))


@pytest.mark.parametrize("high, expected", [
    ((), 0),
    (("DH1",), 64),
    (("DL2",), 32),
    (("DH6", "DF1", "DF3"), 4),
    (tuple(replay.LINES[2:]), 255),
])
def test_code_of_held_decisions(tmp_path, high, expected):
    assert final_code(decisions_record(tmp_path / "decisions.txt", high)) == (expected, 1)


def test_pds_held_clears_code(tmp_path):
    time = np.arange(0.0, STOP, STEP)
    path = decisions_record(tmp_path / "decisions.txt", ("DH1", "DL1"),
                            {"v(pds)": np.full_like(time, VDD)})
    assert final_code(path) == (0, 0)


def test_glitch_removed():
    time = np.arange(0.0, 10e-9, 10e-12)
    signal = np.where((time > 5e-9) & (time < 5.06e-9), VDD, 0.0)
    assert replay.transitions(time, signal, VDD / 2) == []
    signal = np.where(time > 5e-9, VDD, 0.0)
    (instant, state), = replay.transitions(time, signal, VDD / 2)
    assert state == 1 and abs(instant - 5e-9) < 10e-12


def test_points_follow_transitions():
    points = replay.pwl_points(0, [(10e-9, 1), (20e-9, 0)], VDD)
    assert [value for _, value in points] == [0.0, 0.0, VDD, VDD, 0.0]
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
    with pytest.raises(RecordError):
        replay.pwl_points(1, [(10e-9, 1)], VDD)


def test_missing_line_fails(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("time v(vdda) v(clkd)\n0 1.2 0\n1e-9 1.2 1.2\n")
    with pytest.raises(RecordError, match="missing columns"):
        replay.replay(path)


def test_supply_off_fails(tmp_path):
    time = np.arange(0.0, STOP, STEP)
    path = decisions_record(tmp_path / "decisions.txt", lines={"v(vdda)": np.zeros_like(time)})
    with pytest.raises(RecordError, match="supply"):
        replay.replay(path)
