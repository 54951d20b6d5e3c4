# =============================================================================
# model_blocks.py  model parameters from the block simulations
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model_blocks.sp"
FLASH = ROOT / "circuits" / "flash.sp"
DECK = "model_blocks.sp"
LOG = "model_blocks.log"
PARAMS = "model_params.txt"

STAGES = 6
SAMPLES = 4
STEPS = 8
FLASH_STEPS = 12

# Residue reading instants after the start of amplification, in ns. The
# gains and levels are read at T_READ, and the settling fit uses FIT_TIMES,
# where every step decays as one exponential, though some come down from an
# overshoot. T_SLEW_MIN stands for a stage whose tails read as settled.
READ_TIMES = (4, 6, 8, 10, 12, 15, 18, 22, 26, 30, 45)
T_READ = 45
FIT_TIMES = (12, 15, 18, 22, 26, 30)
T_SLEW_MIN = -10.0

# Decisions of each threshold search, as (first, last) step
SEARCH_LOW = (0, 3)
SEARCH_HIGH = (4, 7)
SEARCH_FLASH = ((0, 3), (4, 7), (8, 11))

PHASE_FCLK = 10e6
DEFAULT_FCLK = 10e6

# Kit and simulator messages that void a run
FAILURES = re.compile(r"^\s*error\b|failed|timestep too small|singular matrix|"
                      r"gmin stepping failed|source stepping failed|transient op", re.IGNORECASE)
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)
RELTOL = "option reltol = 1e-3"
RETRY_RELTOL = "1e-4"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
CPU = re.compile(r"Process CPU time \(seconds\)\s*=\s*(\S+)")

# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

STAGE_NAMES = ("gain_m", "gain_z", "gain_p", "level_m", "level_z", "level_p", "t_read", "t_slew",
               "tau", "th_high", "th_low", "noise_rms", "track_tau", "track_tau_slope")
PARAM_NAMES = (["t_amp_gap"]
               + [f"stage{k}.{name}" for k in range(1, STAGES + 1) for name in STAGE_NAMES]
               + ["flash.th1", "flash.th2", "flash.th3"])
UNITS = {"gain": "V/V", "level": "V", "t_": "s", "tau": "s", "th": "V", "noise": "V rms",
         "track_tau_slope": "s/V"}


class BlocksError(Exception):
    pass


