# ---------------------------------------------------------------------------
# dac_transfer.py                model's code currents and DNL, both phases
# ---------------------------------------------------------------------------
# Generated figure: doc/opastim_dac_transfer.png is written by this script
# from the model_codes.txt files of the dnl bench at typical, slow and fast
# (`make plot-runs`, then `make plots`).
# The committed PNG comes from `signoff sim signoff/opastim.toml dnl
# --corner typical,slow,fast --samples 20` on a clone of the model's branch
# at commit d4f99fc, nominal and 20 draws at each corner, because that
# branch was not yet merged here.

import rundata
from figure import COLOURS, CORNERS, footnote, main, new_figure

BENCH     = "dnl"
DATA      = "model_codes.txt"
LIMIT_LSB = 0.5

# The bench prints its DNL to 6 digits, so the recomputed one must agree to
# well within that.
AGREEMENT_LSB = 1e-4


def render(roots):
    runs = {}
    for corner in CORNERS:
        runs[corner] = []
        for folder in rundata.run_folders(roots, BENCH, corner):
            cathodic, anodic = rundata.read_code_currents(f"{folder}/{DATA}")
            steps = {"cathodic": rundata.dnl(cathodic), "anodic": rundata.dnl(anodic)}
            printed = rundata.read_figures(folder, ["dnl_lsb"])["dnl_lsb"]
            largest = max(abs(step) for phase in steps.values() for step in phase)
            if abs(largest - printed) > AGREEMENT_LSB:
                raise rundata.RunError(f"{folder}: DNL from {DATA} is {largest:.6g} LSB, "
                                       f"the bench printed dnl_lsb = {printed:.6g}")
            runs[corner].append({"cathodic": cathodic, "anodic": anodic, "steps": steps,
                                 "largest": largest, "sample": rundata.is_sample(folder)})

    codes = list(range(rundata.CODES))
    step_codes = codes[1:]

    figure = new_figure()
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 1.2], wspace=0.25, hspace=0.12,
                               left=0.08, right=0.98, top=0.92, bottom=0.14)
    transfer = figure.add_subplot(grid[:, 0])
    cathodic_axis = figure.add_subplot(grid[0, 1])
    anodic_axis = figure.add_subplot(grid[1, 1], sharex=cathodic_axis, sharey=cathodic_axis)

    # Draws are dots beside each code, a corner apiece, so none hides another
    offsets = {"typical": 0.0, "slow": -0.25, "fast": 0.25}
    for corner in CORNERS:
        samples = [run for run in runs[corner] if run["sample"]]
        nominal = [run for run in runs[corner] if not run["sample"]]
        worst = max(run["largest"] for run in runs[corner])
        label = f"{corner}, DNL {worst:.3f} LSB" if not samples else \
            f"{corner}, {len(samples)} samples, DNL up to {worst:.3f} LSB"
        for index, run in enumerate(nominal or samples):
            shown = {"label": label} if index == 0 else {}
            transfer.plot(codes, run["cathodic"], color=COLOURS[corner], **shown)
            transfer.plot(codes, run["anodic"], color=COLOURS[corner], linestyle="--")
        for axis, phase in ((cathodic_axis, "cathodic"), (anodic_axis, "anodic")):
            for run in nominal:
                axis.plot(step_codes, run["steps"][phase], color=COLOURS[corner], linewidth=0.8)
            shifted = [code + offsets[corner] for code in step_codes]
            for run in samples:
                axis.plot(shifted, run["steps"][phase], marker="o", markersize=1.5, linestyle="none",
                          color=COLOURS[corner], alpha=0.6)

    transfer.set_title("Output current, cathodic solid, anodic dashed")
    transfer.set_xlabel("Code")
    transfer.set_ylabel("Current magnitude (uA)")
    transfer.set_xticks(range(0, rundata.CODES, 4))
    transfer.set_xlim(0, rundata.CODES - 1)
    transfer.set_ylim(bottom=0)
    transfer.legend(loc="upper left")

    for axis, phase in ((cathodic_axis, "Cathodic"), (anodic_axis, "Anodic")):
        for edge in (-LIMIT_LSB, LIMIT_LSB):
            axis.axhline(edge, color="#888888", linestyle=":", linewidth=1)
        axis.set_ylabel(f"{phase} DNL (LSB)")
    cathodic_axis.set_title("DNL of the step into each code, end-point LSB")
    cathodic_axis.tick_params(labelbottom=False)
    anodic_axis.set_xlabel("Code")
    anodic_axis.set_xticks(range(0, rundata.CODES, 4))
    anodic_axis.set_xlim(0.5, rundata.CODES - 0.5)
    worst = max(run["largest"] for corner in CORNERS for run in runs[corner])
    span = max(0.1, 1.25 * worst)
    anodic_axis.set_ylim(-span, span)

    footnote(figure, "The dnl bench, from the model with parameters from transistor runs at each "
                     f"corner and draw. Lines are nominal, dots are draws. The limit is +-{LIMIT_LSB} LSB.")
    return figure


if __name__ == "__main__":
    main(render)
