#!/usr/bin/env python3
# ==============================================================================
# plot.py   Datasheet plots from bench records
# ==============================================================================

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


COMMANDS = {"spectrum": (spectrum, "RECORD PICTURE [TITLE]"), "layout": (layout, "PICTURE CELL...")}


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
