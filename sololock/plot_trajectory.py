# ===========================================================================
# sololock/plot_trajectory.py : model against transistors, first 100 ns
# ===========================================================================
"""python3 -m sololock.plot_trajectory OUTPUT.png START MODEL PLL [START MODEL PLL ...]

For each start (-0.45, 0.45), MODEL is a model_lock run folder holding the
placed run's edge record lock.txt, and PLL a pll_lock run folder holding
the whole-PLL wave file lock.txt (time, ref, clk0, vctrl, ivdd, vibias, en,
refok). A folder may also be a signoff sim --out folder with one such run
inside. Writes the PNG and, beside it, OUTPUT.txt: per start, both lock
times and the phase error at each reference edge over the first 100 ns
from en, edges counted from the detector's first compared edge.
"""

import glob
import math
import os
import sys

from sololock import measure, model
from sololock.measure import MeasureError

PERIOD = 1e-9
SPAN = 100e-9
LOCK_SPAN = 600e-9
PLL_COLUMNS = ["ref", "clk0", "vctrl", "ivdd", "vibias", "en", "refok"]


def record_path(folder):
    """lock.txt in the folder, or in the one run folder beneath it."""
    direct = os.path.join(folder, "lock.txt")
    if os.path.isfile(direct):
        return direct
    found = glob.glob(os.path.join(folder, "spec", "*", "*", "lock.txt"))
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} run folders with lock.txt, one wanted")
    return found[0]


def trajectory(reference, feedback, enable, run):
    """Phase errors from en, and the index of the first compared edge.

    Returns ([(t from en, e)], compared index, lock figures): errors at each
    reference edge after en, the compared edge being the first reference
    edge after run rises; lock time from en over LOCK_SPAN.
    """
    later = [edge for edge in reference if edge > enable]
    errors = measure.phase_errors(later, feedback, PERIOD)
    after = [index for index, (moment, _) in enumerate(errors) if moment > run]
    if not after:
        raise MeasureError("no phase error after run rises")
    stop = enable + LOCK_SPAN
    if errors[-1][0] < stop - 2 * PERIOD:
        raise MeasureError(f"the record ends {(stop - errors[-1][0]) * 1e9:.1f} ns before the lock window does")
    found = measure.lock_figures(errors, enable, stop, PERIOD)
    if not found["steady"]:
        raise MeasureError("the record is not locked at its end")
    return [(moment - enable, error) for moment, error in errors], after[0], found


def model_trajectory(path):
    events = {}
    with open(path) as handle:
        reference, feedback, _, _ = model.read_edges(handle.read(), events)
    if not events.get("on") or not events.get("run"):
        raise MeasureError(f"{path}: the model record has no en or no run rise")
    enable = events["on"][0]
    runs = [moment for moment in events["run"] if moment > enable]
    if not runs:
        raise MeasureError(f"{path}: run never rises after en")
    return trajectory(reference, feedback, enable, runs[0]) + (runs[0] - enable,)


def pll_trajectory(path):
    data = measure.read_wrdata(path, PLL_COLUMNS)
    level = max(data["en"]) / 2
    enable = measure.crossings(data["time"], data["en"], level, "rise")
    if not enable:
        raise MeasureError(f"{path}: en never rises")
    runs = [moment for moment in measure.crossings(data["time"], data["refok"], level, "rise") if moment > enable[0]]
    if not runs:
        raise MeasureError(f"{path}: run never rises after en")
    reference = measure.crossings(data["time"], data["ref"], level, "rise")
    feedback = measure.crossings(data["time"], data["clk0"], level, "rise")
    return trajectory(reference, feedback, enable[0], runs[0]) + (runs[0] - enable[0],)


def undershoot(errors, first, final):
    """Largest swing past the final error after the pull-in, signed (s).

    The pull-in side is the sign of e - final two edges after the compared
    edge, past any slip there; the undershoot is the extreme on the other
    side once e has crossed the final value.
    """
    if first + 2 >= len(errors):
        raise MeasureError("too few errors after the compared edge for an undershoot")
    side = 1 if errors[first + 2][1] > final else -1
    crossed = [index for index in range(first + 2, len(errors)) if (errors[index][1] - final) * side <= 0]
    if not crossed:
        raise MeasureError("the error never crosses its final value")
    beyond = [error - final for _, error in errors[crossed[0]:]]
    return min(beyond) if side > 0 else max(beyond)


