#!/usr/bin/env python3
# ==============================================================================
# fit.py   Model parameters of both paths from a fit record
# ==============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

# Two tones, or one tone over a staircase of shuffled levels, give a condition number of 6 to 8.
# One tone alone gives thousands, because the previous output is then nearly a mix of the present
# input and its slope.
MINIMUM_SAMPLES = 12        # held samples a path
CONDITION_LIMIT = 100       # column-scaled design matrix

# The model has no input filter, and the 1 kOhm source into 1 pF alone leaves a misfit of
# about 0.1 mV with the two fast-mode tones. A wrong tone or phase unit leaves far more.
RESIDUAL_LIMIT = 1e-3       # largest misfit of a held sample, share of full scale
SHIFT_STEPS = 8
SHIFT_TOLERANCE = 1e-15     # s
SMALLEST_GAIN = 0.5
ENDS = {"a": 1, "b": -1}    # sense of the clock crossing that ends each path's hold


# ------------------------------------------------------------------------------
# Source and clock
# ------------------------------------------------------------------------------

def source(tones, at, steps=None):
    """The differential source and its slope at the given instants, from tones of (amplitude V, frequency Hz,
    phase rad) and, where given, a recorded staircase of (time, level) that is flat around every instant."""
    value = np.zeros_like(at) if steps is None else np.interp(at, *steps)
    slope = np.zeros_like(at)
    for amplitude, frequency, phase in tones:
        angle = 2 * np.pi * frequency * at + phase
        value += amplitude * np.sin(angle)
        slope += 2 * np.pi * frequency * amplitude * np.cos(angle)
    return value, slope


def hold_ends(time, clock):
    """Clock crossings with their senses and the clock period, for a clock whose crossings come in turn."""
    times, senses = measure.crossings(time, clock, measure.clock_level(clock))
    if times.size < 4:
        raise MeasureError(f"the clock crosses its mid level {times.size} times")
    period = float(np.median(times[2:] - times[:-2]))
    gaps = np.diff(times)
    if np.any(senses[1:] == senses[:-1]) or np.any(gaps < 0.3 * period) or np.any(gaps > 0.7 * period):
        raise MeasureError(f"the two paths do not alternate: crossings {1e9 * gaps.min():.3g} to "
                           f"{1e9 * gaps.max():.3g} ns apart in a {1e9 * period:.4g} ns clock")
    return times, senses, period


# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

def least_squares(columns, values, what):
    """Coefficients and residuals of values on the columns, scaled to unit length for the condition check."""
    matrix = np.column_stack(columns)
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise MeasureError(f"{what}: a regressor is zero at every sample")
    condition = np.linalg.cond(matrix / scale)
    if not condition <= CONDITION_LIMIT:
        raise MeasureError(f"{what}: the fit is badly conditioned ({condition:.3g}, limit {CONDITION_LIMIT:g}); "
                           "the source needs two tones that the previous output can't mimic")
    coefficients = np.linalg.lstsq(matrix / scale, values, rcond=None)[0] / scale
    return coefficients, values - matrix @ coefficients


def within_model(residuals, what):
    worst = float(np.max(np.abs(residuals)))
    if worst > RESIDUAL_LIMIT * measure.FULL_SCALE:
        raise MeasureError(f"{what}: a held sample misses the model by {1000 * worst:.3g} mV, more than "
                           f"{1000 * RESIDUAL_LIMIT * measure.FULL_SCALE:.3g} mV")


# ------------------------------------------------------------------------------
# Fit of one path
# ------------------------------------------------------------------------------

def path_parameters(name, starts, ends, held, previous, early, tones, window, steps=None):
    what = f"path {name.upper()}"

    # sampling instant
    shift = 0.0
    for _ in range(SHIFT_STEPS):
        value, slope = source(tones, starts + shift, steps)
        cubed = value ** 3
        coefficients, residuals = least_squares([np.ones_like(value), value, slope, cubed, previous], held, what)
        if abs(coefficients[1]) < SMALLEST_GAIN:
            raise MeasureError(f"{what}: the output does not follow the source (slope {coefficients[1]:.3g})")
        step = coefficients[2] / coefficients[1]
        shift += step
        if abs(step) < SHIFT_TOLERANCE:
            break
    within_model(residuals, what)
    if abs(step) >= SHIFT_TOLERANCE:
        raise MeasureError(f"{what}: the sampling instant still moves by {1e12 * step:.3g} ps after {SHIFT_STEPS} steps")
    constant, linear, _, cubic, residue = coefficients

    # droop over the window
    # The read at the window's start still holds part of the hold's own settling, which is
    # proportional to the step from the previous output, so that output is a second regressor.
    settled = constant + linear * value + cubic * cubed
    (drop, tail), residuals = least_squares([settled, previous], early - held, f"{what} droop")
    within_model(residuals, f"{what} droop")
    hold = float(np.mean(ends - starts)) - shift
    droop = (drop * (1 - residue) + tail) / (window + drop * hold)

    scale = 1 - droop * hold - residue
    return {"gain": float(linear / scale), "offset": float(constant / scale), "shift": float(shift),
            "cubic": float(cubic / linear), "residue": float(residue), "droop": float(droop)}


# ------------------------------------------------------------------------------
# Fit of both paths
# ------------------------------------------------------------------------------

