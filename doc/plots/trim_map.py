# ---------------------------------------------------------------------------
# trim_map.py                    mirror ratio of every trim code
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_trim_map.png is written by this script from
# the trim-map bench at typical, slow and fast (`make plot-runs`, then
# `make plots`). The committed PNG comes from `make plot-runs` at commit
# e0e676e: the trim-map bench at the three corners, nominal, on the
# extracted opastim_core with the other blocks as schematics. From the
# sign-off run's folder it draws every mismatch draw instead.

import rundata
from figure import COLOURS, CORNERS, footnote, main, new_figure

BENCH = "trim_map"

# Each code's ratio to code 8 must hold the map within this at 3 sigma
MAP_LIMIT_PCT = 0.15


def render(roots):
    codes = list(range(rundata.TRIM_CODES))
    names = rundata.trim_names()
    runs = {}
    netlists = None
    for corner in CORNERS:
        folders = rundata.run_folders(roots, BENCH, corner)
        runs[corner] = [(folder, rundata.read_figures(folder, names)) for folder in folders]
        netlists = netlists or rundata.netlist_summary(rundata.root_of(folders[0]))

    figure = new_figure()
    grid = figure.add_gridspec(2, 1, height_ratios=[3, 2], hspace=0.08,
                               left=0.10, right=0.98, top=0.92, bottom=0.14)
    upper = figure.add_subplot(grid[0])
    lower = figure.add_subplot(grid[1], sharex=upper)

    upper.plot(codes, [rundata.trim_map(code) for code in codes], color="#888888",
               linewidth=3, alpha=0.5, label="map 0.94 + 0.0075 code")
    for corner in CORNERS:
        samples = sum(1 for folder, _ in runs[corner] if rundata.is_sample(folder))
        labelled = False
        for folder, values in runs[corner]:
            ratios = [values[name] for name in names]
            deviation = [100 * (ratio / rundata.trim_map(code) - 1) for code, ratio in zip(codes, ratios)]
            if rundata.is_sample(folder):
                style = {"linewidth": 0.6, "alpha": 0.5, "markersize": 1.5}
            else:
                style = {"linewidth": 1.2, "alpha": 1.0, "markersize": 2.5}
            shown = {}
            if not labelled:
                shown["label"] = corner if samples == 0 else f"{corner}, {samples} samples"
                labelled = True
            upper.plot(codes, ratios, marker="o", markersize=3, linestyle="none",
                       color=COLOURS[corner], **shown)
            lower.plot(codes, deviation, marker="o", color=COLOURS[corner], **style)

    upper.set_ylabel("Mirror ratio to code 8")
    upper.set_title("Anodic current at code 31 for every trim code, output at vret")
    upper.tick_params(labelbottom=False)
    upper.legend(loc="upper left")

    for edge in (-MAP_LIMIT_PCT, MAP_LIMIT_PCT):
        lower.axhline(edge, color="#888888", linestyle=":", linewidth=1)
    lower.set_ylabel("From the map (%)")
    lower.set_xlabel("Trim code")
    lower.set_xticks(codes)
    lower.set_xlim(-0.5, codes[-1] + 0.5)

    footnote(figure, f"Trim-map bench, typical, slow and fast, {netlists}. "
                     f"Dotted lines at +-{MAP_LIMIT_PCT} %.")
    return figure


if __name__ == "__main__":
    main(render)