def write_params(path, params, fclk):
    """Parameter file of the model, one 'name value' a line in SI units."""
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise BlocksError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAM_NAMES if not math.isfinite(float(params[name]))]
    if bad or not math.isfinite(float(fclk)) or fclk <= 0:
        raise BlocksError(f"value is not finite for {', '.join(bad) or 'fclk'}")
    lines = ["# model parameters from the block simulations, SI units",
             f"fclk {float(fclk):.9g}"]
    stage = None
    for name in PARAM_NAMES:
        group = name.split(".")[0]
        if group != stage:
            lines.append(f"# {group}")
            stage = group
        lines.append(f"{name} {float(params[name]):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

def required_figures():
    names = ["vsup"]
    for s in range(1, STAGES + 1):
        for j in range(SAMPLES):
            names.append(f"x_{s}_{j}")
            names += [f"r_{s}_{j}_{t}" for t in READ_TIMES]
            names += [f"dh_{s}_{j}", f"dl_{s}_{j}"]
        for i in range(STEPS):
            names += [f"q_{s}_{i}", f"qh_{s}_{i}", f"ql_{s}_{i}"]
    for i in range(FLASH_STEPS):
        names += [f"f_{i}", f"f1_{i}", f"f2_{i}", f"f3_{i}"]
    names += ["pg_amp1", "pg_amp2", "cpu_s"]
    return names


def parse_log(path, required=None):
    """Figures an ngspice log prints as 'name = value'. The last value of a
    name counts. A missing log, a simulator failure, or a required figure
    that is missing or not a number raises BlocksError."""
    path = Path(path)
    if not path.is_file():
        raise BlocksError(f"{path}: no such log")
    figures, garbled = {}, {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if FAILURES.search(line):
            raise BlocksError(f"{path}:{number}: {line.strip()}")
        cpu = CPU.search(line)
        if cpu:
            line = f"cpu_s = {cpu[1]}"
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            garbled[match[1]] = (number, match[2])
            continue
        if not math.isfinite(value):
            garbled[match[1]] = (number, match[2])
            continue
        figures[match[1]] = value
        garbled.pop(match[1], None)
    required = required_figures() if required is None else required
    for name in required:
        if name in garbled:
            number, text = garbled[name]
            raise BlocksError(f"{path}:{number}: {name} is '{text}', not a number")
    missing = [name for name in required if name not in figures]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise BlocksError(f"{path}: no value for {shown}")
    return figures


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def dac_states(figures, stage):
    """Input, residue at T_READ and DAC state of each sample of a stage."""
    half = figures["vsup"] / 2
    samples = []
    for j in range(SAMPLES):
        state = int(figures[f"dh_{stage}_{j}"] > half) + int(figures[f"dl_{stage}_{j}"] > half) - 1
        samples.append((figures[f"x_{stage}_{j}"], figures[f"r_{stage}_{j}_{T_READ}"], state))
    return samples


def gains_and_levels(figures, stage):
    """One gain and a level for each DAC state, r = gain x + level, fitted
    by least squares over every input, in whichever state the comparators
    put it. Every state needs an input, and one of them a second."""
    samples = dac_states(figures, stage)
    states = (-1, 0, 1)
    inputs_of = {state: [x for x, _, d in samples if d == state] for state in states}
    empty = [state for state in states if not inputs_of[state]]
    if empty:
        raise BlocksError(f"stage {stage}: no input was decided D = {empty[0]:+d}")
    paired = [state for state in states if len(inputs_of[state]) >= 2]
    if not paired:
        raise BlocksError(f"stage {stage}: no DAC state holds two inputs, so the gain is unknown")
    for state in paired:
        inputs = inputs_of[state]
        if max(inputs) - min(inputs) < 0.05:
            raise BlocksError(f"stage {stage}: inputs at D = {state:+d} are "
                              f"{1e3 * (max(inputs) - min(inputs)):.1f} mV apart, under 50 mV")
    rows = [[x] + [1.0 if d == state else 0.0 for state in states] for x, _, d in samples]
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array([r for _, r, _ in samples]), rcond=None)
    gain = float(solution[0])
    params = {}
    for state, suffix, level in zip(states, ("m", "z", "p"), solution[1:]):
        params[f"gain_{suffix}"] = gain
        params[f"level_{suffix}"] = float(level)
    return params


def settling_fit(figures, stage):
    """t_slew and tau of the model's r(t) = r_read f(t) / f(t_read), f(t) =
    1 - exp(-(t - t_slew) / tau), from every amplification of a stage.

    tau comes from the tails alone, r(t) = r_read + b (exp(-t_read / tau) -
    exp(-t / tau)) with an amplitude b of its own for each amplification, so
    a tail that comes down from an overshoot fits as well as one that rises
    from zero. t_slew then gives the model the tails' amplitudes, b = r_read
    exp(t_slew / tau) / f(t_read), in least squares over the amplifications.
    Tails that come from the far side on the whole read as settled, with
    t_slew at T_SLEW_MIN."""
    times = np.array(FIT_TIMES, dtype=float)
    measured = np.array([[figures[f"r_{stage}_{j}_{t}"] for t in FIT_TIMES] for j in range(SAMPLES)])
    final = np.array([figures[f"r_{stage}_{j}_{T_READ}"] for j in range(SAMPLES)])
    tails = measured - final[:, None]

    def cost(tau):
        tau = np.asarray(tau, dtype=float)[..., None]
        basis = np.exp(-T_READ / tau) - np.exp(-times / tau)
        amplitudes = tails @ basis.T / np.sum(basis ** 2, axis=-1)
        left = tails[None, :, :] - amplitudes.T[..., None] * basis[:, None, :]
        return np.sum(left ** 2, axis=(-2, -1)), amplitudes.T

    taus = np.exp(np.linspace(np.log(0.3), np.log(40.0), 400))
    best_tau = taus[int(np.argmin(cost(taus)[0]))]
    for span in (0.02, 0.002):
        taus = best_tau * np.exp(np.linspace(-span, span, 41))
        best_tau = taus[int(np.argmin(cost(taus)[0]))]
    if best_tau >= 39.0 or best_tau <= 0.31:
        raise BlocksError(f"stage {stage}: settling fit ran to the edge of its range (tau {best_tau:.3g} ns)")

    amplitudes = cost([best_tau])[1][0]
    ratio = float(amplitudes @ final / (final @ final))
    start = ratio / (1 + math.exp(-T_READ / best_tau) * ratio)
    slew = best_tau * math.log(start) if start > 0 else -math.inf
    slew = max(slew, T_SLEW_MIN)
    if slew >= min(FIT_TIMES):
        raise BlocksError(f"stage {stage}: settling starts {slew:.3g} ns into amplification, "
                          "after the first reading of the fit")
    return slew * 1e-9, best_tau * 1e-9


def threshold(inputs, decisions, half, what):
    """Middle of the bracket that the search's decisions leave."""
    low = [v for v, d in zip(inputs, decisions) if d <= half]
    high = [v for v, d in zip(inputs, decisions) if d > half]
    if not low or not high:
        raise BlocksError(f"{what}: every decision was {'1' if not low else '0'}, "
                          "so the threshold lies outside the search")
    return (max(low) + min(high)) / 2


def stage_thresholds(figures, stage):
    half = figures["vsup"] / 2
    result = {}
    for name, (first, last), key in (("th_low", SEARCH_LOW, "ql"), ("th_high", SEARCH_HIGH, "qh")):
        steps = range(first, last + 1)
        result[name] = threshold([figures[f"q_{stage}_{i}"] for i in steps],
                                 [figures[f"{key}_{stage}_{i}"] for i in steps], half,
                                 f"stage {stage} {name}")
    return result


def flash_thresholds(figures):
    half = figures["vsup"] / 2
    result = {}
    for number, (first, last) in enumerate(SEARCH_FLASH, start=1):
        steps = range(first, last + 1)
        result[f"flash.th{number}"] = threshold([figures[f"f_{i}"] for i in steps],
                                                [figures[f"f{number}_{i}"] for i in steps], half,
                                                f"flash th{number}")
    return result


def parameters(figures):
    """The model's parameters, without fclk, from the figures of one run."""
    params = {}
    window = (figures["pg_amp1"] + figures["pg_amp2"]) / 2
    params["t_amp_gap"] = 0.5 / PHASE_FCLK - window
    for stage in range(1, STAGES + 1):
        values = gains_and_levels(figures, stage)
        values["t_read"] = T_READ * 1e-9
        values["t_slew"], values["tau"] = settling_fit(figures, stage)
        values.update(stage_thresholds(figures, stage))
        # The deck has no .noise or .ac analysis yet, so the model runs
        # without noise and tracking error. The pending list says so.
        values["noise_rms"] = 0.0
        values["track_tau"] = 0.0
        values["track_tau_slope"] = 0.0
        params.update({f"stage{stage}.{name}": value for name, value in values.items()})
    params.update(flash_thresholds(figures))
    return params


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def write_deck(run_dir, reltol=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BlocksError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist, BENCH, FLASH):
        if not Path(path).is_file():
            raise BlocksError(f"{path}: no such file")
    bench = BENCH.read_text()
    if reltol is not None:
        if bench.count(RELTOL) != 1:
            raise BlocksError(f"{BENCH}: no single '{RELTOL}' line to tighten")
        bench = bench.replace(RELTOL, f"option reltol = {reltol}")
    lines = [
        "viera-pipe model blocks: drawn stages, their loads and the flash for the model's parameters",
        f".include {header}",
        f".include {netlist}",
        f".include {FLASH}",
        bench,
        ".end",
    ]
    deck = Path(run_dir) / DECK
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(run_dir, reltol=None):
    deck = write_deck(run_dir, reltol)
    log = Path(run_dir) / LOG
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT)
    return result.returncode, log


