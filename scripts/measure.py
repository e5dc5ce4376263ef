# ==============================================================================
# measure.py   Held samples, spectra and stress from ngspice records
# ==============================================================================

import re
from pathlib import Path

import numpy as np

FULL_SCALE = 1.6            # differential peak-to-peak, V
RECORD = 128                # coherent spectrum length
SIGNAL_BIN = 15


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of the first plot of an ngspice raw file, binary or ASCII, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    if "complex" in header.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not a transient record")
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no point count in the header") from None
    if not names or points < 2:
        raise MeasureError(f"{path}: holds no vectors")

    if line.startswith("Binary:"):
        if (len(data) - position) % 8:
            raise MeasureError(f"{path}: the binary data ends inside a value")
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size != points * len(names):
            raise MeasureError(f"{path}: {values.size} values where {points} points of {len(names)} vectors belong")
        table = values.reshape(points, len(names))
    else:
        words = data[position:].decode("latin-1").split()
        if len(words) != points * (len(names) + 1):
            raise MeasureError(f"{path}: {len(words)} words where {points} points of {len(names)} vectors belong")
        try:
            table = np.array(words, dtype=float).reshape(points, len(names) + 1)[:, 1:]
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number") from None

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the record holds a value that is not finite")
    vectors = {name: table[:, k].copy() for k, name in enumerate(names)}
    time = vectors.get("time")
    if time is None or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is missing or does not rise")
    return vectors


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"the record has no vector {name}") from None


# ------------------------------------------------------------------------------
# Clock crossings and held samples
# ------------------------------------------------------------------------------

def crossings(time, wave, level):
    """Times at which wave crosses level, linearly interpolated, and the sense of each (+1 rising, -1 falling)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def clock_level(clock):
    return 0.5 * (np.max(clock) + np.min(clock))


def sample(time, wave, at):
    return np.interp(at, time, wave)


def held_record(time, clock, output, start):
    """Each clock crossing after start ends a hold: the output there, the crossing times and their senses."""
    times, senses = crossings(time, clock, clock_level(clock))
    keep = times >= start
    return times[keep], senses[keep], sample(time, output, times[keep])


def duty_pct(time, clock, start=0.0):
    """Share of each whole clock period spent above the clock's mid level, in percent."""
    times, senses = crossings(time, clock, clock_level(clock))
    keep = times >= start
    times, senses = times[keep], senses[keep]
    rises = times[senses > 0]
    if rises.size < 2:
        raise MeasureError("fewer than two rising clock edges after the lead-in")
    falls = times[senses < 0]
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasureError("the clock does not fall exactly once in a period")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def sampling_instants(time, early, level, start):
    """Falling crossings of an early phase after start: the instants at which its path samples."""
    times, senses = crossings(time, early, level)
    return times[(senses < 0) & (times >= start)]


