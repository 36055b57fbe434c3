# ---------------------------------------------------------------------------
# record.py                      electrode voltage over 1000 pulses
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_record.png is written by this script from
# the record bench at typical, slow and fast (`make plot-runs`, then
# `make plots`). The committed PNG comes from `signoff sim
# signoff/opastim.toml record` at the three corners at commit fb61fd1, on
# the extracted opastim_core with the other blocks as schematics.

import rundata
from figure import COLOURS, CORNERS, footnote, main, new_figure

BENCH    = "record"
DATA     = "record.txt"
FIGURES  = ["trim_code", "net_pct", "shorted_mv", "drift_mv"]
LIMIT_MV = 50


def render(roots):
    runs = {}
    netlists = None
    for corner in CORNERS:
        folder = rundata.run_folders(roots, BENCH, corner)[0]
        data = rundata.read_record(f"{folder}/{DATA}")
        values = rundata.read_figures(folder, FIGURES)
        largest = max(abs(value) for value in data["shorted_mv"])
        if largest > values["shorted_mv"] * (1 + 1e-5):
            raise rundata.RunError(f"{folder}: {DATA} holds {largest:.6g} mV with shorting, "
                                   f"above the printed shorted_mv = {values['shorted_mv']:.6g}")
        runs[corner] = (data, values)
        netlists = netlists or rundata.netlist_summary(rundata.root_of(folder))

    figure = new_figure()
    grid = figure.add_gridspec(2, 1, height_ratios=[3, 2], hspace=0.08,
                               left=0.10, right=0.98, top=0.92, bottom=0.16)
    upper = figure.add_subplot(grid[0])
    lower = figure.add_subplot(grid[1], sharex=upper)

    for corner in CORNERS:
        data, values = runs[corner]
        upper.plot(data["pulse"], data["open_mv"], color=COLOURS[corner],
                   label=f"{corner}, trim code {values['trim_code']:.0f}, "
                         f"net {values['net_pct']:.2f} % a pulse, {values['drift_mv']:.0f} mV at the end")
        lower.plot(data["pulse"], data["shorted_mv"], color=COLOURS[corner],
                   label=f"{corner}, largest {values['shorted_mv']:.2f} mV")

    upper.set_ylabel("Without shorting (mV)")
    upper.set_title("Electrode voltage after each pulse, code 31 and 31 cycles at 300 Hz")
    upper.tick_params(labelbottom=False)
    upper.legend(loc="center right")

    for edge in (-LIMIT_MV, LIMIT_MV):
        lower.axhline(edge, color="#888888", linestyle=":", linewidth=1)
    lower.set_ylim(-1.2 * LIMIT_MV, 1.2 * LIMIT_MV)
    lower.set_ylabel("With shorting (mV)")
    lower.set_xlabel("Pulse")
    lower.set_xlim(0, len(runs[CORNERS[0]][0]["pulse"]))
    lower.legend(loc="lower right")

    footnote(figure, "The record bench, from the model with parameters from transistor block runs at "
                     f"each corner ({netlists}),\ntrim one code below the best. Voltage across the "
                     f"electrode's 25 nF at the end of each second phase. The limit is +-{LIMIT_MV} mV.")
    return figure


if __name__ == "__main__":
    main(render)