def compare(model_found, pll_found):
    """Record lines and the paired errors of one start, edges aligned at the compared edge."""
    (model_errors, model_first, model_lock, model_run) = model_found
    (pll_errors, pll_first, pll_lock, pll_run) = pll_found
    pairs = []
    for offset in range(-min(model_first, pll_first), len(model_errors)):
        k_model, k_pll = model_first + offset, pll_first + offset
        if k_model >= len(model_errors) or k_pll >= len(pll_errors):
            break
        (t_model, e_model), (t_pll, e_pll) = model_errors[k_model], pll_errors[k_pll]
        if max(t_model, t_pll) > SPAN:
            break
        pairs.append((offset, t_model, e_model, t_pll, e_pll))
    if len(pairs) < 20:
        raise MeasureError("fewer than 20 paired edges in the first 100 ns")
    compared = [pair for pair in pairs if pair[0] >= 0]
    difference = math.sqrt(sum((e_model - e_pll) ** 2 for _, _, e_model, _, e_pll in compared) / len(compared))
    lock_model, lock_pll = model_lock["lock_time"], pll_lock["lock_time"]
    summary = {"model_lock_ns": lock_model * 1e9, "pll_lock_ns": lock_pll * 1e9,
               "lock_error_pct": abs(lock_model - lock_pll) / lock_pll * 100,
               "model_run_ns": model_run * 1e9, "pll_run_ns": pll_run * 1e9,
               "model_final_ps": model_lock["final"] * 1e12, "pll_final_ps": pll_lock["final"] * 1e12,
               "model_first_ps": model_errors[model_first][1] * 1e12, "pll_first_ps": pll_errors[pll_first][1] * 1e12,
               "model_undershoot_ps": undershoot(model_errors, model_first, model_lock["final"]) * 1e12,
               "pll_undershoot_ps": undershoot(pll_errors, pll_first, pll_lock["final"]) * 1e12,
               "rms_difference_ps": difference * 1e12}
    return summary, pairs


def main(output, arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not arguments or len(arguments) % 3:
        raise SystemExit(__doc__)
    cases = [(float(arguments[k]), arguments[k + 1], arguments[k + 2]) for k in range(0, len(arguments), 3)]
    lines = ["# phase error e = t(clk0) - t(ref) at each reference edge, first 100 ns from en",
             "# edge: reference edges from the detector's first compared edge (first after run rises)"]
    figure, axes = plt.subplots(len(cases), 1, sharex=True, figsize=(6.4, 3.2 * len(cases)), dpi=100, squeeze=False)
    for (start, model_folder, pll_folder), axis in zip(cases, axes[:, 0]):
        summary, pairs = compare(model_trajectory(record_path(model_folder)), pll_trajectory(record_path(pll_folder)))
        lines.append(f"start {start:+.2f}: model {model_folder}, transistors {pll_folder}")
        lines += [f"start {start:+.2f} {name} = {value:.4g}" for name, value in summary.items()]
        lines.append("start edge t_model_ns e_model_ps t_pll_ns e_pll_ps")
        lines += [f"{start:+.2f} {offset} {t_model * 1e9:.3f} {e_model * 1e12:.2f} {t_pll * 1e9:.3f} {e_pll * 1e12:.2f}"
                  for offset, t_model, e_model, t_pll, e_pll in pairs]
        axis.plot([p[3] * 1e9 for p in pairs], [p[4] * 1e12 for p in pairs], ".-", markersize=3, linewidth=0.6,
                  label=f"transistors, lock {summary['pll_lock_ns']:.1f} ns")
        axis.plot([p[1] * 1e9 for p in pairs], [p[2] * 1e12 for p in pairs], ".-", markersize=3, linewidth=0.6,
                  label=f"model, lock {summary['model_lock_ns']:.1f} ns")
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_ylabel("phase error (ps)")
        axis.set_title(f"start {start:+.2f} of a cycle at the first compared edge", fontsize=9)
        axis.legend(fontsize=8)
    axes[-1, 0].set_xlabel("time from en (ns)")
    figure.tight_layout()
    figure.savefig(output)
    with open(os.path.splitext(output)[0] + ".txt", "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "", sys.argv[2:])
    except (MeasureError, ValueError) as error:
        raise SystemExit(f"plot_trajectory: {error}")
