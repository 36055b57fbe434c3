# ---------------------------------------------------------------------------
# channel_pulses.py              whole-channel pulses at the typical corner
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_channel_pulses.png is written by this script
# from the channel bench at typical (`make plot-runs`, then `make plots`).
# The committed PNG comes from `make plot-runs` at commit e0e676e: the
# channel bench at typical, nominal, on the extracted opastim_core with the
# other blocks as schematics.

import rundata
from figure import footnote, main, new_figure

BENCH   = "channel"
CORNER  = "typical"
COLUMNS = ["time", "i(vprobe)", "vout_ret"]


def render(roots):
    folder = rundata.run_folders(roots, BENCH, CORNER)[0]
    data = rundata.read_table(f"{folder}/channel_pulses.txt", COLUMNS)
    values = rundata.read_figures(folder, ["phase_charge_nc", "residual_pct", "peak_ua"])
    netlists = rundata.netlist_summary(rundata.root_of(folder))
    conditions = rundata.run_conditions(folder) or CORNER
    if rundata.is_sample(folder):
        conditions += ", " + rundata.run_label(folder).split(", ")[-1]

    time_us = [value * 1e6 for value in data["time"]]
    current_ua = [value * 1e6 for value in data["i(vprobe)"]]

    figure = new_figure()
    grid = figure.add_gridspec(2, 1, height_ratios=[3, 2], hspace=0.08,
                               left=0.09, right=0.98, top=0.92, bottom=0.14)
    upper = figure.add_subplot(grid[0])
    lower = figure.add_subplot(grid[1], sharex=upper)

    upper.plot(time_us, current_ua, color="#000000")
    upper.set_ylabel("Output current (uA)")
    upper.set_title("Two pulses at code 31 and 31 cycles, trim code 8, electrode load")
    upper.tick_params(labelbottom=False)
    upper.text(0.99, 0.05,
               f"phase charge {values['phase_charge_nc']:.3f} nC\n"
               f"net charge {values['residual_pct']:.3f} %\n"
               f"peak {values['peak_ua']:.1f} uA",
               transform=upper.transAxes, ha="right", va="bottom", fontsize=8)

    lower.plot(time_us, data["vout_ret"], color="#1f5fbf")
    lower.set_ylabel("Output - vret (V)")
    lower.set_xlabel("Time (us)")
    lower.set_xlim(0, time_us[-1])

    footnote(figure, f"Channel bench, {conditions}, {netlists}. Anodic current is positive.")
    return figure


if __name__ == "__main__":
    main(render)
