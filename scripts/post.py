#!/usr/bin/env python3
# ==============================================================================
# post.py   Figures of the transient benches from their records
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STRESSED = {"xbap", "xban", "xbbp", "xbbn", "xsam"}
STRESS_START = 200e-9
SOURCE_OHM = 1000.0


def deck_parameters(folder):
    """Timing values that the deck wrote beside its record, one 'name value' a line."""
    return written_values(Path(folder) / "post.txt")


def written_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no timing values")
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            found[name.lower()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: can't read the line {line!r}") from None
    return found


def parameter(parameters, name):
    if name not in parameters:
        raise MeasureError(f"the deck wrote no value for {name}")
    return parameters[name]


def netlists():
    cells = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        cells |= measure.subcircuits(path.read_text())
    if "cestwopathhold" not in cells:
        raise MeasureError("spice/cestwopathhold.spice holds no top cell")
    return cells


def stress_devices():
    return measure.device_terminals(netlists(), "cestwopathhold", STRESSED)


def common_figures(records, start=STRESS_START):
    """clk_duty_pct of the first record; over every record after the first 200 ns, stress_v over every pair
    of terminals and gds_stress_v over gate, drain and source alone; after start, forward_v over every
    junction and input_peak_ma, the largest current into either input pin through its 1 kOhm source."""
    devices = stress_devices()
    junctions = measure.junctions(netlists(), "cestwopathhold", STRESSED)
    worst = {"stress_v": (0.0, ""), "gds_stress_v": (0.0, ""), "forward_v": (-np.inf, ""),
             "input_peak_ma": (0.0, "")}

    def keep(name, value, where):
        if value > worst[name][0]:
            worst[name] = (value, where)

    for vectors in records:
        for name, pairs in (("stress_v", ("gs", "gd", "ds", "gb", "sb", "db")), ("gds_stress_v", ("gs", "gd", "ds"))):
            keep(name, *measure.stress(vectors, devices, STRESS_START, pairs))
        keep("forward_v", *measure.forward_bias(vectors, junctions, max(start, STRESS_START)))
        time = measure.vector(vectors, "time")
        for side in ("p", "n"):
            current = measure.peak_current(time, measure.vector(vectors, f"v(sig{side})"),
                                           measure.vector(vectors, f"v(vin{side})"), SOURCE_OHM,
                                           max(start, STRESS_START))
            keep("input_peak_ma", 1000.0 * current, f"vin{side}")
    first = records[0]
    duty = measure.duty_pct(measure.vector(first, "time"), measure.vector(first, "v(clk)"))
    where = ", ".join(f"{name} on {device}" for name, (_, device) in worst.items())
    return {"clk_duty_pct": duty} | {name: value for name, (value, _) in worst.items()}, where


def held_and_sampled(vectors, start):
    """Held differential outputs at each clock crossing after start, with the input sampled one crossing before."""
    time = measure.vector(vectors, "time")
    clock = measure.vector(vectors, "v(clk)")
    output = measure.vector(vectors, "v(voutp)") - measure.vector(vectors, "v(voutn)")
    source = measure.vector(vectors, "v(sigp)") - measure.vector(vectors, "v(sign)")
    times, senses, held = measure.held_record(time, clock, output, start)
    sampled = measure.sample(time, source, times)
    return times[1:], senses[1:], held[1:], sampled[:-1]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sampling_figures(vectors, start):
    """path_skew_ps, path B's sampling instant less path A's less half a clock period, and the top-plate
    reference vcmi at each path's sampling instants (vcmi_a_v, vcmi_b_v)."""
    time = measure.vector(vectors, "time")
    level = 0.5 * measure.vector(vectors, "v(vdd)")[-1]
    rises = measure.crossings(time, measure.vector(vectors, "v(clk)"), level)
    period = float(np.mean(np.diff(rises[0][(rises[1] > 0) & (rises[0] >= start)])))
    first = measure.sampling_instants(time, measure.vector(vectors, "v(xdut.p1e)"), level, start)
    second = measure.sampling_instants(time, measure.vector(vectors, "v(xdut.p2e)"), level, start)
    reference = measure.vector(vectors, "v(xdut.vcmi)")
    return {"path_skew_ps": 1e12 * measure.path_skew(first, second, period),
            "vcmi_a_v": float(np.mean(measure.sample(time, reference, first))),
            "vcmi_b_v": float(np.mean(measure.sample(time, reference, second)))}


def function(folder):
    parameters = deck_parameters(folder)
    vectors = measure.read_raw(folder / "function.raw")
    lead = parameter(parameters, "lead")
    times, _, held, sampled = held_and_sampled(vectors, lead)
    figures = measure.function_figures(held, sampled) | sampling_figures(vectors, lead)
    common, where = common_figures([vectors], lead)
    return figures | common, where


def spectrum_record(record):
    """The first 128 held samples after the lead-in of a spectrum record, and its vectors."""
    record = Path(record)
    parameters = deck_parameters(record.parent)
    vectors = measure.read_raw(record)
    time = measure.vector(vectors, "time")
    clock = measure.vector(vectors, "v(clk)")
    output = measure.vector(vectors, "v(voutp)") - measure.vector(vectors, "v(voutn)")
    _, _, held = measure.held_record(time, clock, output, parameter(parameters, "lead"))
    if held.size < measure.RECORD:
        raise MeasureError(f"the record ends after {held.size} held samples, short of {measure.RECORD}")
    return held[:measure.RECORD], vectors


def spectrum(folder):
    samples, vectors = spectrum_record(folder / "spectrum.raw")
    common, where = common_figures([vectors], parameter(deck_parameters(folder), "lead"))
    return measure.spectrum_figures(samples) | common, where


def settling(folder):
    paths = sorted(folder.glob("settling_*.raw"))
    if len(paths) != 4:
        raise MeasureError(f"{len(paths)} settling records, not one for each path and direction")
    lead = parameter(deck_parameters(folder), "lead")
    return common_figures([measure.read_raw(path) for path in paths], lead)


def startup(folder):
    vectors = measure.read_raw(folder / "startup.raw")
    time = measure.vector(vectors, "time")
    supply = measure.vector(vectors, "v(vdd)")
    final = supply[-1]
    ready = time[np.nonzero(supply >= 0.9 * final)[0][0]]
    times, _, held, sampled = held_and_sampled(vectors, 0.0)
    figures = {"settle_us": 1e6 * measure.settle_time(times, held, sampled, ready)}
    common, where = common_figures([vectors])
    return figures | common, where


BENCHES = {"function": function, "spectrum": spectrum, "settling": settling, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, where = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"post.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"worst: {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
