# =============================================================================
# test_model_blocks.py  block-deck log parser and model parameters
# =============================================================================

import math
import re

import pytest

from measure import model_blocks
from measure.model_blocks import BlocksError, parameters, parse_log, write_params

VSUP = 1.2
T_SLEW = 2e-9
TAU = 6e-9
GAIN = 1.996
TH_LOW = -0.0803
TH_HIGH = 0.0912
FLASH_TH = (-0.243, 0.004, 0.251)
INPUTS = (-0.34, -0.18, 0.0, 0.26)


def offset(stage):
    return 0.002 * stage


def search(start, steps, threshold):
    """Inputs and decisions of the deck's search: down after a 1, up after a 0."""
    inputs, decisions, value = [], [], start
    for step in list(steps) + [None]:
        decision = value > threshold
        inputs.append(value)
        decisions.append(decision)
        if step is not None:
            value += -step if decision else step
    return inputs, decisions


def settled(t):
    return 1 - math.exp(-(t - T_SLEW) / TAU)


def figures(thresholds=None, inputs=INPUTS):
    """Figures of an ideal deck: every stage with gain GAIN, levels +-0.4 V and
    an offset, one settling time constant and the same thresholds."""
    th_low, th_high = thresholds or (TH_LOW, TH_HIGH)
    values = {"vsup": VSUP, "pg_amp1": 48.2e-9, "pg_amp2": 48.2e-9, "cpu_s": 181.25}
    for s in range(1, 7):
        for j, x in enumerate(inputs):
            state = int(x > th_high) + int(x > th_low) - 1
            final = GAIN * x - 0.4 * state + offset(s)
            values[f"x_{s}_{j}"] = x
            for t in model_blocks.READ_TIMES:
                values[f"r_{s}_{j}_{t}"] = final * settled(t * 1e-9) / settled(45e-9)
            values[f"dh_{s}_{j}"] = VSUP * (x > th_high)
            values[f"dl_{s}_{j}"] = VSUP * (x > th_low)
        low = search(-0.1, (0.064, 0.032, 0.016), th_low)
        high = search(0.1, (0.064, 0.032, 0.016), th_high)
        for i, (q, d) in enumerate(zip(low[0] + high[0], low[1] + high[1])):
            values[f"q_{s}_{i}"] = q
            values[f"ql_{s}_{i}"] = VSUP * d if i < 4 else 0.0
            values[f"qh_{s}_{i}"] = VSUP * d if i >= 4 else 0.0
    runs = (search(-0.2, (0.128, 0.064, 0.032), FLASH_TH[0]), search(0.0, (0.16, 0.08, 0.04), FLASH_TH[1]),
            search(0.2, (0.128, 0.064, 0.032), FLASH_TH[2]))
    i = 0
    for inputs_k, _ in runs:
        for q in inputs_k:
            values[f"f_{i}"] = q
            for k, th in enumerate(FLASH_TH, start=1):
                values[f"f{k}_{i}"] = VSUP * (q > th)
            i += 1
    return values


