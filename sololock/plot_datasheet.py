# ===========================================================================
# sololock/plot_datasheet.py : datasheet plots from recorded runs
# ===========================================================================
"""python3 -m sololock.plot_datasheet BUILD DOC

Reads the run folders that `make plots` and the model records leave under
BUILD and writes the datasheet's PNG plots into DOC. A plot whose run folder
is missing fails.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

from sololock import measure, model                  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98")
SIZE = (6.4, 4.0)


def run_folder(build, pattern):
    found = sorted(glob.glob(os.path.join(build, pattern)))
    if not found:
        raise SystemExit(f"plot_datasheet: no run folder {pattern} under {build}")
    return found[0]


def read(path):
    with open(path) as handle:
        return handle.read()


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# ---------------------------------------------------------------------------
# tuning curves, four bands at each corner
# ---------------------------------------------------------------------------
def tuning(build, doc):
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(9.6, 3.4), dpi=100)
    for axis, corner in zip(axes, CORNERS):
        text = read(os.path.join(run_folder(build, f"plots/vco_tune_{corner}/spec/vco_tune/{corner}*"), "run.log"))
        points = {}
        for match in re.finditer(r"point band (\d) vctrl ([\d.]+) f_ghz ([-\d.e+]+)", text):
            points.setdefault(int(match.group(1)), []).append((float(match.group(2)), float(match.group(3))))
        if len(points) != 4:
            raise SystemExit(f"plot_datasheet: vco_tune at {corner} has {len(points)} bands")
        for band, curve in sorted(points.items()):
            axis.plot([v for v, _ in curve], [f for _, f in curve], "o-", markersize=3, label=f"band {band}")
        axis.axhspan(0.85, 1.15, color="grey", alpha=0.15)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("f (GHz)")
    axes[0].legend(fontsize=7)
    save(figure, os.path.join(doc, "vco_tuning.png"))


# ---------------------------------------------------------------------------
# detector-plus-pump charge against skew, 0.8 V, extracted cell
# ---------------------------------------------------------------------------
def charge(build, doc):
    folder = run_folder(build, "records/model_jitter/spec/model_jitter/tt_027C_1v80*")
    law = model.detector_law(read(os.path.join(folder, "pd_char.log")))
    pump = model.pump_currents(read(os.path.join(folder, "cp_match.log")))
    points = []
    for skew in model.SHORT_SKEWS:
        data = measure.read_wrdata(os.path.join(folder, f"short_0p8_{skew * 1e-12:.6e}.txt"), ["a", "b", "i"])
        points.append((skew * 1e-12, measure.charge_per_cycle(data["time"], data["i"], 6e-9, 1e-9, 10)))
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.plot([s * 1e12 for s, _ in points], [q * 1e15 for _, q in points], "o-", label="detector and pump, extracted")
    grid = [s * 1e-12 for s in range(-300, 301, 10)]
    axis.plot([s * 1e12 for s in grid], [model.law_charge(law, pump, s) * 1e15 for s in grid], "--",
              label="level law and static currents")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.axvline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("skew, clk0 after ref (ps)")
    axis.set_ylabel("charge per cycle into vctrl (fC)")
    axis.legend(fontsize=8)
    save(figure, os.path.join(doc, "pdcp_charge.png"))


# ---------------------------------------------------------------------------
# model records
# ---------------------------------------------------------------------------
def errors_of(path, start):
    reference, feedback, control, enable = model.read_edges(read(path))
    return measure.phase_errors([edge for edge in reference if edge >= start], feedback, model.PERIOD), enable


def relock(build, doc):
    folder = run_folder(build, "records/model_toggle_-400/spec/model_toggle/tt_027C_1v80*")
    # the last placement run is the record
    runs = sorted(glob.glob(os.path.join(folder, "toggle[0-9]*.txt")),
                  key=lambda path: int(re.search(r"toggle(\d+)\.txt$", path).group(1)))
    if not runs:
        raise SystemExit(f"plot_datasheet: no toggle record in {folder}")
    errors, enable = errors_of(runs[-1], 5e-9)
    if not enable:
        raise SystemExit("plot_datasheet: the toggle record has no en rise")
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.plot([(t - enable[0]) * 1e9 for t, _ in errors if t >= enable[0] - 20e-9],
              [e * 1e12 for t, e in errors if t >= enable[0] - 20e-9], ".", markersize=2)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from en rising again (ns)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title("relock after en low for 20 ns, first error -400 ps (loop model, tt)", fontsize=9)
    save(figure, os.path.join(doc, "relock_toggle.png"))


def jitter(build, doc):
    folder = run_folder(build, "records/model_jitter/spec/model_jitter/tt_027C_1v80*")
    text = read(os.path.join(folder, "command.log"))
    values = dict(model.printed_values(text))
    points = []
    for index in range(len(re.findall(r"^jt\d+_mhz", text, re.M))):
        points.append((values[f"jt{index}_mhz"], values[f"jt{index}_db"]))
    if len(points) < 5:
        raise SystemExit("plot_datasheet: too few jitter-transfer points")
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.semilogx([f for f, _ in points], [db for _, db in points], "o-")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.axhline(-3, color="grey", linewidth=0.5, linestyle=":")
    axis.set_xlabel("reference phase modulation (MHz)")
    axis.set_ylabel("jitter transfer (dB)")
    axis.set_title(f"loop model, tt: peaking {values['peaking_db']:.2f} dB, "
                   f"-3 dB at {values['bandwidth_mhz']:.1f} MHz", fontsize=9)
    save(figure, os.path.join(doc, "jitter_transfer.png"))


def steps(build, doc):
    folder = run_folder(build, "records/model_steps/spec/model_steps/tt_027C_1v80*")
    errors, _ = errors_of(os.path.join(folder, "steps.txt"), 5e-9)
    figure, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.plot([t * 1e6 for t, _ in errors], [e * 1e12 for _, e in errors], linewidth=0.6)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title("reference phase steps of +-100 to +-480 ps (loop model, tt)", fontsize=9)
    save(figure, os.path.join(doc, "phase_steps.png"))


def main(build, doc):
    for plot in (tuning, charge, relock, jitter, steps):
        plot(build, doc)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
