# ===========================================================================
# sololock/acq.py : acquisition bench, VCO law and case reports
# ===========================================================================
"""The VCO law from its block run, the model's parameter file, and each
acquisition case's report from the Icarus bench, read strictly: a missing,
garbled or repeated line fails.
"""

import re

from sololock import icarus
from sololock.icarus import IcarusError

BANDS = 4
# the DAC's range at the corners reaches 0.49-1.13 V
CONTROLS = tuple(round(0.45 + 0.05 * k, 2) for k in range(15))
FAILED = 9999.0

# every acquisition case prints these once; a pin-mode case prints none
CASE_FIGURES = ("acq_time_us", "final_error_pct", "last_window_start_ns", "last_window_end_ns")

POINT = re.compile(r"point band (\S+) vctrl (\S+) f_ghz (\S+)\s*$")


class AcqError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# VCO law
# ---------------------------------------------------------------------------

def vco_law(output, controls=CONTROLS):
    """{band: [Hz at each control]} from the deck's `point` lines.

    Every band at every control must appear once, as a number above zero
    (a ring that did not run reads 0); anything else raises AcqError.
    """
    found = {}
    for line in output.splitlines():
        if not line.startswith("point band"):
            continue
        match = POINT.match(line)
        if match is None:
            raise AcqError(f"unparsed point: {line.strip()}")
        try:
            band, volts, ghz = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise AcqError(f"unparsed point: {line.strip()}") from error
        key = (band, round(volts, 3))
        if band not in range(BANDS) or key[1] not in controls:
            raise AcqError(f"point outside the plan: {line.strip()}")
        if key in found:
            raise AcqError(f"point given twice: band {band} at {volts} V")
        if not ghz > 0:
            raise AcqError(f"band {band} at {volts} V did not run")
        found[key] = ghz * 1e9
    missing = [(band, volts) for band in range(BANDS) for volts in controls if (band, volts) not in found]
    if missing:
        raise AcqError(f"{len(missing)} VCO points missing, first band {missing[0][0]} at {missing[0][1]} V")
    return {band: [found[(band, volts)] for volts in controls] for band in range(BANDS)}


def parameter_lines(law, controls, dac, dividers, qualifier):
    """The model's parameter file: one `name value` a line."""
    lines = [f"law_points {len(controls)}"]
    for index, volts in enumerate(controls):
        lines.append(f"law_volts_{index} {volts:.6f}")
        for band in range(BANDS):
            lines.append(f"law_band{band}_{index} {law[band][index]:.9e}")
    for name, value in list(dac.items()) + list(dividers.items()) + list(qualifier.items()):
        lines.append(f"{name} {value:.9e}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# case reports
# ---------------------------------------------------------------------------

def read_case(output, acquires=True):
    """One case's report: failures, the FAIL lines and, for a case that
    acquires, its figures.

    An acquisition case that never raised done prints no figures, and reads
    as FAILED for them; a pin-mode case must print none.
    """
    failures = icarus.read_failures(output)
    icarus.read_misses(output)
    report = {"failures": failures, "failed": icarus.failed_checks(output)}
    present = [name for name in CASE_FIGURES
               if any(re.match(rf"\s*{name}\s*=", line) for line in output.splitlines())]
    if not acquires:
        if present:
            raise AcqError(f"a case without acquisition printed {present[0]}")
        return report
    if not present:
        if failures == 0:
            raise AcqError("an acquisition case printed no figures and no failure")
        report.update({name: FAILED for name in CASE_FIGURES})
        return report
    for name in CASE_FIGURES:
        report[name] = icarus.read_value(output, name)
    if report["acq_time_us"] <= 0 or report["final_error_pct"] < 0:
        raise AcqError("acquisition time or error out of range")
    return report


def summary(reports, known_misses):
    """Totals over the cases {name: report}: failures, listed misses,
    the longest acquisition and the largest final error.

    A case in `known_misses` {name: reason} that fails counts as a miss with
    its reason; one that passes counts as nothing. No acquisition case at
    all fails.
    """
    failures, misses, lines = 0, 0, []
    for name, report in reports.items():
        if report["failures"] == 0:
            continue
        if name in known_misses:
            misses += 1
            what = report["failed"][0][len("FAIL"):].strip().replace("=", "is")
            lines.append(f"miss: {name}: {what}; {known_misses[name]}")
        else:
            failures += report["failures"]
    timed = [report for report in reports.values() if "acq_time_us" in report]
    if not timed:
        raise AcqError("no acquisition case ran")
    return {"failures": failures, "misses": misses, "miss_lines": lines,
            "acq_time_us": max(report["acq_time_us"] for report in timed),
            "final_error_pct": max(report["final_error_pct"] for report in timed)}


def last_window(report):
    """(start, end) in ns after en of the case's last window, for a loss placed inside it."""
    start, end = report["last_window_start_ns"], report["last_window_end_ns"]
    if report["acq_time_us"] >= FAILED or not 0 < start < end:
        raise AcqError(f"no last window to lose the reference in ({start}, {end})")
    return start, end


# ---------------------------------------------------------------------------
# DAC law
# ---------------------------------------------------------------------------

DAC_FIGURES = ("dac_low_v", "dac_high_v", "dac_tau_ns")


def dac_law(output):
    """The model's DAC law from benches/dac_check.sp's printed figures.

    v(code) = dac_zero + dac_step code, from the levels at codes 0 and
    127; dac_tau is the settling time constant into the filter. Each
    figure must be printed once as a number; a level that does not rise
    or a time constant outside (0, 10 us) is a failed measure.
    """
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in DAC_FIGURES:
            if words[0] in found:
                raise AcqError(f"{words[0]} printed twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError as error:
                raise AcqError(f"unparsed DAC figure: {line.strip()}") from error
    missing = [name for name in DAC_FIGURES if name not in found]
    if missing:
        raise AcqError(f"the DAC run printed no {', '.join(missing)}")
    low, high, tau = found["dac_low_v"], found["dac_high_v"], found["dac_tau_ns"] * 1e-9
    if not 0 < low < high < 2.5:
        raise AcqError(f"DAC levels {low:g} V at code 0 and {high:g} V at code 127 do not rise")
    if not 0 < tau < 10e-6:
        raise AcqError(f"DAC time constant {tau:g} s is not a measured one")
    return {"dac_zero": low, "dac_step": (high - low) / 127, "dac_tau": tau}