def write_log(path, values, extra=()):
    lines = ["Circuit: viera-pipe model blocks", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += list(extra)
    for name, value in values.items():
        if name == "cpu_s":
            lines.append(f"Process CPU time (seconds)= {value}")
        else:
            lines.append(f"{name:<20}=  {value:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_gives_every_parameter(tmp_path):
    params = parameters(parse_log(write_log(tmp_path / "good.log", figures())))
    assert set(params) == set(model_blocks.PARAM_NAMES)
    path = tmp_path / "params.txt"
    write_params(path, params, 10e6)
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [row[0] for row in rows] == ["fclk"] + model_blocks.PARAM_NAMES
    assert all(len(row) == 2 and math.isfinite(float(row[1])) for row in rows)


def test_gain_and_levels_of_an_ideal_stage():
    params = parameters(figures())
    for s in range(1, 7):
        for state, level in (("m", 0.4), ("z", 0.0), ("p", -0.4)):
            assert params[f"stage{s}.gain_{state}"] == pytest.approx(GAIN, rel=1e-9)
            assert params[f"stage{s}.level_{state}"] == pytest.approx(level + offset(s), abs=1e-9)


def test_an_input_in_another_state_still_fits():
    # DL at -0.19 V puts -0.18 V in D = 0, so D = -1 holds one input.
    params = parameters(figures(thresholds=(-0.19, TH_HIGH)))
    assert params["stage1.gain_z"] == pytest.approx(GAIN, rel=1e-9)
    assert params["stage1.level_m"] == pytest.approx(0.4 + offset(1), abs=1e-9)


def test_an_empty_state_is_refused():
    with pytest.raises(BlocksError, match="stage 1: no input was decided D = \\+1"):
        parameters(figures(thresholds=(TH_LOW, 0.3)))


def test_inputs_too_close_for_a_gain_are_refused():
    with pytest.raises(BlocksError, match="under 50 mV"):
        parameters(figures(inputs=(-0.34, -0.32, 0.0, 0.26)))


def test_settling_fit_finds_its_time_constant():
    params = parameters(figures())
    for s in range(1, 7):
        assert params[f"stage{s}.tau"] == pytest.approx(TAU, rel=0.01)
        assert params[f"stage{s}.t_slew"] == pytest.approx(T_SLEW, abs=0.05e-9)
        assert params[f"stage{s}.t_read"] == pytest.approx(45e-9)


def overshoot(values, stage, sample, amplitude, tau=TAU):
    """Replace one amplification of a stage by a tail that comes down from
    the far side of its final value, as the middle DAC state's late start
    gives."""
    final = values[f"r_{stage}_{sample}_45"]
    for t in model_blocks.READ_TIMES:
        values[f"r_{stage}_{sample}_{t}"] = final + amplitude * (math.exp(-45e-9 / tau) - math.exp(-t * 1e-9 / tau))


def test_tail_from_an_overshoot_still_gives_its_time_constant():
    values = figures()
    for s in range(1, 7):
        overshoot(values, s, 2, -1.5)
    params = parameters(values)
    for s in range(1, 7):
        assert params[f"stage{s}.tau"] == pytest.approx(TAU, rel=0.01)
        assert params[f"stage{s}.t_slew"] < T_SLEW


def test_tails_from_the_far_side_read_as_settled():
    values = figures()
    for j in range(len(INPUTS)):
        overshoot(values, 3, j, -20.0 * values[f"r_3_{j}_45"])
    assert model_blocks.settling_fit(values, 3)[0] == pytest.approx(model_blocks.T_SLEW_MIN * 1e-9)
    assert model_blocks.settling_fit(values, 3)[1] == pytest.approx(TAU, rel=0.01)


def test_settling_that_starts_after_the_fit_is_refused():
    values = figures()
    late = 14e-9
    for j in range(len(INPUTS)):
        final = values[f"r_4_{j}_45"]
        for t in model_blocks.READ_TIMES:
            values[f"r_4_{j}_{t}"] = final * (1 - math.exp(-(t * 1e-9 - late) / TAU)) / (1 - math.exp(-(45e-9 - late) / TAU))
    with pytest.raises(BlocksError, match="stage 4: settling starts"):
        parameters(values)


def test_thresholds_lie_in_their_final_bracket():
    params = parameters(figures())
    for s in range(1, 7):
        assert abs(params[f"stage{s}.th_low"] - TH_LOW) <= 0.008
        assert abs(params[f"stage{s}.th_high"] - TH_HIGH) <= 0.008
    for number, (value, half) in enumerate(zip(FLASH_TH, (0.016, 0.020, 0.016)), start=1):
        assert abs(params[f"flash.th{number}"] - value) <= half


def test_middle_flash_threshold_at_the_upper_tap_is_found():
    values = figures()
    inputs, decisions = search(0.0, (0.16, 0.08, 0.04), 0.25)
    for i, (q, d) in enumerate(zip(inputs, decisions), start=4):
        values[f"f_{i}"] = q
        values[f"f2_{i}"] = VSUP * d
    assert abs(parameters(values)["flash.th2"] - 0.25) <= 0.020


def test_amplification_gap():
    assert parameters(figures())["t_amp_gap"] == pytest.approx(50e-9 - 48.2e-9)


def test_cpu_time_is_read(tmp_path):
    assert parse_log(write_log(tmp_path / "good.log", figures()))["cpu_s"] == pytest.approx(181.25)


def test_missing_measure_is_named(tmp_path):
    values = figures()
    del values["r_3_2_45"]
    with pytest.raises(BlocksError, match="no value for r_3_2_45"):
        parse_log(write_log(tmp_path / "missing.log", values))


def test_garbled_value_is_refused(tmp_path):
    path = write_log(tmp_path / "garbled.log", figures())
    path.write_text(re.sub(r"^(q_2_4\s*=\s*)\S+", r"\g<1>6.8e-0Z2", path.read_text(), flags=re.MULTILINE))
    with pytest.raises(BlocksError, match="q_2_4 is '6.8e-0Z2"):
        parse_log(path)


def test_simulator_failure_voids_the_run(tmp_path):
    path = write_log(tmp_path / "failed.log", figures(), extra=["doAnalyses: TRAN:  Timestep too small"])
    with pytest.raises(BlocksError, match="Timestep too small"):
        parse_log(path)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(BlocksError, match="no such log"):
        parse_log(tmp_path / "absent.log")


def test_parameter_file_refuses_a_missing_name(tmp_path):
    params = parameters(figures())
    del params["stage4.tau"]
    with pytest.raises(BlocksError, match="stage4.tau"):
        write_params(tmp_path / "params.txt", params, 10e6)


def test_parameter_file_refuses_a_bad_clock(tmp_path):
    with pytest.raises(BlocksError, match="fclk"):
        write_params(tmp_path / "params.txt", parameters(figures()), float("nan"))


def test_search_outside_its_range_is_refused():
    values = figures()
    for i in range(4):
        values[f"ql_1_{i}"] = VSUP
    with pytest.raises(BlocksError, match="stage 1 th_low: every decision was 1"):
        parameters(values)
