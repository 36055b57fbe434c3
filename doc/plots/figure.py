# ---------------------------------------------------------------------------
# figure.py                      shared figure style and command line
# ---------------------------------------------------------------------------

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from rundata import RunError

WIDTH_IN  = 8.0
HEIGHT_IN = 5.0
DPI       = 100

CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "#000000", "slow": "#1f5fbf", "fast": "#c0392b"}

plt.rcParams.update({
    "font.size":         9,
    "axes.titlesize":    10,
    "axes.grid":         True,
    "grid.color":        "#d9d9d9",
    "grid.linewidth":    0.6,
    "legend.fontsize":   8,
    "legend.frameon":    False,
    "lines.linewidth":   1.2,
})


def new_figure(**options):
    return plt.figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="#555555", ha="left", va="bottom")


# Every datum is read before the figure is drawn, so a missing run or file
# stops the script without touching the PNG.
def main(render):
    script = os.path.basename(sys.argv[0])
    if len(sys.argv) < 3:
        print(f"usage: {script} PNG RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        sys.exit(2)
    png, roots = sys.argv[1], sys.argv[2:]
    try:
        figure = render(roots)
    except RunError as error:
        print(f"{script}: {error}", file=sys.stderr)
        print(f"{script}: no PNG written; `make plots-fresh` makes the runs, "
              "or PLOT_FROM names run folders", file=sys.stderr)
        sys.exit(1)
    figure.savefig(png, dpi=DPI)
    print(f"{script}: wrote {png}")