def fit(time, clock, output, tones, lead, window, staircase=None):
    """Model parameters of paths A and B, {"a": {...}, "b": {...}} in the model's units, from a record of
    the circuit driven by known tones over an optional staircase.

    The tones are (amplitude V, frequency Hz, phase rad) of the differential source, and the staircase is
    the recorded differential level on the same time base, flat at every sampling instant. Held samples
    end at the clock crossings from lead on, and the droop is read over window before each crossing.
    """
    time, clock, output = (np.asarray(wave, dtype=float) for wave in (time, clock, output))
    tones = np.asarray(tones, dtype=float).reshape(-1, 3)
    if not (time.size == clock.size == output.size) or time.size < 2:
        raise MeasureError("time, clock and output differ in length or hold no record")
    if not all(np.all(np.isfinite(item)) for item in (time, clock, output, tones, lead, window)):
        raise MeasureError("the record, a tone, the lead or the window is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    if tones.size == 0:
        raise MeasureError("no tone is given")
    steps = None
    if staircase is not None:
        staircase = np.asarray(staircase, dtype=float)
        if staircase.shape != time.shape or not np.all(np.isfinite(staircase)):
            raise MeasureError("the staircase is not a finite record on the time base of the output")
        steps = (time, staircase)

    times, senses, period = hold_ends(time, clock)
    gaps = np.diff(times)
    if not 0 < window < 0.5 * gaps.min():
        raise MeasureError(f"the droop window of {1e9 * window:.3g} ns does not fit in the later half of a hold "
                           f"({1e9 * gaps.min():.3g} ns)")
    values = measure.sample(time, output, times)
    early = measure.sample(time, output, times - window)

    found = {}
    for name, sense in ENDS.items():
        index = np.nonzero((times >= lead) & (senses == sense))[0]
        index = index[index >= 1]
        if index.size < MINIMUM_SAMPLES:
            raise MeasureError(f"path {name.upper()} has {index.size} held samples after the lead, "
                               f"fewer than {MINIMUM_SAMPLES}")
        found[name] = path_parameters(name, times[index - 1], times[index], values[index], values[index - 1],
                                      early[index], tones, window, steps)
    return found


# ------------------------------------------------------------------------------
# Records and the command line
# ------------------------------------------------------------------------------

def written_tones(parameters):
    """Tones from the deck's values: toneN_amplitude (V, differential), toneN_frequency (Hz) and
    toneN_phase (degrees, as the SIN source takes it), numbered from 1 without a gap."""
    tones = []
    while f"tone{len(tones) + 1}_amplitude" in parameters:
        prefix = f"tone{len(tones) + 1}_"
        tones.append((post.parameter(parameters, prefix + "amplitude"), post.parameter(parameters, prefix + "frequency"),
                      np.radians(post.parameter(parameters, prefix + "phase"))))
    known = {f"tone{number}_{part}" for number in range(1, len(tones) + 1) for part in ("amplitude", "frequency", "phase")}
    if stray := sorted(name for name in parameters if name.startswith("tone") and name not in known):
        raise MeasureError(f"the deck wrote {', '.join(stray)} outside the numbered tones")
    if not tones:
        raise MeasureError("the deck wrote no tone")
    return tones


def fit_record(record, values, destination, corner, sample=None):
    """Fit of a raw record with the values that its deck wrote, saved as JSON with the corner and sample."""
    parameters = post.written_values(values)
    vectors = measure.read_raw(record)
    time = measure.vector(vectors, "time")
    clock = measure.vector(vectors, "v(clk)")
    output = measure.vector(vectors, "v(voutp)") - measure.vector(vectors, "v(voutn)")
    staircase = measure.vector(vectors, "v(stair)") if "v(stair)" in vectors else None
    found = fit(time, clock, output, written_tones(parameters), post.parameter(parameters, "lead"),
                post.parameter(parameters, "window"), staircase)
    _, _, period = hold_ends(time, clock)
    saved = {"corner": corner, "sample": sample, "period": period} | found
    Path(destination).write_text(json.dumps(saved, indent=2) + "\n")
    return found


def printed(found):
    lines = []
    for name, values in found.items():
        lines += [f"gain_{name} = {values['gain']:.9g}",
                  f"offset_{name}_mv = {1e3 * values['offset']:.6g}",
                  f"shift_{name}_ps = {1e12 * values['shift']:.6g}",
                  f"cubic_{name} = {values['cubic']:.6g}",
                  f"residue_{name} = {values['residue']:.6g}",
                  f"droop_{name} = {values['droop']:.6g}"]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="fit.py", description="Model parameters of both paths from a fit record")
    parser.add_argument("record", help="ngspice raw file with time, v(clk), v(voutp), v(voutn) and optionally v(stair)")
    parser.add_argument("values", help="the deck's 'name value' file (lead, window, toneN_...)")
    parser.add_argument("destination", help="JSON file to write")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--sample", default=os.environ.get("SIGNOFF_SEED") or None, type=int)
    arguments = parser.parse_args(argv[1:])
    if not arguments.corner:
        parser.error("no corner: give --corner or run under signoff")
    try:
        found = fit_record(arguments.record, arguments.values, arguments.destination, arguments.corner,
                           arguments.sample)
    except MeasureError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