def simulate(run_dir):
    """Run the block deck in run_dir and return the model's parameters. A
    run that stops on 'timestep too small' runs once more at the header's
    reltol of 1e-4 (design notes, section 9.11); its first log is kept."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    status, log = run_deck(run_dir)
    if TIMESTEP.search(log.read_text(errors="replace")):
        first = log.with_name("model_blocks_first.log")
        log.replace(first)
        print(f"model_blocks: timestep too small at reltol 1e-3 (see {first.name}), "
              f"run again at reltol {RETRY_RELTOL}")
        status, log = run_deck(run_dir, RETRY_RELTOL)
    if status != 0:
        raise BlocksError(f"ngspice exited with {status}, see {log}")
    return parameters(parse_log(log))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.model_blocks RUN_DIR", file=sys.stderr)
        return 2
    run_dir = Path(argv[0])
    try:
        fclk = float(os.environ.get("SIGNOFF_FCLK") or DEFAULT_FCLK)
        params = simulate(run_dir)
        write_params(run_dir / PARAMS, params, fclk)
        cpu = parse_log(run_dir / LOG, ["cpu_s"])["cpu_s"]
    except (BlocksError, ValueError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    print(f"fclk = {fclk:.9g}")
    for name in PARAM_NAMES:
        print(f"{name} = {params[name]:.6g}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
