#!/usr/bin/env python3
# ==============================================================================
# model_bench.py   Model fitted and run beside the transistor record
# ==============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "model.sp"
PERIOD = {"fast": 50e-9, "slow": 400e-9}
FLOOR_DBC = -70.0


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so this bench must run under signoff")
    return value


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasureError(f"{DECK.name}: expected the line {old!r} exactly once")
    return text.replace(old, new)


def write_deck(folder, mode, record):
    """The bench deck with the run's corner header and cells, its own includes made absolute."""
    text = DECK.read_text()
    text = replace_once(text, ".include ../spice/cestwopathhold.spice",
                        f".include {environment('SIGNOFF_HEADER')}\n"
                        f".include {environment('SIGNOFF_NETLIST')}\n"
                        f".include {ROOT / 'spice' / 'cestwopathhold.spice'}")
    text = replace_once(text, ".include fixture.inc", f".include {ROOT / 'bench' / 'fixture.inc'}")
    text = replace_once(text, ".param fast   = 1", f".param fast   = {int(mode == 'fast')}")
    text = replace_once(text, ".param record = 1", f".param record = {int(record)}")
    (folder / "run.sp").write_text(text)


def simulate(folder, records):
    """Run the deck in its folder; a failed run or a record cut short is an error."""
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    for name, stop in records:
        path = folder / name
        if not path.is_file():
            raise MeasureError(f"ngspice wrote no {name}, see {folder / 'ngspice.log'}")
        time = measure.vector(measure.read_raw(path), "time")
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{name} ends at {time[-1]:.4g} s, short of {stop:.4g} s")


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the model and compare it with the transistor record")
    parser.add_argument("--mode", choices=sorted(PERIOD), default="fast")
    parser.add_argument("--fit-only", action="store_true", help="fit and run the model, without the transistor record")
    arguments = parser.parse_args(argv[1:])

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        period = PERIOD[arguments.mode]
        lead = 0.4e-6 if arguments.mode == "fast" else 3e-6
        records = [("fit.raw", lead + 18 * period)]
        if not arguments.fit_only:
            records.append(("spectrum.raw", lead + 65 * period))
        write_deck(folder, arguments.mode, not arguments.fit_only)
        simulate(folder, records)

        # fit
        sample = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
        parameters = fit.fit_record(folder / "fit.raw", folder / "post.txt", folder / "parameters.json",
                                    environment("SIGNOFF_CORNER"), sample)
        print("\n".join(fit.printed(parameters)))
        print(f"shift_skew_ps = {1e12 * (parameters['b']['shift'] - parameters['a']['shift']):.6g}")

        # model record of the spectrum tone, and the transistor record beside it
        fin = measure.SIGNAL_BIN * 2 / (measure.RECORD * period)
        modelled = measure.spectrum_figures(model.record(parameters, folder / "model", fin, mode=arguments.mode))
        if not arguments.fit_only:
            samples, _ = post.spectrum_record(folder / "spectrum.raw")
            transistor = measure.spectrum_figures(samples)
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    for name in ("image_dbc", "sfdr_db", "sndr_db"):
        print(f"model_{name} = {modelled[name]:.6g}")
    if arguments.fit_only:
        return 0
    both_low = transistor["image_dbc"] < FLOOR_DBC and modelled["image_dbc"] < FLOOR_DBC
    gap = 0.0 if both_low else abs(modelled["image_dbc"] - transistor["image_dbc"])
    for name in ("image_dbc", "sfdr_db", "sndr_db"):
        print(f"transistor_{name} = {transistor[name]:.6g}")
    print(f"image_gap_db = {gap:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
