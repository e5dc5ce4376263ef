#!/usr/bin/env python3
# ==============================================================================
# plot.py   Datasheet plots from bench records
# ==============================================================================

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402


def spectrum(record, picture, title="Fast mode, tt, drawn cells extracted"):
    samples, _ = post.spectrum_record(record)
    figures = measure.spectrum_figures(samples)
    power = measure.powers(samples)
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[measure.SIGNAL_BIN])
    bins = np.arange(power.size)

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.vlines(bins, -140, level, color="tab:blue", linewidth=1.2)
    image = measure.RECORD // 2 - measure.SIGNAL_BIN
    axes.plot([image], [level[image]], "o", color="tab:red", label=f"image {figures['image_dbc']:.1f} dBc")
    axes.set_xlim(0, measure.RECORD // 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("bin (fs/128)")
    axes.set_ylabel("dBc")
    axes.set_title(f"{title}: SFDR {figures['sfdr_db']:.1f} dB, SNDR {figures['sndr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(picture)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def layout(picture, *cells):
    """The cells' pictures, written beside the output by layout_png.py, side by side with their names."""
    figure, axes = plt.subplots(1, len(cells), figsize=(2.0 * len(cells), 2.2), dpi=90)
    for axis, cell in zip(np.atleast_1d(axes), cells):
        path = Path(f"{picture}.{cell}.png")
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no picture of {cell}")
        axis.imshow(plt.imread(path))
        axis.set_title(cell, fontsize=9)
        axis.axis("off")
    figure.tight_layout()
    figure.savefig(picture)


# ------------------------------------------------------------------------------
# Long model records
# ------------------------------------------------------------------------------

def results(path):
    """Rows of a results file written by model_records.py, its banner line left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no results file")
    lines = [line for line in path.read_text().split("\n") if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def usable(rows):
    return [row for row in rows if row.get("status") == "ok"]


def frequency(records, picture):
    rows = usable(results(Path(records) / "frequency.csv"))
    if not rows:
        raise measure.MeasureError("frequency.csv holds no usable record")
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100, sharey=True)
    for axis, mode in zip(axes, ("fast", "slow")):
        for corner in sorted({row["corner"] for row in rows}):
            chosen = sorted((row for row in rows if row["mode"] == mode and row["corner"] == corner),
                            key=lambda row: float(row["fin_hz"]))
            if not chosen:
                continue
            fin = [float(row["fin_hz"]) / 1e6 for row in chosen]
            width = 1.6 if corner == "tt" else 0.8
            axis.plot(fin, [float(row["sfdr_db"]) for row in chosen], color="tab:blue", linewidth=width)
            axis.plot(fin, [-float(row["image_dbc"]) for row in chosen], color="tab:red", linewidth=width)
            axis.plot(fin, [float(row["sndr_db"]) for row in chosen], color="tab:green", linewidth=width)
        axis.set_title(f"{mode} mode, model, five corners (tt thick)", fontsize=9)
        axis.set_xlabel("input frequency (MHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].plot([], [], color="tab:blue", label="SFDR, image left out")
    axes[0].plot([], [], color="tab:red", label="image rejection")
    axes[0].plot([], [], color="tab:green", label="SNDR")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(picture)


def sweep(records, name, key, label, picture, scale=1.0, logarithmic=False):
    rows = usable(results(Path(records) / name))
    if not rows:
        raise measure.MeasureError(f"{name} holds no usable record")
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for bin in sorted({row["bin"] for row in rows}, key=int):
        chosen = sorted((row for row in rows if row["bin"] == bin), key=lambda row: float(row[key]))
        x = [scale * float(row[key]) for row in chosen]
        axes.plot(x, [float(row["image_dbc"]) for row in chosen],
                  label=f"fin {float(chosen[0]['fin_hz']) / 1e6:.2f} MHz")
    for level in (-50, -60):
        axes.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    if logarithmic:
        axes.set_xscale("symlog", linthresh=1e-3)
    axes.set_xlabel(label)
    axes.set_ylabel("image (dBc)")
    axes.set_title("Fast mode, model on the tt fit", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def duty(records, picture):
    sweep(records, "duty.csv", "duty_error_pct", "clock duty error (% of the period)", picture)


def mismatch(records, picture):
    sweep(records, "mismatch.csv", "gain_mismatch", "added gain mismatch, A over B (%)", picture, 100.0, True)


COMMANDS = {"spectrum": (spectrum, "RECORD PICTURE [TITLE]"), "layout": (layout, "PICTURE CELL..."),
            "frequency": (frequency, "RECORDS PICTURE"), "duty": (duty, "RECORDS PICTURE"),
            "mismatch": (mismatch, "RECORDS PICTURE")}


def main(argv):
    if len(argv) < 3 or argv[1] not in COMMANDS:
        print("usage: " + "; ".join(f"plot.py {name} {usage}" for name, (_, usage) in COMMANDS.items()), file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[1]][0](*argv[2:])
    except measure.MeasureError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
