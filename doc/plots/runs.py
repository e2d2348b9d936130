import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
CHANNELS = ("a", "b", "c")
STYLES = {"a": "-", "b": ":", "c": "--"}
STYLE_WORDS = {"a": "solid", "b": "dotted", "c": "dashed"}
FIGSIZE = (7.0, 4.2)
DPI = 100
CAPTION_WIDTH = 130  # characters of 7 pt text across the figure
CAPTION_LINE = 0.022  # height of one caption line, fraction of the figure


class RunError(Exception):
    pass


# RUN FOLDERS

def folder(run, bench, corner):
    """Folder of one run of a bench that signoff sim left under `run`."""
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise RunError(f"no run folder {path}")
    return path


def table(run, bench, corner, name, columns=()):
    """A wrdata file of one run as {column: numpy array}."""
    try:
        data = measure.read_columns(os.path.join(folder(run, bench, corner), name), list(columns))
    except measure.MeasureError as error:
        raise RunError(str(error)) from None
    return {key: np.array(values) for key, values in data.items()}


def corner_words(run, bench, corner):
    """The deck's own description of a corner, from the first line that signoff wrote."""
    with open(os.path.join(folder(run, bench, corner), "run.sp")) as handle:
        first = handle.readline().strip()
    match = re.match(r"\*\s*run at (.*)", first)
    if not match:
        raise RunError(f"{corner}: no corner line in run.sp")
    return match.group(1).replace(" v,", " V,").replace(" c,", " C,")


def label(run, bench, corner):
    return f"{corner} ({corner_words(run, bench, corner)})"


def samples(run, bench, corner):
    """Sample folders of a mismatch run, in sample order."""
    base = os.path.join(run, "spec", bench)
    if not os.path.isdir(base):
        raise RunError(f"no run folder {base}")
    found = []
    for name in os.listdir(base):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        if match:
            found.append((int(match.group(1)), name))
    return [name for _, name in sorted(found)]


# FIGURES

def lines(channels=CHANNELS):
    """Caption words for the line style of each channel."""
    return ", ".join(f"{STYLE_WORDS[channel]} {channel.upper()}" for channel in channels)


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGSIZE, dpi=DPI, **options)


def save(fig, caption, path):
    """Write the figure with its caption line along the bottom."""
    # Wrapped here rather than by matplotlib, so that the axes can be raised by the caption's own height.
    text = textwrap.fill(caption, CAPTION_WIDTH)
    fig.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.012 + CAPTION_LINE * (text.count("\n") + 1), 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # A 64-colour palette makes each picture a third of its RGBA size.
    with Image.open(path) as picture:
        picture.convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def main(plot, argv, usage="RUN_FOLDER", folders=(1, 1)):
    """Command line of every plot: the run folders, then the PNG to write."""
    fewest, most = folders
    if not fewest + 1 <= len(argv) - 1 <= most + 1:
        print(f"usage: {os.path.basename(argv[0])} {usage} OUTPUT.png", file=sys.stderr)
        return 2
    try:
        plot(*argv[1:-1], output=argv[-1])
    except (RunError, measure.MeasureError) as error:
        print(f"{os.path.basename(argv[0])}: {error}", file=sys.stderr)
        return 1
    return 0
