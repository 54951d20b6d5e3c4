# =============================================================================
# test_speed.py  run cost and residue agreement on known records
# =============================================================================

import numpy as np
import pytest

from measure import speed
from measure.record import RecordError

PERIOD = 100e-9
VDD = 1.2

USAGE = """Total analysis time (seconds) = 241.0
Transient timepoints = 5000
Accepted timepoints = 4000
Rejected timepoints = 1000
Transient iterations = 20000
Transient load time = 96.4
Transient factor time = 10.0
Transient solve time = 2.05
Transient trunc time = 1.5
Process CPU time (seconds) = 120.5
"""


def write_log(path, text=USAGE):
    path.write_text("Circuit: * run at tt\n" + text + "AC load time = 0\n")


def write_ramp(path, cycles):
    time = np.arange(0.0, cycles * PERIOD, 1e-9)
    clk = np.where((time % PERIOD) >= 0.5 * PERIOD, VDD, 0.0)
    with open(path, "w") as handle:
        handle.write("time clk\n")
        for row in zip(time, clk):
            handle.write(f"{row[0]:.9e} {row[1]:.9e}\n")


def write_residues(path, cycles, values):
    """PH1 high in the first half of each period, PH2 in the second. Stage k
    holds values[k - 1] through every amplification."""
    time = np.arange(0.0, cycles * PERIOD, 0.5e-9)
    phase = (time % PERIOD) / PERIOD
    ph1 = np.where((phase > 0.01) & (phase < 0.49), VDD, 0.0)
    ph2 = np.where((phase > 0.51) & (phase < 0.99), VDD, 0.0)
    columns = [time, ph1, ph2] + [np.full_like(time, value) for value in values]
    with open(path, "w") as handle:
        handle.write("time ph1 ph2 " + " ".join(speed.RESIDUES) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_cost_of_known_run(tmp_path):
    write_log(tmp_path / "run.log")
    write_ramp(tmp_path / "ramp.txt", 10)
    figures = speed.cost(tmp_path / "run.log", tmp_path / "ramp.txt")
    assert figures["cycles"] == 10
    assert figures["cpu_s_per_cycle"] == pytest.approx(12.05)
    assert figures["accepted"] == 4000
    assert figures["rejected"] == 1000
    assert figures["load_share"] == pytest.approx(0.4)
    assert figures["matrix_share"] == pytest.approx(0.05)


def test_cpu_time_is_not_the_analysis_time(tmp_path):
    write_log(tmp_path / "run.log")
    usage = speed.read_usage(tmp_path / "run.log")
    assert usage["cpu_s"] == pytest.approx(120.5)
    assert usage["elapsed_s"] == pytest.approx(241.0)


def test_cpu_time_after_progress_output(tmp_path):
    text = USAGE.replace("Process CPU", " Reference value :  9.7e-04Process CPU")
    write_log(tmp_path / "run.log", text)
    assert speed.read_usage(tmp_path / "run.log")["cpu_s"] == pytest.approx(120.5)


def test_log_without_cpu_time_fails(tmp_path):
    write_log(tmp_path / "run.log", USAGE.replace("Process CPU time (seconds) = 120.5\n", ""))
    with pytest.raises(RecordError, match="cpu_s"):
        speed.read_usage(tmp_path / "run.log")


def test_log_missing_a_figure_fails(tmp_path):
    write_log(tmp_path / "run.log", USAGE.replace("Rejected timepoints = 1000\n", ""))
    with pytest.raises(RecordError, match="rejected"):
        speed.read_usage(tmp_path / "run.log")


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path / "run.log", USAGE.replace("= 4000", "= 4k0"))
    with pytest.raises(RecordError, match="not a number"):
        speed.read_usage(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="no such log"):
        speed.read_usage(tmp_path / "run.log")


def test_residue_difference_per_stage(tmp_path):
    values = [0.1, -0.2, 0.3, -0.05, 0.2, -0.3]
    write_residues(tmp_path / "a.txt", 6, values)
    shifted = list(values)
    shifted[2] += 0.2e-3
    write_residues(tmp_path / "b.txt", 6, shifted)
    worst = speed.residue_agreement(tmp_path / "a.txt", tmp_path / "b.txt")
    assert worst[3] == pytest.approx(0.2e-3, abs=1e-9)
    assert worst[1] == pytest.approx(0.0, abs=1e-9)
    # order of the two records does not matter
    assert speed.residue_agreement(tmp_path / "b.txt", tmp_path / "a.txt")[3] == pytest.approx(0.2e-3, abs=1e-9)


def test_own_error_removes_the_input(tmp_path):
    """A step in stage 2 moves stage 3's residue by twice as much, which is
    its input and not its own error."""
    values = [0.1, -0.2, 0.3, -0.05, 0.2, -0.3]
    write_residues(tmp_path / "a.txt", 6, values)
    moved = list(values)
    moved[1] += 0.1e-3
    moved[2] += 0.2e-3
    write_residues(tmp_path / "b.txt", 6, moved)
    own = speed.own_error_agreement(tmp_path / "a.txt", tmp_path / "b.txt")
    assert own[2] == pytest.approx(0.1e-3, abs=1e-9)
    assert own[3] == pytest.approx(0.0, abs=1e-9)
