# ===========================================================================
# sololock/plot_acq.py : acquisition trace plot from the model's bench
# ===========================================================================
"""python3 -m sololock.plot_acq RUN_FOLDER OUTPUT.png

Reads trace.txt that benches/acq_bench.py leaves in its run folder: time
(ps), band, code, the output's error against the reference (%) and done.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402


def read_trace(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 5:
                raise ValueError(f"{path}: unparsed trace line {line.strip()!r}")
            rows.append((float(words[0]) * 1e-6, int(words[1]), int(words[2]), float(words[3]), int(words[4])))
    if not rows:
        raise ValueError(f"{path}: empty trace")
    return rows


def main(folder, output):
    rows = read_trace(os.path.join(folder, "trace.txt"))
    time = [row[0] for row in rows]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time, [row[3] for row in rows], linewidth=0.8)
    top.axhline(0.5, color="grey", linewidth=0.5, linestyle="--")
    top.axhline(-0.5, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylim(-15, 15)
    top.set_ylabel("output against reference (%)")
    bottom.step(time, [row[2] for row in rows], where="post", linewidth=0.8, label="code")
    bottom.step(time, [32 * row[1] for row in rows], where="post", linewidth=0.8, label="32 x band")
    done = next((row[0] for row in rows if row[4]), None)
    if done is not None:
        for axis in (top, bottom):
            axis.axvline(done, color="grey", linewidth=0.5)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from en (us)")
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title("acquisition on the model, 0.95 GHz reference")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
