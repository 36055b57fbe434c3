# ---------------------------------------------------------------------------
# compliance.py                  code-31 current against output voltage
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_compliance.png is written by this script
# from the compliance bench at typical, slow and fast (`make plot-runs`,
# then `make plots`). The committed PNG comes from `make plot-runs` at
# commit e0e676e: the compliance bench at the three corners, nominal, on
# the extracted opastim_core with the other blocks as schematics.

import rundata
from figure import COLOURS, CORNERS, footnote, main, new_figure

BENCH  = "compliance"
PHASES = ["cathodic", "anodic"]


def render(roots):
    sweeps = {}
    netlists = None
    for corner in CORNERS:
        folder = rundata.run_folders(roots, BENCH, corner)[0]
        names = {phase: [rundata.compliance_name(phase, offset)
                         for offset in rundata.COMPLIANCE_OFFSETS_MV]
                 for phase in PHASES}
        values = rundata.read_figures(folder, names["cathodic"] + names["anodic"] + ["error_pct"])
        sweeps[corner] = (values, names)
        netlists = netlists or rundata.netlist_summary(rundata.root_of(folder))

    offsets_v = [offset / 1000 for offset in rundata.COMPLIANCE_OFFSETS_MV]

    figure = new_figure()
    grid = figure.add_gridspec(1, 2, wspace=0.08, left=0.09, right=0.98, top=0.87, bottom=0.17)
    axes = [figure.add_subplot(grid[0])]
    axes.append(figure.add_subplot(grid[1], sharey=axes[0]))

    for axis, phase in zip(axes, PHASES):
        for corner in CORNERS:
            values, names = sweeps[corner]
            currents = [values[name] for name in names[phase]]
            at_vret = values[rundata.compliance_name(phase, 0)]
            change = [100 * (current / at_vret - 1) for current in currents]
            axis.plot(offsets_v, change, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, {at_vret:.2f} uA at vret")
        for edge in (-0.9, 0.9):
            axis.axvline(edge, color="#888888", linestyle=":", linewidth=1)
        axis.set_title(f"{phase.capitalize()} phase")
        axis.set_xlabel("Output - vret (V)")
        axis.set_xticks(offsets_v)
        axis.legend(loc="lower center")
    axes[0].set_ylabel("Change from the current at vret (%)")
    axes[1].tick_params(labelleft=False)

    worst = max(sweeps[corner][0]["error_pct"] for corner in CORNERS)
    figure.suptitle(f"Code-31 current against output voltage (largest change at +-0.9 V: {worst:.3f} %)",
                    fontsize=10)
    footnote(figure, f"Compliance bench, typical, slow and fast, {netlists}. "
                     "The tester holds the output for 2 us a step.")
    return figure


if __name__ == "__main__":
    main(render)
