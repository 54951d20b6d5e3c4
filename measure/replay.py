# =============================================================================
# replay.py  adc_logic run on a converter's recorded decision lines
# =============================================================================
"""The ramp deck simulates the analog macro with its decision loads and
records CLKD, PDS and the fifteen decisions. Here each recorded line becomes a
piecewise-linear source that crosses mid-supply when the line did, and
adc_logic runs on them through the bridges and d_cosim of
benches/common/logic.sp. The logic drives nothing back into the analog part,
so the codes are those of one run with the logic inside."""

import subprocess
from pathlib import Path

import numpy as np

from measure.record import RecordError, crossings, read_columns

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "benches" / "common" / "logic.sp"
LIBRARY = ROOT / "build" / "logic" / "adc_logic.so"

LINES = ["CLKD", "PDS"] + [f"DH{k}" for k in range(1, 7)] + [f"DL{k}" for k in range(1, 7)] \
    + [f"DF{k}" for k in range(1, 4)]
SUPPLY = "v(vdda)"

# Edge of each replayed transition. A pulse shorter than two edges is a
# glitch that the bridge's 0.3 and 0.7 VDD thresholds would not both see.
EDGE = 50e-12


def column(line):
    return f"v({line.lower()})"


def transitions(time, signal, level):
    """Crossings of level as (time, new state), glitches removed."""
    events = [(t, 1) for t in crossings(time, signal, level, rising=True)]
    events += [(t, 0) for t in crossings(time, signal, level, rising=False)]
    events.sort()
    kept = []
    for instant, state in events:
        if kept and instant - kept[-1][0] < 2 * EDGE:
            kept.pop()
            continue
        kept.append((instant, state))
    return kept


def pwl_points(start_state, events, vdd):
    """Corner points of a source that follows the recorded line."""
    points = [(0.0, start_state * vdd)]
    state = start_state
    for instant, new in events:
        if new == state:
            raise RecordError(f"transition to {new} at {instant:g} s from the same state")
        begin = instant - EDGE / 2
        if begin <= points[-1][0]:
            raise RecordError(f"transition at {instant:g} s too close to the one before")
        points.append((begin, state * vdd))
        points.append((instant + EDGE / 2, new * vdd))
        state = new
    return points


def replay_deck(columns, stop):
    """Deck that runs adc_logic on the recorded lines."""
    time = columns["time"]
    vdd = float(columns[SUPPLY][-1])
    if not 0.9 < vdd < 1.5:
        raise RecordError(f"supply reads {vdd:g} V at the end of the record")
    level = 0.5 * vdd
    if not LIBRARY.is_file():
        raise RecordError(f"{LIBRARY}: logic library not built (make logic)")
    logic = LOGIC.read_text().replace("$ROOT", str(ROOT))

    lines = ["viera-pipe replay: adc_logic on recorded decisions",
             f".param vdd = {vdd:.6g}"]
    for line in LINES:
        signal = columns[column(line)]
        points = pwl_points(int(signal[0] > level), transitions(time, signal, level), vdd)
        body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        lines.append(f"Vrec_{line.lower()} {line} 0 pwl({body})")
    lines += [logic,
              f".tran 0.1n {stop:.6e} 0 1n",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "let code = v(code)",
              "let valid = v(VALID)",
              "wrdata replay.txt code valid",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def replay(decisions, folder=None):
    """Run adc_logic on a decisions record; returns time, code and VALID."""
    columns = read_columns(decisions, ["time", SUPPLY] + [column(line) for line in LINES])
    folder = Path(folder) if folder else Path(decisions).parent / "replay"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "replay.sp"
    deck.write_text(replay_deck(columns, float(columns["time"][-1])))
    (folder / "replay.txt").unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "replay.log").write_text(log)
    # A d_cosim that fails to load its library leaves ngspice running with
    # the code at zero, so its message is an error here.
    trouble = [line for line in log.splitlines()
               if "error" in line.lower() or "cannot open" in line.lower() or "failed" in line.lower()]
    if result.returncode != 0 or trouble:
        raise RecordError(f"{deck}: replay failed: {trouble[0] if trouble else 'exit ' + str(result.returncode)}")

    out = read_columns(folder / "replay.txt", ["time", "code", "valid"])
    return out["time"], out["code"], out["valid"]


def with_logic(record, names, decisions):
    """Columns of a record with code and valid taken from the replay of its
    decisions record, on the record's own time points."""
    columns = read_columns(record, [name for name in names if name not in ("code", "valid")])
    code_time, code, valid = replay(decisions)
    columns["code"] = np.interp(columns["time"], code_time, code)
    columns["valid"] = np.interp(columns["time"], code_time, valid)
    return columns
