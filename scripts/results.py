#!/usr/bin/env python3
# ==============================================================================
# results.py   Results and CPU tables from a whole sign-off run
# ==============================================================================

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cestwopathhold.toml"
MODEL_BENCHES = ("model", "model_fit")
# conditions that a row's figure holds only under, written beside its source
STARTUP_RAMP = "from vdd at 90 % of a 1 us ramp from 0 V, clock running"
ROW_CONDITIONS = {
    "noise_fast": "estimate, upper bound",
    "startup": STARTUP_RAMP,
    "startup_slow": STARTUP_RAMP,
}


def rows():
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    found, todo = [], [CONFIG]
    while todo:
        table = tomllib.loads(todo.pop(0).read_text())
        if "include" in table:
            todo.append(ROOT / table["include"])
        found = table.get("spec", []) + found
    return found


def figure_source():
    """Where the whole-circuit figures come from: the drawn cells' extraction where the configuration has any."""
    drawn = [cell["name"] for cell in tomllib.loads(CONFIG.read_text()).get("cell", []) if cell.get("layout")]
    return "extracted core" if drawn else "schematic"


def corners():
    return tomllib.loads((ROOT / "signoff" / "cestwopathhold.limits.toml").read_text())["corner"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    return max(values, key=lambda item: abs(item[1]))


def logged(folder, figure):
    """(where, value) of a figure from the logs of every run of its bench, for a row that sign-off left
    without values because one of its runs failed."""
    bench, name = figure.split(".", 1)
    found = []
    for point in sorted((folder / "spec" / bench).glob("*")):
        for log in ("run.log", "post.log", "command.log"):
            path = point / log
            text = path.read_text(errors="replace") if path.is_file() else ""
            if re.search(r"(?m)^(Error|ERROR)\b", text):
                break
            if text:
                values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
                if values:
                    found.append((point.name.replace("_sample_", " sample ").replace("_temp_", " temp="), float(values[-1]), figure_source()))
    return found


def results_table(folder):
    measured = defaultdict(list)
    with open(folder / "spec" / "values.csv") as stream:
        for entry in csv.DictReader(stream):
            measured[entry["row"]].append((entry["where"], float(entry["value"]), figure_source()))
    lines = ["| Row | Limit | tt | Worst (where) | Status | Source |", "|---|---|---|---|---|---|"]
    for row in rows():
        values = measured.get(row["name"])
        partial = False
        if not values:
            values, partial = logged(folder, row["figure"]), True
        if not values:
            lines.append(f"| {row['name']} | {limit_text(row)} | | | pending, not measured | |")
            continue
        typical = [value for where, value, _ in values if where.split()[0] == "tt"]
        if typical:
            typical = [worst(row, [(None, value, None) for value in typical])[1]]
        where, value, source = worst(row, values)
        if row["figure"].split(".")[0] in MODEL_BENCHES:
            source = ("model against the extracted core" if row["figure"].endswith("gap_db")
                      else "model, fitted on the extracted core")
        if row["name"] in ROW_CONDITIONS:
            source = f"{source}, {ROW_CONDITIONS[row['name']]}"
        status = "met" if all(meets(row, value) for _, value, _ in values) else "pending"
        if partial:
            status = f"pending, {len(values)} of {len(corners())} corners ran"
        if row.get("stretch"):
            status = f"stretch, {'met' if status == 'met' else 'not met'}"
        lines.append(f"| {row['name']} | {limit_text(row)} | {typical[0]:.4g} | {value:.4g} ({where}) | {status} | {source} |"
                     if typical else f"| {row['name']} | {limit_text(row)} | | {value:.4g} ({where}) | {status} | {source} |")
    return "\n".join(lines)


def cpu_table(folder):
    """Seconds from each ngspice run's start to its last log, summed over the corners and samples of each bench
    of every configuration of the run, planted faults included."""
    seconds, counts, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    starts = [path for name in ("run.log.cmd", "command.log.cmd") for path in folder.parent.glob(f"*/**/{name}")]
    for start in sorted(starts):
        parts = start.relative_to(folder.parent).parts
        if ".extract." in parts[0] or ".sim." in parts[0]:
            continue
        logs = [path for path in start.parent.glob("*.log") if path.is_file()]
        if not logs:
            continue
        spent = max(path.stat().st_mtime for path in logs) - start.stat().st_mtime
        bench = f"{parts[0]}: fault {parts[parts.index('faults') + 1]}" if "faults" in parts else f"{parts[0]}: {parts[-3]}"
        seconds[bench] += spent
        counts[bench] += 1
        longest[bench] = max(longest[bench], spent)
    lines = ["| Bench | Runs | CPU minutes, all runs | Longest run (s) |", "|---|---|---|---|"]
    for bench in sorted(seconds):
        lines.append(f"| {bench} | {counts[bench]} | {seconds[bench] / 60:.1f} | {longest[bench]:.0f} |")
    lines.append(f"| all | {sum(counts.values())} | {sum(seconds.values()) / 60:.1f} | |")
    return "\n".join(lines)


def transfer_table(folder):
    """Gain error and offset before trim, from the function bench at each corner."""
    lines = ["| Corner | Gain error (%) | Offset (mV) | Held error (%) |", "|---|---|---|---|"]
    for corner in corners():
        values = {}
        for name in ("gain_error_pct", "offset_mv", "held_error_pct"):
            found = [value for where, value, _ in logged(folder, f"function.{name}") if where == corner["name"]]
            values[name] = f"{found[0]:.4g}" if found else "not run"
        lines.append(f"| {corner['name']} | {values['gain_error_pct']} | {values['offset_mv']} | {values['held_error_pct']} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# label, unit, figure, runs (nominal corners or mismatch samples)
CHARACTERISTICS = (
    ("Held error, nine levels over +/-0.8 V", "%", "function.held_error_pct", "nominal"),
    ("Gain error before trim", "%", "function.gain_error_pct", "nominal"),
    ("Offset before trim", "mV", "function.offset_mv", "nominal"),
    ("Path skew, B less A less T/2", "ps", "function.path_skew_ps", "nominal"),
    ("Fast SFDR, image bin left out", "dBc", "spectrum_fast.sfdr_db", "nominal"),
    ("Fast SFDR, every spur counted", "dBc", "spectrum_fast.sfdr_all_db", "nominal"),
    ("Fast image, no mismatch", "dBc", "spectrum_fast.image_dbc", "nominal"),
    ("Fast image, four mismatch samples", "dBc", "spectrum_fast.image_dbc", "samples"),
    ("Fast SNDR", "dB", "spectrum_fast.sndr_db", "nominal"),
    ("Slow SFDR, image bin left out", "dBc", "spectrum_slow.sfdr_db", "nominal"),
    ("Slow SFDR, every spur counted", "dBc", "spectrum_slow.sfdr_all_db", "nominal"),
    ("Slow image, no mismatch", "dBc", "spectrum_slow.image_dbc", "nominal"),
    ("Slow SNDR", "dB", "spectrum_slow.sndr_db", "nominal"),
    ("Fast settling error at the end of hold", "%", "settling.error_pct", "nominal"),
    ("Full-scale error after a step", "%", "settling.full_scale_error_pct", "nominal"),
    ("Input-referred noise, fast, estimate", "uV rms", "noise.input_noise_uv", "nominal"),
    ("Hold-loop phase margin, fast", "deg", "loop.pm_fast_deg", "nominal"),
    ("Hold-loop phase margin, slow", "deg", "loop.pm_slow_deg", "nominal"),
    ("Power, fast mode", "mW", "spectrum_fast.power_mw", "nominal"),
    ("Power, slow mode", "mW", "spectrum_slow.power_mw", "nominal"),
    (f"Start-up to settled output, fast, {STARTUP_RAMP}", "us", "startup.settle_us", "nominal"),
    (f"Start-up to settled output, slow, {STARTUP_RAMP}", "us", "startup_slow.settle_us", "nominal"),
    ("Model image, tt, three mismatch samples", "dBc", "model.model_image_dbc", "samples"),
    ("Transistor image beside the model, tt", "dBc", "model.transistor_image_dbc", "samples"),
    ("Model SFDR, tt, three mismatch samples", "dBc", "model.model_sfdr_db", "samples"),
)


def figure_values(folder, figure, runs):
    """(where, value) of a figure over the nominal corners or over the mismatch samples; an SFDR with every
    spur counted is the lower of the SFDR and the image rejection of the same run."""
    if figure.endswith(".sfdr_all_db"):
        bench = figure.split(".")[0]
        images = dict((where, value) for where, value, _ in logged(folder, f"{bench}.image_dbc"))
        found = [(where, min(value, -images[where])) for where, value, _ in logged(folder, f"{bench}.sfdr_db")
                 if where in images]
    else:
        found = [(where, value) for where, value, _ in logged(folder, figure)]
    names = {corner["name"] for corner in corners()}
    if runs == "nominal":
        return [(where, value) for where, value in found if where.split()[0] in names and " sample " not in where]
    return [(where, value) for where, value in found if " sample " in where]


def characteristics_table(folder):
    """Minimum, typical and maximum of each figure, as an RST list-table for the datasheet."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit", "     - Min", "     - Typ", "     - Max", "     - Runs"]
    for label, unit, figure, runs in CHARACTERISTICS:
        found = figure_values(folder, figure, runs)
        values = [value for _, value in found]
        typical = [value for where, value in found if where.split()[0] == "tt" and runs == "nominal"]
        cells = ([f"{min(values):.4g}", f"{typical[0]:.4g}" if typical else "", f"{max(values):.4g}",
                  f"{len(values)} {'corners' if runs == 'nominal' else 'samples'}"] if values
                 else ["", "", "", "not run"])
        lines += [f"   * - {label}", f"     - {unit}"] + [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def transfer_rst(folder):
    """Gain error, offset and held error before trim at each corner, as an RST list-table."""
    rows = []
    for corner in corners():
        row = [corner["name"]]
        for name in ("gain_error_pct", "offset_mv", "held_error_pct"):
            found = [value for where, value, _ in logged(folder, f"function.{name}") if where == corner["name"]]
            row.append(f"{found[0]:.4g}" if found else "not run")
        rows.append(row)
    return list_table(["Corner", "Gain error (%)", "Offset (mV)", "Held error (%)"], rows)


def model_rst(folder):
    """Model against transistors in each run of the model bench, as an RST list-table."""
    names = ("shift_skew_ps", "model_image_dbc", "transistor_image_dbc", "image_gap_db", "model_sfdr_db",
             "transistor_sfdr_db")
    values = {name: dict((where, value) for where, value, _ in logged(folder, f"model.{name}")) for name in names}
    rows = [[where] + [f"{values[name].get(where, float('nan')):.4g}" for name in names]
            for where in sorted(values["model_image_dbc"])]
    return list_table(["Run", "Fitted skew (ps)", "Model image (dBc)", "Transistor image (dBc)", "Gap (dB)",
                       "Model SFDR (dBc)", "Transistor SFDR (dBc)"], rows)


def main(argv):
    datasheet = len(argv) > 1 and argv[1] == "datasheet"
    argv = [argv[0]] + argv[2:] if datasheet else argv
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "cestwopathhold"
    if not (folder / "spec" / "values.csv").is_file():
        print(f"results.py: {folder} holds no spec/values.csv of a run", file=sys.stderr)
        return 1
    if datasheet:
        for table in (characteristics_table, transfer_rst, model_rst):
            print(table(folder))
            print()
        return 0
    print(results_table(folder))
    print()
    print(transfer_table(folder))
    print()
    print(cpu_table(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
