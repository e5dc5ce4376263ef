#!/usr/bin/env python3
# ==============================================================================
# model.py   Held samples and spectra of the real-number model
# ==============================================================================

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "record.sv", ROOT / "model" / "cestwopathhold_model.sv")
FIELDS = ("gain", "offset", "shift", "cubic", "residue", "droop")
PATHS = ("a", "b")
PERIOD = {"fast": 50e-9, "slow": 400e-9}      # s
AMPLITUDE = 0.8 * 10 ** (-1 / 20)             # V, -1 dBFS


# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------

def tool(name):
    found = shutil.which(name)
    if not found:
        raise MeasureError(f"{name} is not on PATH, so the model can't run")
    return found


# The record bench bounds its own run by a count of clock periods, so no time-out is set here.
def run(command, **options):
    done = subprocess.run(command, capture_output=True, text=True, **options)
    return done, (done.stdout + done.stderr).strip()[-2000:]


def overrides(parameters, mode):
    """The iverilog -P options that put one mode's parameters of both paths into the record bench."""
    if mode not in PERIOD:
        raise MeasureError(f"mode {mode!r} is neither fast nor slow")
    if not isinstance(parameters, dict):
        raise MeasureError("the parameters are not a table of paths a and b")
    if sorted(parameters) != sorted(PATHS):
        raise MeasureError(f"the parameters hold paths {sorted(parameters)}, not a and b")
    options = []
    for path in PATHS:
        fields = parameters[path]
        if not isinstance(fields, dict):
            raise MeasureError(f"path {path} is not a table of {', '.join(FIELDS)}")
        if sorted(fields) != sorted(FIELDS):
            raise MeasureError(f"path {path} holds {sorted(fields)}, not {sorted(FIELDS)}")
        for field in FIELDS:
            try:
                value = float(fields[field])
            except (TypeError, ValueError):
                raise MeasureError(f"{field} of path {path} is {fields[field]!r}, not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{field} of path {path} is not finite")
            options.append(f"-Precord.{mode.upper()}_{field.upper()}_{path.upper()}={value:.17e}")
    return options


