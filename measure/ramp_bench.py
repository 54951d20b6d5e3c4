# =============================================================================
# ramp_bench.py  transistor ramp, then the model on its instants
# =============================================================================
"""The ramp bench. The ramp deck runs on the whole converter, the codes come
from adc_logic replayed on its decisions, and at 10 MS/s the model then
converts the input of each of the same 100 sampling instants with parameters
from block simulations of this corner. model_agree_lsb is the largest
difference between the two codes of one instant."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import deck, model, model_blocks, ramp
from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ramp.sp"
FIRST_CLOCK = 12
TITLE = "viera-pipe ramp: whole converter on transistors, 100-sample staircase ramp"


def agreement(run_dir, codes_table):
    """Largest code difference of the model against the transistors."""
    table = np.loadtxt(codes_table, ndmin=2)
    inputs = run_dir / "model_inputs.txt"
    np.savetxt(inputs, table[:, 1], fmt="%.9f")
    params, _ = model.parameters(run_dir)
    codes = model.run_model(params, run_dir / "model_codes.txt", len(table), 2 * model.seed() + 1,
                            inputs=inputs)
    return int(np.max(np.abs(codes - table[:, 2].astype(int))))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transistor ramp and model agreement")
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)

    try:
        log = deck.run(deck.compose(DECK, TITLE), run_dir)
    except deck.DeckError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("analog_mw", "Process CPU time")):
            print(line.strip())

    codes_table = run_dir / "codes.txt"
    status = ramp.main([str(run_dir / "ramp.txt"), "--decisions", str(run_dir / "decisions.txt"),
                        "--first-clock", str(FIRST_CLOCK), "--codes-out", str(codes_table)])
    if status != 0:
        return status

    # model_agreement has no 20 MS/s row, so the model runs at 10 MS/s alone.
    if model.clock() != model.CLOCK:
        return 0
    try:
        print(f"model_agree_lsb = {agreement(run_dir, codes_table)}")
    except (RecordError, deck.DeckError, model_blocks.BlocksError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
