#!/usr/bin/env python3
# ===========================================================================
# benches/acq_bench.py : acquisition logic around the analog model, Icarus
# ===========================================================================
"""The VCO's and the DAC's laws come from this corner's block runs; the
dividers' and the qualifier's from the sections below. The acquisition
logic then runs around the model in Icarus, one case a run, and its reset
test beside it.

Prints failures, misses (each listed case as a `miss:` line),
acq_time_us (the longest case), final_error_pct (the largest error),
unknown_after_reset and the case count.

With the argument `window` it runs only the bench of windows the reference
left, on ideal clocks, in seconds, and prints its failures.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)

from sololock import acq, icarus                     # noqa: E402
from sololock.acq import AcqError                    # noqa: E402
from sololock.icarus import IcarusError              # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402

LOGIC = os.path.join(ROOT, "rtl", "sololock_acq.sv")
MODEL = os.path.join(ROOT, "model", "sololock_acqenv.sv")
BENCH = os.path.join(ROOT, "tb", "sololock_acq_tb.sv")
RESET = os.path.join(ROOT, "tb", "sololock_acq_reset_tb.sv")
WINDOW = os.path.join(ROOT, "tb", "sololock_acq_window_tb.sv")

# ---------------------------------------------------------------------------
# dividers: each output 250 ps after its input edge, the plan's largest
# divider delay; the counts do not depend on it, both copies being alike.
# ---------------------------------------------------------------------------
DIVIDER_TARGET = {"ref_divider_delay": 250e-12, "fb_divider_delay": 250e-12}

# reference-present qualifier: high from the 5th reference edge after en,
# low 3 clk0 cycles after the reference stops (qual_check's rows)
QUALIFIER = {"set_edges": 5, "clear_cycles": 3}

# ---------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------
REFERENCES_GHZ = (0.90, 0.95, 1.00, 1.05, 1.10)
START_BANDS = (0, 1, 3)
START_CODES = (0, 64, 127)
TOGGLE_NS = 5000.0          # en toggled, acq_en dropped, this long after en
STEP_PS = (-10.0, 10.0)     # ref8 against fb8, in step

# cases that fail for an understood reason stay in and are listed
KNOWN_MISSES = {}


def law_deck(name="acq_vco_law"):
    """A block deck with this corner's header and netlist in front of it."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    with open(os.path.join(HERE, f"{name}.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    return f"* acq_bench block run {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def start_name(reference, band, code):
    return f"ref{reference:.2f}_band{band}_code{code}".replace(".", "p")


def run_case(folder, params, name, acquires=True, **settings):
    arguments = [f"+params={params}", f"+case={name}"] + [f"+{key}={value}" for key, value in settings.items()]
    output = icarus.run("sololock_acq_tb", [MODEL, LOGIC, BENCH], folder, f"case_{name}", arguments)
    report = acq.read_case(output, acquires)
    for line in report["failed"]:
        print(f"acq_bench: {name}: {line}", file=sys.stderr)
    return report


def window():
    folder = environment_path("SIGNOFF_DIR")
    icarus.tool("iverilog")
    icarus.tool("vvp")
    output = icarus.run("sololock_acq_window_tb", [WINDOW, LOGIC], folder, "acq_window_tb")
    failures = icarus.read_failures(output)
    for line in icarus.failed_checks(output):
        print(f"acq_window: {line}", file=sys.stderr)
    print(f"failures = {failures}")


def main():
    if sys.argv[1:] == ["window"]:
        window()
        return
    if sys.argv[1:]:
        raise SystemExit(f"acq_bench: unknown arguments {sys.argv[1:]}")
    folder = environment_path("SIGNOFF_DIR")
    environment_path("SIGNOFF_VDD")
    # both tools before the block run, which takes minutes
    icarus.tool("iverilog")
    icarus.tool("vvp")

    law = acq.vco_law(run(law_deck(), folder, "acq_vco_law"))
    dac = acq.dac_law(run(law_deck("dac_check"), folder, "dac_check"))
    params = os.path.join(folder, "model.params")
    with open(params, "w") as handle:
        handle.write(acq.parameter_lines(law, acq.CONTROLS, dac, DIVIDER_TARGET, QUALIFIER))

    reports = {}
    for reference in REFERENCES_GHZ:
        for band in START_BANDS:
            for code in START_CODES:
                name = start_name(reference, band, code)
                reports[name] = run_case(folder, params, name, ref_ghz=reference, start_band=band, start_code=code)

    # the reference lost in the first and in the last window of the slowest start
    slowest = max((name for name in reports if reports[name]["failures"] == 0),
                  key=lambda name: reports[name]["acq_time_us"], default=None)
    if slowest is None:
        raise AcqError("no start case passed to place the reference's loss in")
    reference, band, code = next((r, b, c) for r in REFERENCES_GHZ for b in START_BANDS for c in START_CODES
                                 if start_name(r, b, c) == slowest)
    start = {"ref_ghz": reference, "start_band": band, "start_code": code}
    start_ns, end_ns = acq.last_window(reports[slowest])
    reports["lost_first_window"] = run_case(folder, params, "lost_first_window", lose="first", **start)
    reports["lost_last_window"] = run_case(folder, params, "lost_last_window",
                                           lose_at_ns=f"{(start_ns + end_ns) / 2:.3f}", **start)

    middle = {"ref_ghz": 1.0, "start_band": 0, "start_code": 0}
    reports["en_toggled"] = run_case(folder, params, "en_toggled", en_toggle_ns=TOGGLE_NS, **middle)
    reports["acq_en_toggled"] = run_case(folder, params, "acq_en_toggled", acq_toggle_ns=TOGGLE_NS, **middle)
    for step in STEP_PS:
        name = f"in_step_{'early' if step < 0 else 'late'}"
        reports[name] = run_case(folder, params, name, step_ps=step)
    reports["pin_mode"] = run_case(folder, params, "pin_mode", acquires=False, pin_mode=1, **middle)
    # the datasheet's trace: 0.95 GHz from the filter at code 127
    reports["traced"] = run_case(folder, params, "traced", ref_ghz=0.95, start_band=0, start_code=127,
                                 trace=os.path.join(folder, "trace.txt"))

    total = acq.summary(reports, KNOWN_MISSES)

    output = icarus.run("sololock_acq_reset_tb", [RESET, LOGIC], folder, "acq_reset_tb")
    unknown = icarus.read_count(output, "unknown_after_reset")

    for line in total["miss_lines"]:
        print(line)
    print(f"failures = {total['failures']}")
    print(f"misses = {total['misses']}")
    print(f"acq_time_us = {total['acq_time_us']:.4f}")
    print(f"final_error_pct = {total['final_error_pct']:.4f}")
    print(f"unknown_after_reset = {unknown}")
    print(f"cases = {len(reports)}")
    for name, value in dac.items():
        print(f"{name} = {value:.6g}")
    for band in range(acq.BANDS):
        print(f"law_band{band}_mid_ghz = {law[band][acq.CONTROLS.index(0.80)] / 1e9:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (IcarusError, SimulationError, AcqError) as error:
        print(f"acq_bench: {error}", file=sys.stderr)
        sys.exit(1)