def path_skew(first, second, period):
    """Mean of each second-path instant less the first-path instant before it, less half a period."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    gaps = [second[second > instant][0] - instant for instant in first if np.any(second > instant)]
    if len(gaps) < 4:
        raise MeasureError(f"{len(gaps)} pairs of sampling instants, fewer than four")
    gaps = np.asarray(gaps)
    if np.any(np.abs(gaps - period / 2) > period / 4):
        raise MeasureError("the two paths do not sample in turn")
    return float(np.mean(gaps)) - period / 2


# ------------------------------------------------------------------------------
# Spectrum of the held samples
# ------------------------------------------------------------------------------

def powers(samples):
    """One-sided mean-square power of each bin, DC to fs/2, which add up to the record's mean square.

    A tone of amplitude A reads A^2 / 2, but an alternating sequence at fs/2 of amplitude B reads B^2,
    so a spur at fs/2 counts 3 dB above a sine of the same peak.
    """
    count = len(samples)
    spectrum = (np.abs(np.fft.rfft(samples)) / count) ** 2
    spectrum[1:count // 2] *= 2.0
    return spectrum


def spectrum_figures(samples, signal_bin=SIGNAL_BIN, length=RECORD):
    """SFDR, image and SNDR of a coherent record. SFDR leaves out DC and the image bin and keeps fs/2."""
    samples = np.asarray(samples, dtype=float)
    if samples.size != length:
        raise MeasureError(f"the record holds {samples.size} held samples, not {length}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a held sample is not finite")
    power = powers(samples)
    image_bin = length // 2 - signal_bin
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasureError("the signal bin is empty")
    spurs = np.delete(power, [0, signal_bin, image_bin])
    others = np.delete(power, [0, signal_bin])
    floor = np.finfo(float).tiny
    return {
        "sfdr_db": 10 * np.log10(signal / max(np.max(spurs), floor)),
        "image_dbc": 10 * np.log10(max(power[image_bin], floor) / signal),
        "sndr_db": 10 * np.log10(signal / max(np.sum(others), floor)),
        "signal_dbfs": 10 * np.log10(signal / ((FULL_SCALE / 2) ** 2 / 2)),
    }


# ------------------------------------------------------------------------------
# DC transfer
# ------------------------------------------------------------------------------

def function_figures(held, sampled):
    """Largest held error in percent of full scale, and the gain and offset of a straight-line fit."""
    held = np.asarray(held, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if held.size != sampled.size or held.size < 4:
        raise MeasureError("too few held samples for a transfer")
    if np.ptp(sampled) < 0.5 * FULL_SCALE:
        raise MeasureError("the input levels span less than half of full scale")
    slope, intercept = np.polyfit(sampled, held, 1)
    return {
        "held_error_pct": 100.0 * float(np.max(np.abs(held - sampled))) / FULL_SCALE,
        "gain_error_pct": 100.0 * (slope - 1.0),
        "offset_mv": 1000.0 * intercept,
    }


def settle_time(times, held, sampled, start, tolerance=0.01 * FULL_SCALE):
    """Time from start until every later held sample lies within tolerance of the input that it sampled."""
    times = np.asarray(times, dtype=float)
    error = np.abs(np.asarray(held, dtype=float) - np.asarray(sampled, dtype=float))
    after = times >= start
    if np.count_nonzero(after) < 8:
        raise MeasureError("fewer than eight held samples after the start")
    bad = np.nonzero(after & (error > tolerance))[0]
    if bad.size and bad[-1] >= np.nonzero(after)[0][-4]:
        raise MeasureError(f"the held output never settles: the last held samples miss the input by up to {1000 * error[after][-4:].max():.1f} mV")
    settled = times[bad[-1] + 1] if bad.size else times[after][0]
    return settled - start


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)
CAPACITOR = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim)\b", re.I)
NMOS = re.compile(DEVICE.pattern.replace("[np]mos", "nmos"), re.I)
PMOS = re.compile(DEVICE.pattern.replace("[np]mos", "pmos"), re.I)
ISOLATION = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(isolbox)\b", re.I)
INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.I)


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.split("\n"):
        line = re.sub(r"[;$].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(line)
    return found


def elements(cells, top, instances, pattern, terminals, prefix="xdut"):
    """Elements of the named instances of the top cell that match pattern, with the bench node of each terminal.

    Benches connect every port of the top cell to a node of the same name, and vss to ground.
    """
    top_ports, top_body = cells[top]
    found, seen = [], set()
    for line in top_body:
        match = INSTANCE.match(line)
        if not match:
            continue
        words = [word for word in match[2].split() if "=" not in word]
        instance, cell = match[1].lower(), words[-1].lower()
        if instance not in instances:
            continue
        seen.add(instance)
        if cell not in cells:
            raise MeasureError(f"cell {cell} of {instance} is not in the netlist")
        ports, body = cells[cell]
        if len(ports) != len(words) - 1:
            raise MeasureError(f"{instance} gives {len(words) - 1} nodes to the {len(ports)} ports of {cell}")
        outer = dict(zip(ports, (word.lower() for word in words[:-1])))
        for element in map(pattern.match, body):
            if not element:
                continue
            nodes = []
            for net in (element[k].lower() for k in terminals):
                if net not in outer:
                    nodes.append(f"{prefix}.{instance}.{net}")
                elif outer[net] in ("0", "gnd", "vss"):
                    nodes.append("0")
                elif outer[net] in top_ports:
                    nodes.append(outer[net])
                else:
                    nodes.append(f"{prefix}.{outer[net]}")
            found.append((f"{instance}.{element[1].lower()}", nodes))
    if missing := set(instances) - seen:
        raise MeasureError(f"the top cell has no instance {sorted(missing)}")
    return found


def device_terminals(cells, top, instances, prefix="xdut"):
    """For each MOS device of the named instances: its name and the bench nodes of d, g, s and b."""
    devices = elements(cells, top, instances, DEVICE, (2, 3, 4, 5), prefix)
    if not devices:
        raise MeasureError(f"no MOS device found in {sorted(instances)}")
    return devices


def capacitors(cells, top, instances, prefix="xdut"):
    """For each cap_cmim of the named instances: its name and the bench nodes of its plates."""
    return elements(cells, top, instances, CAPACITOR, (2, 3), prefix)


def junctions(cells, top, instances, prefix="xdut"):
    """Every p-n junction of the named instances as (name, p side, n side): source and drain against the
    bulk of each MOS device, and both diodes of each isolation box (p-well to box, substrate to box)."""
    found = []
    for kind, pattern in (("n", NMOS), ("p", PMOS)):
        for name, (drain, _, source, bulk) in elements(cells, top, instances, pattern, (2, 3, 4, 5), prefix):
            for side, node in (("s", source), ("d", drain)):
                found.append((f"{name} {side}b", *((bulk, node) if kind == "n" else (node, bulk))))
    for name, (well, box, substrate) in elements(cells, top, instances, ISOLATION, (2, 3, 4), prefix):
        found += [(f"{name} well", well, box), (f"{name} substrate", substrate, box)]
    if not found:
        raise MeasureError(f"no junction found in {sorted(instances)}")
    return found


def windowed(vectors, start):
    """A reader of node voltages after start, ground included, for a record that reaches past start."""
    keep = vector(vectors, "time") >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the record ends before the window")

    def wave(node):
        return np.zeros(np.count_nonzero(keep)) if node == "0" else vector(vectors, f"v({node})")[keep]

    return wave


def forward_bias(vectors, junctions, start):
    """Largest forward voltage across any junction after start, and the junction that sees it."""
    wave = windowed(vectors, start)
    worst, where = -np.inf, ""
    for name, anode, cathode in junctions:
        value = float(np.max(wave(anode) - wave(cathode)))
        if value > worst:
            worst, where = value, name
    return worst, where


def peak_current(time, source, pin, resistance, start):
    """Largest current through a source resistance after start, from the voltages at both of its ends."""
    keep = np.asarray(time) >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError("the record ends before the window")
    return float(np.max(np.abs(np.asarray(source)[keep] - np.asarray(pin)[keep]))) / resistance


def stress(vectors, devices, start, pairs=("gs", "gd", "ds", "gb", "sb", "db")):
    """Largest voltage between two terminals of any device after start, and the device and pair that see it."""
    wave = windowed(vectors, start)
    worst, where = 0.0, ""
    for device, nodes in devices:
        terminal = dict(zip("dgsb", map(wave, nodes)))
        for pair in pairs:
            value = float(np.max(np.abs(terminal[pair[0]] - terminal[pair[1]])))
            if value > worst:
                worst, where = value, f"{device} {pair}"
    return worst, where
