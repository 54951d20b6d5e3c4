# =============================================================================
# model.py  model run on parameters from block simulations
# =============================================================================
"""The model bench. The block simulations of measure.model_blocks run first,
at this run's corner and mismatch seed, and write the parameter file. The
real-number model (model/adc_model.sv, built once by make) then converts a
4096-point coherent sine near Nyquist at -0.5 dBFS for the spectrum, and a
separate sine overdriven to +1 dBFS over 2^17 samples for the code
histogram."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from measure import histogram, model_blocks, spectrum
from measure.codes import read_codes
from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "adc_model"

FULL_SCALE = 0.4
CLOCK = 10e6

# Records
# Both cycle counts are odd, so that every sample falls on its own phase of
# the sine, and both put the input close to Nyquist.
SINE_SAMPLES    = 4096
SINE_CYCLES     = 2047
SINE_DBFS       = -0.5
HISTOGRAM_SAMPLES = 2 ** 17
HISTOGRAM_CYCLES  = 65533
HISTOGRAM_DBFS    = 1.0


def amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def run_model(params, out, samples, seed, cycles=None, peak=None, inputs=None):
    """Codes of one model record, one a sample, written to out."""
    if not MODEL.is_file():
        raise RecordError(f"{MODEL} is missing; build it with make model_build")
    command = [str(MODEL), f"+params={params}", f"+out={out}", f"+samples={samples}", f"+seed={seed}"]
    if inputs is not None:
        command.append(f"+inputs={inputs}")
    else:
        command += [f"+cycles={cycles}", f"+amplitude={peak:.9g}"]
    log = Path(out).with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RecordError(f"model exited {status}, see {log}")
    codes = read_codes(out)
    if len(codes) != samples:
        raise RecordError(f"{out}: {len(codes)} codes, {samples} wanted")
    return codes


def clock():
    return float(os.environ.get("SIGNOFF_FCLK") or CLOCK)


def seed():
    return int(os.environ.get("SIGNOFF_SEED") or 0)


def parameters(run_dir):
    """Block simulations of this corner and sample, and their parameter
    file."""
    params = model_blocks.simulate(run_dir)
    path = Path(run_dir) / "params.txt"
    model_blocks.write_params(path, params, clock())
    return path, params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model run on parameters from block simulations")
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    run_dir = Path(args.run_dir)

    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    print(f"model: corner {corner}, mismatch seed {seed()}, fclk {clock():g} Hz")
    try:
        params_path, params = parameters(run_dir)
        for name, value in params.items():
            print(f"{name} = {value:.6g}")

        # The noise of the two records is drawn from two seeds of this sample.
        sine = run_model(params_path, run_dir / "sine_codes.txt", SINE_SAMPLES, 2 * seed() + 1,
                         cycles=SINE_CYCLES, peak=amplitude(SINE_DBFS))
        dynamic = spectrum.analyse(sine)
        density = run_model(params_path, run_dir / "histogram_codes.txt", HISTOGRAM_SAMPLES, 2 * seed() + 2,
                            cycles=HISTOGRAM_CYCLES, peak=amplitude(HISTOGRAM_DBFS))
        static = histogram.analyse(density)
    except (RecordError, model_blocks.BlocksError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {dynamic['sndr_db']:.3f}")
    print(f"sfdr_db = {dynamic['sfdr_db']:.3f}")
    print(f"enob = {dynamic['enob']:.3f}")
    print(f"signal_dbfs = {dynamic['signal_dbfs']:.3f}")
    print(f"dnl_lsb = {static['dnl_lsb']:.4f}")
    print(f"inl_lsb = {static['inl_lsb']:.4f}")
    print(f"missing_codes = {static['missing_codes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