def compile_model(parameters, folder, mode="fast"):
    """Compile the record bench for one parameter set into folder, or reuse the image compiled before."""
    folder = Path(folder).resolve()
    if folder in (ROOT, SOURCES[0].parent):
        raise MeasureError(f"{folder} is a source folder, and the model is compiled under build/ or a scratch folder")
    folder.mkdir(parents=True, exist_ok=True)
    options = overrides(parameters, mode)
    key = hashlib.sha1("\n".join(options).encode())
    for source in SOURCES:
        key.update(source.read_bytes())
    image = folder / f"model_{key.hexdigest()[:16]}.vvp"
    if image.is_file():
        return image

    # compile under a private name, so a parallel run never sees half an image
    partial = image.with_suffix(f".{os.getpid()}.part")
    command = [tool("iverilog"), "-g2012", "-o", str(partial), *options, *map(str, SOURCES)]
    done, log = run(command)
    if done.returncode != 0 or not partial.is_file():
        raise MeasureError(f"iverilog failed ({done.returncode}): {log}")
    partial.replace(image)
    return image


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read_record(path, samples):
    """The held samples of a record file, which must hold exactly samples values and end with `end N`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip() != f"end {samples}":
        last = lines[-1].strip() if lines else "nothing"
        raise MeasureError(f"{path}: ends with {last!r}, not 'end {samples}', so the record is short")
    values = lines[:-1]
    if len(values) != samples:
        raise MeasureError(f"{path}: holds {len(values)} held samples, not {samples}")
    try:
        held = np.array([float(line) for line in values])
    except ValueError:
        raise MeasureError(f"{path}: a line is not a number") from None
    if not np.all(np.isfinite(held)):
        raise MeasureError(f"{path}: a held sample is not finite")
    return held


def record(parameters, folder, fin, mode="fast", amplitude=AMPLITUDE, samples=measure.RECORD,
           period=None, duty=0.5, first="a", phase=0.0, output=None):
    """Held samples of the model for one mode's parameters and a sine input, path `first` first.

    The record file is kept at output when one is given, and removed otherwise.
    """
    if first not in PATHS:
        raise MeasureError(f"first path {first!r} is neither a nor b")
    period = PERIOD.get(mode) if period is None else period
    image = compile_model(parameters, folder, mode)
    folder = image.parent
    keep = output is not None
    output = Path(output).resolve() if keep else folder / f"record_{os.getpid()}_{image.stem}.txt"
    output.unlink(missing_ok=True)

    stimulus = {
        "FIN": f"{fin:.17e}",
        "AMPLITUDE": f"{amplitude:.17e}",
        "PHASE": f"{phase:.17e}",
        "PERIOD": f"{period:.17e}",
        "DUTY": f"{duty:.17e}",
        "SPEED": "1" if mode == "fast" else "0",
        "SAMPLES": str(int(samples)),
        "FIRST": first,
        "OUTPUT": str(output),
    }
    command = [tool("vvp"), "-n", str(image), *(f"+{name}={value}" for name, value in stimulus.items())]
    done, log = run(command, cwd=folder)
    if done.returncode != 0:
        raise MeasureError(f"vvp failed ({done.returncode}): {log}")
    if "ERROR:" in log:
        raise MeasureError(f"the model reported an error: {log}")
    held = read_record(output, samples)
    if not keep:
        output.unlink()
    return held


# ------------------------------------------------------------------------------
# Spectrum of a coherent record of any even length
# ------------------------------------------------------------------------------

def figures(samples, signal_bin):
    """SFDR, image, SNDR and signal level of a coherent record of held samples, as measure.spectrum_figures
    gives them, for any even length. sfdr_all_db counts every spur, the image included, so it is the lower of
    the SFDR and the image rejection.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 8 or count % 2:
        raise MeasureError(f"a record of {count} held samples is not an even length of 8 or more")
    if not 0 < signal_bin < count // 2 or 4 * signal_bin == count:
        raise MeasureError(f"signal bin {signal_bin} of {count} is at DC, fs/2 or its own image")
    found = measure.spectrum_figures(samples, signal_bin, count)
    return found | {"sfdr_all_db": min(found["sfdr_db"], -found["image_dbc"])}


def signal_bin(fin, samples, period):
    """The bin of fin in a record of held samples at 2 / period, which must be a whole number."""
    exact = fin * samples * period / 2
    nearest = round(exact)
    if abs(exact - nearest) > 1e-6:
        raise MeasureError(f"{fin} Hz lies at bin {exact:.6f} of {samples}, so the record is not coherent")
    return nearest


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Held samples and spectrum of the real-number model.")
    parser.add_argument("parameters", help="JSON file of paths a and b, or of modes fast and slow")
    parser.add_argument("--mode", choices=sorted(PERIOD), default="fast")
    parser.add_argument("--fin", type=float, help="Hz, default bin 15 of 128")
    parser.add_argument("--samples", type=int, default=measure.RECORD)
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE)
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--first", choices=PATHS, default="a")
    parser.add_argument("--phase", type=float, default=0.0)
    parser.add_argument("--build", default=str(ROOT / "build" / "model" / "records"))
    parser.add_argument("--out", help="file for the held samples")
    arguments = parser.parse_args(argv)

    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{arguments.parameters}: {error}") from None
    if not isinstance(parameters, dict):
        raise MeasureError(f"{arguments.parameters} holds no parameter table")
    parameters = parameters.get(arguments.mode, parameters)
    period = PERIOD[arguments.mode]
    fin = arguments.fin if arguments.fin is not None else measure.SIGNAL_BIN / measure.RECORD * 2 / period
    bin = signal_bin(fin, arguments.samples, period)

    held = record(parameters, arguments.build, fin, arguments.mode, arguments.amplitude, arguments.samples,
                  period, arguments.duty, arguments.first, arguments.phase, arguments.out)
    for name, value in figures(held, bin).items():
        print(f"{name:12s} {value:10.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model.py: {error}")
