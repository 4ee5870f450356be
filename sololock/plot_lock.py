# ===========================================================================
# sololock/plot_lock.py : phase error and vctrl plot of a lock run
# ===========================================================================
"""python3 -m sololock.plot_lock RUN_FOLDER OUTPUT.png

Reads lock.txt that benches/pll_lock.py leaves in its run folder.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

from sololock import measure                          # noqa: E402

PERIOD = 1e-9
COLUMNS = ["ref", "clk0", "vctrl", "ivdd", "vibias", "en", "refok"]


def main(folder, output):
    data = measure.read_wrdata(os.path.join(folder, "lock.txt"), COLUMNS)
    high = max(data["ref"])
    start = measure.crossings(data["time"], data["en"], high / 2, "rise")[0]
    reference = [edge for edge in measure.crossings(data["time"], data["ref"], high / 2, "rise") if edge >= start]
    feedback = measure.crossings(data["time"], data["clk0"], high / 2, "rise")
    # the reference's own period: a hand-over run's is not 1 ns
    spacing = sorted(b - a for a, b in zip(reference, reference[1:]))
    period = spacing[len(spacing) // 2] if spacing else PERIOD
    errors = measure.phase_errors(reference, feedback, period)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot([(t - start) * 1e9 for t, _ in errors], [e * 1e12 for _, e in errors], ".", markersize=2)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    step = max(1, len(data["time"]) // 20000)
    bottom.plot([(t - start) * 1e9 for t in data["time"][::step]], data["vctrl"][::step], linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time from en (ns)")
    top.set_title(os.path.basename(os.path.normpath(folder)))
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
