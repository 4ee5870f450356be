#!/usr/bin/env python3
# ===========================================================================
# benches/lockdet_bench.py : lock detector bench and reset test, Icarus
# ===========================================================================
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from sololock import icarus                          # noqa: E402
from sololock.icarus import IcarusError              # noqa: E402
from sololock.spice import SimulationError, environment_path  # noqa: E402

DETECTOR = os.path.join(ROOT, "rtl", "sololock_lockdet.sv")
MODEL = os.path.join(ROOT, "model", "sololock_loop.sv")
BENCH = os.path.join(ROOT, "tb", "sololock_lockdet_tb.sv")
RESET = os.path.join(ROOT, "tb", "sololock_lockdet_reset_tb.sv")


def main():
    folder = environment_path("SIGNOFF_DIR")

    output = icarus.run("sololock_lockdet_tb", [MODEL, DETECTOR, BENCH], folder, "lockdet_tb")
    failures = icarus.read_failures(output)
    for line in icarus.failed_checks(output):
        print(f"lockdet_bench: {line}", file=sys.stderr)

    output = icarus.run("sololock_lockdet_reset_tb", [RESET, DETECTOR], folder, "lockdet_reset_tb")
    unknown = icarus.read_count(output, "unknown_after_reset")

    print(f"failures = {failures}")
    print(f"unknown_after_reset = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (IcarusError, SimulationError) as error:
        print(f"lockdet_bench: {error}", file=sys.stderr)
        sys.exit(1)
