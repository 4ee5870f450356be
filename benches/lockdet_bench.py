#!/usr/bin/env python3
# ===========================================================================
# benches/lockdet_bench.py : lock detector bench and reset test, Icarus
# ===========================================================================
"""The loop model's parameters come from this corner's block runs, as the
model benches take them; the lock detector's bench then runs around the
model in Icarus, and its reset test beside it.

Prints failures, misses (each listed case as a `miss:` line) and
unknown_after_reset.

With the argument `count` it runs only the exact-count bench on ideal
clocks, in seconds, and prints its failures.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from sololock import icarus                          # noqa: E402
from sololock.icarus import IcarusError              # noqa: E402
from sololock.measure import MeasureError            # noqa: E402
from sololock.spice import SimulationError, environment_path  # noqa: E402
import model as loop_model                           # noqa: E402

DETECTOR = os.path.join(ROOT, "rtl", "sololock_lockdet.sv")
MODEL = os.path.join(ROOT, "model", "sololock_loop.sv")
BENCH = os.path.join(ROOT, "tb", "sololock_lockdet_tb.sv")
RESET = os.path.join(ROOT, "tb", "sololock_lockdet_reset_tb.sv")
COUNT = os.path.join(ROOT, "tb", "sololock_lockdet_count_tb.sv")


def count():
    folder = environment_path("SIGNOFF_DIR")
    icarus.tool("iverilog")
    icarus.tool("vvp")
    output = icarus.run("sololock_lockdet_count_tb", [COUNT, DETECTOR], folder, "lockdet_count_tb")
    failures = icarus.read_failures(output)
    for line in icarus.failed_checks(output):
        print(f"lockdet_count: {line}", file=sys.stderr)
    print(f"failures = {failures}")


def main():
    if sys.argv[1:] == ["count"]:
        count()
        return
    if sys.argv[1:]:
        raise SystemExit(f"lockdet_bench: unknown arguments {sys.argv[1:]}")
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    # both tools before the block runs, which take minutes
    icarus.tool("iverilog")
    icarus.tool("vvp")

    text, _, _ = loop_model.parameters(folder, vdd)
    params = os.path.join(folder, "model.params")
    with open(params, "w") as handle:
        handle.write(text)

    output = icarus.run("sololock_lockdet_tb", [MODEL, DETECTOR, BENCH], folder, "lockdet_tb",
                        [f"+params={params}"])
    failures = icarus.read_failures(output)
    failed = icarus.failed_checks(output)
    misses = icarus.read_misses(output)
    listed = icarus.missed_cases(output)
    for line in failed:
        print(f"lockdet_bench: {line}", file=sys.stderr)

    output = icarus.run("sololock_lockdet_reset_tb", [RESET, DETECTOR], folder, "lockdet_reset_tb")
    unknown = icarus.read_count(output, "unknown_after_reset")

    for line in listed:
        print(line)
    print(f"failures = {failures}")
    print(f"misses = {misses}")
    print(f"unknown_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (IcarusError, SimulationError, MeasureError, loop_model.ModelError) as error:
        print(f"lockdet_bench: {error}", file=sys.stderr)
        sys.exit(1)
