# =============================================================================
# results_table.py  README results table from a signoff run
# =============================================================================

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

from measure.record import RecordError
from measure.speed import read_usage

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

ROWS = [
    ("main_tt", "ramp", "Ramp code error, typical corner", "LSB", "at most 1.5"),
    ("ramp_error", "ramp", "Ramp code error, 100 samples", "LSB", "at most 1.5"),
    ("ramp_error_20m", "ramp", "Ramp code error at 20 MS/s (stretch)", "LSB", "at most 1.5"),
    ("active_power", "ramp", "Analog power at 10 MS/s", "mW", "at most 1.7"),
    ("wake_time", "wake", "Wake-up to codes within 1 LSB", "us", "at most 1.0"),
    ("pd_current", "pd", "Sleep current, clock running", "uA", "at most 2.0"),
    ("residue_error", "residue", "Residue error 45 ns into amplification", "%FS", "at most 0.3"),
    ("phase_margin", "loop", "Differential loop phase margin", "deg", "at least 60"),
    ("cm_phase_margin", "loop", "Common-mode loop phase margin", "deg", "at least 60"),
    ("boost_phase_margin", "loop", "Cascode boost loop phase margin", "deg", "at least 60"),
    ("bias_startup", "startup", "Bias start-up to 1% of final", "us", "at most 1.0"),
    ("model_agreement", "ramp", "Model against transistor codes on the ramp", "LSB", "at most 1.0"),
    ("sndr", "model", "SNDR near Nyquist at -0.5 dBFS, worst seed", "dB", "at least 46"),
    ("sndr_stretch", "model", "SNDR stretch, worst seed", "dB", "at least 48.5"),
    ("sndr_20m", "model", "SNDR at 20 MS/s (stretch), worst seed", "dB", "at least 46"),
    ("dnl", "model", "DNL from a code histogram, worst seed", "LSB", "at most 0.5"),
    ("inl", "model", "INL from a code histogram, worst seed", "LSB", "at most 1.0"),
    ("missing_codes", "model", "Missing codes, worst seed", "codes", "at most 0"),
    ("logic_bench", "logic", "Logic bench failures", "count", "at most 0"),
    ("logic_reset", "reset", "Unknown outputs after reset", "count", "at most 0"),
    ("flow_violations", "flow", "Routing violations", "count", "at most 0"),
    ("setup_slack_slow", "flow", "Setup slack, slow corner", "ns", "at least 0"),
    ("hold_slack_slow", "flow", "Hold slack, slow corner", "ns", "at least 0"),
    ("setup_slack_fast", "flow", "Setup slack, fast corner", "ns", "at least 0"),
    ("hold_slack_fast", "flow", "Hold slack, fast corner", "ns", "at least 0"),
]

BENCHES = ["ramp", "wake", "pd", "residue", "loop", "startup", "model"]
WORST = {"at least": min, "at most": max}


def cpu_minutes(logs):
    """CPU minutes of each ngspice log from its rusage, keyed by its run
    folder. A log with no rusage figure is left out."""
    minutes = defaultdict(float)
    for log in sorted(logs):
        try:
            minutes[log.parent] += read_usage(log)["cpu_s"] / 60
        except RecordError:
            continue
    return dict(minutes)


def run_minutes(spec_folder, bench):
    """CPU minutes of each run of a bench, keyed by the run folder's name.
    A command bench may run ngspice more than once, so every log of the run
    folder counts."""
    return {folder.name: value for folder, value in cpu_minutes((spec_folder / bench).glob("*/*.log")).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="README results table from a signoff run")
    parser.add_argument("out_folder", help="signoff's out folder, for example build/signoff/adc")
    parser.add_argument("others", nargs="*", help="out folders of further configurations, for their CPU time")
    args = parser.parse_args(argv)

    out = Path(args.out_folder)
    values_file = out / "spec" / "values.csv"
    if not values_file.is_file():
        print(f"results_table: {values_file} is missing", file=sys.stderr)
        return 1

    values = defaultdict(dict)
    with open(values_file) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = (float(record["value"]), record["netlist"])

    print("| Row | Figure | Limit | " + " | ".join(CORNERS) + " | Source |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row, bench, about, unit, limit in ROWS:
        cells, sources = [], set()
        worst = WORST[limit.rsplit(" ", 1)[0]]
        for corner in CORNERS:
            found = [value for key, value in values.get(row, {}).items() if key.startswith(corner)]
            if found:
                cells.append(f"{worst(value for value, _ in found):.4g}")
                sources.update(netlist for _, netlist in found)
            else:
                cells.append("")
        source = ", ".join(sorted(sources)) or "not measured"
        print(f"| {row} | {about} ({unit}) | {limit} | " + " | ".join(cells) + f" | {source} |")

    print()
    print("| Bench | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    total = 0.0
    for bench in BENCHES:
        minutes = run_minutes(out / "spec", bench)
        cells = []
        for corner in CORNERS:
            runs = []
            for label, fast in (("", False), (" at 20 MHz", True)):
                group = [value for name, value in minutes.items()
                         if (name == corner or name.startswith(corner + "_")) and ("fclk_2" in name) == fast]
                if len(group) == 1:
                    runs.append(f"{group[0]:.1f}{label}")
                elif group:
                    runs.append(f"{len(group)} runs of {min(group):.1f} to {max(group):.1f}{label}")
            cells.append(", ".join(runs))
        print(f"| {bench} | " + " | ".join(cells) + " |")
        total += sum(minutes.values())
    print()
    print(f"CPU minutes of these runs in all: {total:.0f}")

    if args.others:
        print()
        print("| Configuration | ngspice runs | CPU minutes |")
        print("|---|---|---|")
        for folder in [out] + [Path(other) for other in args.others]:
            runs = list(cpu_minutes((folder / "spec").glob("*/*/*.log")).values())
            print(f"| {folder.name} | {len(runs)} | {sum(runs):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
