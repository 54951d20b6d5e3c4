# =============================================================================
# speed.py  run cost of a slice and residue agreement
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure.record import RecordError, crossings, midlevel, read_columns

STAGES = 6
RESIDUES = [f"res{stage}" for stage in range(1, STAGES + 1)]

# Lines of ngspice's 'rusage all' and the name each figure is printed under.
# The analysis time is elapsed time in this build, so the process's own CPU
# time comes from the line the deck prints after rusage.
USAGE = {
    "Process CPU time (seconds)": "cpu_s",
    "Total analysis time (seconds)": "elapsed_s",
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
}

# The residue is read this long before its amplification phase falls.
READ_BEFORE = 0.5e-9


def read_usage(log):
    """Figures of the last 'rusage all' in an ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.search(r"(Process CPU time \(seconds\))\s*=\s*(\S+)\s*$", line)
        match = match or re.fullmatch(r"\s*(.+?)\s*=\s*(\S+)\s*", line)
        if match and match[1] in USAGE:
            try:
                found[USAGE[match[1]]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: '{line.strip()}' is not a number") from None
    missing = [name for name in USAGE.values() if name not in found]
    if missing:
        raise RecordError(f"{path}: no rusage figures for {', '.join(missing)}")
    return found


def clock_cycles(record):
    """Rising CLK edges in a ramp record."""
    columns = read_columns(record, ["time", "clk"])
    edges = crossings(columns["time"], columns["clk"], midlevel(columns["clk"]), rising=True)
    if len(edges) == 0:
        raise RecordError(f"{record}: CLK never rises")
    return len(edges)


def cost(log, record):
    usage = read_usage(log)
    cycles = clock_cycles(record)
    matrix = usage["factor_s"] + usage["solve_s"]
    return {
        "cycles": cycles,
        "cpu_s": usage["cpu_s"],
        "cpu_s_per_cycle": usage["cpu_s"] / cycles,
        "accepted": usage["accepted"],
        "rejected": usage["rejected"],
        "iterations": usage["iterations"],
        "load_share": usage["load_s"] / usage["elapsed_s"],
        "matrix_share": matrix / usage["elapsed_s"],
    }


def end_of_amplification(record):
    """Each stage's residue just before each fall of its amplification phase.
    Odd stages amplify on PH2 and even stages on PH1."""
    columns = read_columns(record, ["time", "ph1", "ph2"] + RESIDUES)
    time = columns["time"]
    values = {}
    for stage, name in enumerate(RESIDUES, start=1):
        phase = columns["ph2"] if stage % 2 else columns["ph1"]
        falls = crossings(time, phase, midlevel(phase), rising=False) - READ_BEFORE
        values[stage] = (falls, np.interp(falls, time, columns[name]))
    return values


def own_errors(values):
    """Each stage's residue less twice its input, which the stage before
    it held at its last amplification end. Stage 1's input is the bench's,
    the same in every run, so its residue stands as it is. Both runs take
    the same decisions, so the DAC term drops out of a difference."""
    own = {1: values[1]}
    for stage in range(2, STAGES + 1):
        ends, residues = values[stage]
        input_ends, inputs = values[stage - 1]
        index = np.searchsorted(input_ends, ends) - 1
        keep = index >= 0
        own[stage] = (ends[keep], residues[keep] - 2 * inputs[index[keep]])
    return own


def residue_agreement(record, reference):
    """Largest difference of every stage's residue, in volts, between two
    runs of the same slice, over the amplification ends both records hold."""
    return agreement(end_of_amplification(record), end_of_amplification(reference))


def own_error_agreement(record, reference):
    """Largest difference of every stage's own error, in volts."""
    return agreement(own_errors(end_of_amplification(record)), own_errors(end_of_amplification(reference)))


def agreement(ours, theirs):
    worst = {}
    for stage in ours:
        ends, residues = ours[stage]
        reference_ends, reference_residues = theirs[stage]
        count = min(len(ends), len(reference_ends))
        if count == 0:
            raise RecordError(f"stage {stage} never amplifies in one of the records")
        if np.any(np.abs(ends[:count] - reference_ends[:count]) > 2e-9):
            raise RecordError(f"stage {stage}: the two records' phases differ by more than 2 ns")
        worst[stage] = float(np.max(np.abs(residues[:count] - reference_residues[:count])))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run cost of a ramp slice, and residue agreement")
    commands = parser.add_subparsers(dest="command", required=True)
    cost_parser = commands.add_parser("cost", help="CPU seconds a clock cycle of one run")
    cost_parser.add_argument("run", help="run folder with run.log and ramp.txt")
    compare_parser = commands.add_parser("compare", help="residues of a run against a reference run")
    compare_parser.add_argument("run", help="run folder with residues.txt")
    compare_parser.add_argument("reference", help="reference run folder with residues.txt")
    args = parser.parse_args(argv)

    try:
        if args.command == "cost":
            figures = cost(Path(args.run) / "run.log", Path(args.run) / "ramp.txt")
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
        else:
            ours, theirs = Path(args.run) / "residues.txt", Path(args.reference) / "residues.txt"
            worst = residue_agreement(ours, theirs)
            for stage, difference in worst.items():
                print(f"residue{stage}_diff_mv = {difference * 1e3:.4f}")
            print(f"residue_diff_mv = {max(worst.values()) * 1e3:.4f}")
            own = own_error_agreement(ours, theirs)
            for stage, difference in own.items():
                print(f"own_error{stage}_diff_mv = {difference * 1e3:.4f}")
            print(f"own_error_diff_mv = {max(own.values()) * 1e3:.4f}")
    except RecordError as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
