#!/usr/bin/env python3
# ===========================================================================
# benches/model.py : loop model from this corner's block runs
# ===========================================================================
"""Block runs at this corner give the loop model's parameters; the model
then runs in Icarus.

loop: prints crossover_mhz and phase_margin_deg, found by simulating the
    model with a phase-modulated reference, and the equation's values.
margin: prints the equation's values and phase_margin_low_kvco_deg, the
    equation's margin at the lowest Kvco the acquisition can end on (its
    band choice at mid code over references of 0.90-1.10 GHz, inside the
    DAC's range, from block runs of the VCO's law in every band and of the
    DAC). It is a bench of its own so that the loop's bench, which a
    planted filter fault reruns at each corner in turn, leaves out the
    VCO-law runs that its figure does not use.
lock: prints lock_ns, spo_ps, locked and start_error_ps from start_phase
    (SIGNOFF_START_PHASE), as pll_lock: the start is the error at the first
    reference edge after run rises. lock.txt keeps the placed run's record.
toggle: the en-toggle relock (SIGNOFF_RELOCK_PS), as pll_record.
jitter: jitter transfer, magnitude against modulation frequency.
steps: a long phase-step record, steps of both signs to near half a cycle.
"""

import math
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from sololock import acq, measure, model               # noqa: E402
from sololock.measure import MeasureError             # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402
import pdcp                                           # noqa: E402
import pll_record                                     # noqa: E402
import vco_step                                       # noqa: E402

FAILED = 9999.0
ENABLE = 5e-9
FIRST_ERROR_AFTER = 3e-9
PLACE_RUNS = 4
PLACE_TOLERANCE = 1e-12
LOCK_STOP = 600e-9
SETTLE = 300e-9
AMPLITUDE_PS = 5.0
PROBE_RATIOS = (0.4, 0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.8, 2.5)
MIN_PERIODS = 3
MIN_SPAN = 500e-9
TOGGLE_AT = 500e-9
TOGGLE_LOW = 20e-9
TOGGLE_STOP = 1000e-9
JITTER_AMPLITUDE_PS = 5.0
JITTER_FREQUENCIES = (0.5e6, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6, 30e6, 50e6, 100e6)
STEP_SPACING = 600e-9
# each step from the phase the loop holds after the one before
STEP_SIZES_PS = (100, -100, 200, -200, 300, -300, 400, -400, 450, -450, 480, -480)


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# block runs
# ---------------------------------------------------------------------------

# The detector's law needs only the skews of model.DETECTOR_SKEWS; the far
# ones, near half a cycle, may lose an output edge and fail a measure.
DETECTOR_SWEEP = ("foreach ev 0 -100 100 -300 300 -450 450 -490 490", "foreach ev 0 -100 100 -300 300")


def block_deck(name, replace=None):
    """A bench deck with this corner's header and netlist in front of its body."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    with open(os.path.join(HERE, f"{name}.sp")) as handle:
        body = handle.read().split("\n", 1)[1]
    if replace:
        if body.count(replace[0]) != 1:
            raise ModelError(f"{name}.sp: no single line {replace[0]!r} to narrow")
        body = body.replace(*replace)
    return f"* model block run {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def parameters(folder, vdd):
    """Parameter file text, the block figures it came from, and the small-signal loop.

    Every parameter comes from a block run at this corner: the detector's
    level law (pd_char), the pump currents with the follower on the dummy
    node (model_pump), the filter (lf_values), the VCO law about its 1.0 GHz
    point with its start-up and lag (vco_step), the qualifier's release of
    the preset at the corner's vpreset (model_release), and the
    detector-plus-pump charge over the whole skew range at that vpreset
    (pdcp, extracted).
    """
    law = model.detector_law(run(block_deck("pd_char", DETECTOR_SWEEP), folder, "pd_char"))
    pump = model.pump_currents(run(block_deck("model_pump"), folder, "model_pump"))
    filter_values = model.first_values(run(block_deck("lf_values"), folder, "lf_values"),
                                       ["r_ohm", "c1_pf", "c2_pf"])
    try:
        steps, start = vco_step.characterise(folder, vdd, model.LAW_OFFSETS)
    except vco_step.StepFailure as error:
        raise ModelError(f"VCO block run: {error}") from error
    vco = model.vco_law(steps, start, start["law"])
    level = vco["vpreset"]
    preset = (".param level=0.8", f".param level={level:.6f}")
    run(block_deck("model_release", preset), folder, "model_release")
    release = model.release_figures(
        measure.read_wrdata(os.path.join(folder, "release.txt"), ["ref", "clk0", "en", "run", "vctrl", "nzero"]), vdd)
    pdcp.calibrate(folder)
    points = pdcp.charges(folder, round(level, 4), model.SHORT_SKEWS, "short")
    short = model.short_pulse_charge(law, pump, points, level)
    text = model.parameter_lines(law, pump, short, vco, filter_values, release)
    near = [(skew, charge) for skew, charge in points if abs(abs(skew) - 20e-12) < 5e-12]
    if len(near) != 2:
        raise ModelError("no detector-plus-pump points at +-20 ps")
    (skew_low, charge_low), (skew_high, charge_high) = sorted(near)
    kpd = (charge_high - charge_low) / (skew_high - skew_low)
    far = sorted(points)
    # slope over the last two points within the remainder's reach
    reached = [point for point in far if abs(point[0]) <= model.REMAINDER_REACH]
    kpd_far = (reached[-1][1] - reached[-2][1]) / (reached[-1][0] - reached[-2][0])
    figures = {"kvco_mhz_per_v": vco["k1"] / 1e6, "kvco_steps_mhz_per_v": steps["kvco_mhz_per_v"],
               "f_tuned_ghz": vco["f_tuned"] / 1e9, "v_tuned": vco["v_tuned"],
               "lag_ns": vco["lag"] * 1e9, "vpreset": vco["vpreset"],
               "d_ps": law["d_rise"] * 1e12, "stretch_ps": law["stretch"] * 1e12,
               "iup_ua": model.interpolate(level, pump["levels"], pump["i_up"]) * 1e6,
               "idn_ua": model.interpolate(level, pump["levels"], pump["i_dn"]) * 1e6,
               "r_ohm": filter_values["r_ohm"], "c1_pf": filter_values["c1_pf"], "c2_pf": filter_values["c2_pf"],
               "set_edges": release["set_edges"], "run_delay_ps": release["run_delay"] * 1e12,
               "release_ctl_mv": release["release_ctl"] * 1e3, "release_c1_mv": release["release_c1"] * 1e3,
               "clear_cycles": release["clear_cycles"],
               "kpd_near_fc_per_ps": kpd * 1e3, "kpd_far_fc_per_ps": kpd_far * 1e3}
    for volts, value in start["law"]:
        figures[f"law_{volts * 1e3:.0f}mv_ghz"] = value / 1e9
    for skew, charge in far[:1] + far[-1:]:
        side = "p" if skew > 0 else "m"
        figures[f"q_{side}{abs(skew) * 1e12:.0f}_fc"] = charge * 1e15
        figures[f"q_law_{side}{abs(skew) * 1e12:.0f}_fc"] = model.law_charge(law, pump, skew, level) * 1e15
    loop = {"kpd": kpd, "kvco": vco["k1"], "r": filter_values["r_ohm"], "c1": filter_values["c1_pf"] * 1e-12,
            "c2": filter_values["c2_pf"] * 1e-12, "lag": vco["lag"]}
    return text, figures, loop


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------

def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog or vvp is missing")
    image = os.path.join(folder, "loop.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", image,
                           os.path.join(ROOT, "model", "sololock_loop.sv"),
                           os.path.join(ROOT, "tb", "sololock_loop_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog: {done.stderr.strip()[:400]}")
    return image


def simulate(folder, image, name, events=None, **settings):
    """Run the model once; returns its record (reference, feedback, control, enable).

    The first en rise and the run rises go into the dict `events` when given.
    """
    record = os.path.join(folder, f"{name}.txt")
    arguments = ["vvp", "-n", image, f"+params={os.path.join(folder, 'model.params')}", f"+edges={record}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "$finish called" not in done.stdout + done.stderr:
        raise ModelError(f"model run {name} did not finish: {(done.stdout + done.stderr).strip()[-300:]}")
    with open(record) as handle:
        return model.read_edges(handle.read(), events)


def compared_error(reference, feedback, runs, enable):
    """(time, error) at the first reference edge after run rises, the detector's first comparison."""
    rises = [moment for moment in runs if moment > enable]
    if not rises:
        raise ModelError("run never rises after en in the model")
    later = [edge for edge in reference if edge > rises[0]]
    if not later:
        raise ModelError("no reference edge after run rises in the model")
    return measure.phase_errors(later[:1], feedback, model.PERIOD)[0]


def errors_after(reference, feedback, start):
    return measure.phase_errors([edge for edge in reference if edge >= start], feedback, model.PERIOD)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------

def lock(folder, image):
    """Lock from en with the error at the detector's first compared edge placed at start_phase.

    The first compared edge is the first reference edge after run rises, as
    pll_lock takes it. A first run finds the error there and each further
    run moves the reference by the miss, until it is within PLACE_TOLERANCE.
    The lock time counts from en.
    """
    start_phase = float(environment_path("SIGNOFF_START_PHASE"))
    if not -0.5 < start_phase <= 0.5:
        raise ModelError(f"start_phase {start_phase} outside (-0.5, 0.5]")
    stop = ENABLE + LOCK_STOP
    shift = 0.0
    for attempt in range(PLACE_RUNS):
        events = {}
        reference, feedback, control, _ = simulate(
            folder, image, f"lock{attempt}", events, start_phase=start_phase, shift_ps=f"{shift:.4f}",
            stop_ns=stop * 1e9, enable_ns=ENABLE * 1e9)
        runs = events.get("run", [])
        _, first = compared_error(reference, feedback, runs, ENABLE)
        miss = measure.wrap(first - start_phase * model.PERIOD, model.PERIOD)
        if abs(miss) <= PLACE_TOLERANCE:
            break
        shift += miss * 1e12
    else:
        raise ModelError(f"no reference placement within {PLACE_RUNS} runs gives a first compared error of "
                         f"{start_phase * model.PERIOD * 1e12:.1f} ps (last {first * 1e12:.1f} ps)")
    shutil.copyfile(os.path.join(folder, f"lock{attempt}.txt"), os.path.join(folder, "lock.txt"))
    errors = errors_after(reference, feedback, ENABLE)
    figures = {"start_error_ps": abs(first) * 1e12 if first * start_phase > 0 else -abs(first) * 1e12,
               "placement_runs": attempt + 1}
    found = measure.lock_figures(errors, ENABLE, stop, model.PERIOD)
    frequency = measure.frequency(feedback, stop - 200e-9, stop)
    locked = found["steady"] and abs(frequency / 1e9 - 1) <= 1e-3
    figures["locked"] = 1 if locked else 0
    figures["lock_ns"] = found["lock_time"] * 1e9 if locked else FAILED
    figures["spo_ps"] = found["spo"] * 1e12 if locked else FAILED
    figures["run_ns"] = (runs[0] - ENABLE) * 1e9
    figures["vctrl_final_v"] = control[-1][1]
    return figures


def modulated_gain(folder, image, name, frequency, amplitude_ps):
    """Open-loop gain L at `frequency` from a run with the reference's phase modulated."""
    span = max(MIN_SPAN, MIN_PERIODS / frequency)
    periods = round(span * frequency + 0.5)
    stop = SETTLE + periods / frequency
    reference, feedback, _, _ = simulate(folder, image, name, start_phase=0.0,
                                         modulation_hz=f"{frequency:.6e}", amplitude_ps=amplitude_ps,
                                         stop_ns=f"{(stop + 5e-9) * 1e9:.3f}", enable_ns=ENABLE * 1e9)
    errors = errors_after(reference, feedback, ENABLE)

    def phase(t):
        return amplitude_ps * 1e-12 * math.sin(2 * math.pi * frequency * t)

    return model.open_loop(errors, phase, frequency, SETTLE, stop)


# references the acquisition may be asked to meet, and where it may end
SEARCH_REFERENCES = tuple(0.90e9 + 5e6 * k for k in range(41))


def lowest_kvco(folder):
    """The acquisition's end with the lowest Kvco, and the references it cannot reach."""
    law = acq.vco_law(run(block_deck("acq_vco_law"), folder, "acq_vco_law"))
    dac = acq.dac_law(run(block_deck("dac_check"), folder, "dac_check"))
    table = {band: list(zip(acq.CONTROLS, law[band])) for band in law}
    high = dac["dac_zero"] + 127 * dac["dac_step"]
    ends, unreached = model.search_ends(table, dac["dac_zero"] + 64 * dac["dac_step"], SEARCH_REFERENCES,
                                        dac["dac_zero"], high)
    if not ends:
        raise ModelError("the acquisition reaches none of the references")
    return min(ends, key=lambda end: end["kvco"]), unreached


def equation(values):
    """Crossover and margin of the loop equation with the block runs' values."""
    found = model.equation_crossover(values["kpd"], values["kvco"], values["r"], values["c1"],
                                     values["c2"], values["lag"], model.PERIOD / 2)
    return {"crossover_equation_mhz": found[0] / 1e6, "phase_margin_equation_deg": found[1]}, found


def margin(folder, values):
    """The equation's margin at the lowest Kvco the acquisition can end on."""
    figures, _ = equation(values)
    try:
        end, unreached = lowest_kvco(folder)
    except acq.AcqError as error:
        raise ModelError(f"acquisition's ends: {error}") from error
    low = model.equation_crossover(values["kpd"], end["kvco"], values["r"], values["c1"],
                                   values["c2"], values["lag"], model.PERIOD / 2)
    figures.update({"low_kvco_mhz_per_v": end["kvco"] / 1e6, "low_kvco_band": end["band"],
                    "low_kvco_volts": end["volts"], "low_kvco_reference_ghz": end["reference"] / 1e9,
                    "crossover_low_kvco_mhz": low[0] / 1e6, "phase_margin_low_kvco_deg": low[1],
                    "search_unreached": len(unreached)})
    return figures


def loop(folder, image, values):
    figures, crossover = equation(values)
    points = []
    for index, ratio in enumerate(PROBE_RATIOS):
        frequency = crossover[0] * ratio
        gain = modulated_gain(folder, image, f"probe{index}", frequency, AMPLITUDE_PS)
        points.append((frequency, gain))
        figures[f"l{index}_mhz"] = frequency / 1e6
        figures[f"l{index}_db"] = 20 * math.log10(abs(gain))
    try:
        found = model.crossover(points)
        figures["crossover_mhz"] = found[0] / 1e6
        figures["phase_margin_deg"] = found[1]
    except MeasureError as error:
        print(f"model_loop: {error}", file=sys.stderr)
        figures["crossover_mhz"] = 0
        figures["phase_margin_deg"] = -FAILED
    return figures


def toggle(folder, image):
    """en low for TOGGLE_LOW at TOGGLE_AT after a lock from -0.45, first error placed.

    The first error is taken FIRST_ERROR_AFTER the en rise, as pll_record
    takes it, after the ring's start-up excess; the en rise is moved by the
    miss until it is within PLACE_TOLERANCE.
    """
    relock = float(environment_path("SIGNOFF_RELOCK_PS")) * 1e-12
    setting = relock
    for attempt in range(PLACE_RUNS):
        reference, feedback, control, enable = simulate(
            folder, image, f"toggle{attempt}", start_phase=-0.45, enable_ns=ENABLE * 1e9,
            toggle_ns=TOGGLE_AT * 1e9, toggle_low_ns=TOGGLE_LOW * 1e9, relock_ps=f"{setting * 1e12:.4f}",
            stop_ns=TOGGLE_STOP * 1e9)
        if not enable:
            raise ModelError("the toggle record has no en rise")
        errors = errors_after(reference, feedback, ENABLE)
        first = [error for moment, error in errors if moment >= enable[0] + FIRST_ERROR_AFTER][0]
        miss = measure.wrap(first - relock, model.PERIOD)
        if abs(miss) <= PLACE_TOLERANCE:
            break
        setting -= miss
    else:
        raise ModelError(f"no en rise within {PLACE_RUNS} runs gives a first error of {relock * 1e12:.1f} ps "
                         f"(last {first * 1e12:.1f} ps)")
    vpreset = control[0][1]
    figures = {"en_low_ns": (enable[0] - TOGGLE_AT) * 1e9, "placement_runs": attempt + 1}
    return pll_record.relock_figures(errors, control, TOGGLE_AT, enable[0], TOGGLE_STOP, vpreset, figures)


def jitter(folder, image):
    """Closed-loop jitter transfer |theta_out / theta_ref| against frequency."""
    figures, gains = {}, []
    for index, frequency in enumerate(JITTER_FREQUENCIES):
        gain = modulated_gain(folder, image, f"jitter{index}", frequency, JITTER_AMPLITUDE_PS)
        transfer = abs(gain / (1 + gain))
        gains.append((frequency, transfer))
        figures[f"jt{index}_mhz"] = frequency / 1e6
        figures[f"jt{index}_db"] = 20 * math.log10(transfer)
    figures["peaking_db"] = max(20 * math.log10(value) for _, value in gains)
    figures["bandwidth_mhz"] = FAILED
    for (f1, g1), (f2, g2) in zip(gains, gains[1:]):
        if g1 >= 1 / math.sqrt(2) > g2:
            share = math.log(g1 * math.sqrt(2)) / math.log(g1 / g2)
            figures["bandwidth_mhz"] = math.exp(math.log(f1) + share * math.log(f2 / f1)) / 1e6
            break
    return figures


def steps(folder, image):
    """Phase steps of STEP_SIZES_PS every STEP_SPACING after a lock."""
    path = os.path.join(folder, "steps.list")
    times = [SETTLE + index * STEP_SPACING for index in range(len(STEP_SIZES_PS))]
    lines = [f"{moment * 1e9:.3f} {size:.3f}" for moment, size in zip(times, STEP_SIZES_PS)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    stop = times[-1] + STEP_SPACING
    reference, feedback, control, _ = simulate(folder, image, "steps", start_phase=0.0, steps=path,
                                               stop_ns=stop * 1e9, enable_ns=ENABLE * 1e9)
    errors = errors_after(reference, feedback, ENABLE)
    figures = {}
    for index, (moment, size) in enumerate(zip(times, STEP_SIZES_PS)):
        end = moment + STEP_SPACING
        window = [(t, e) for t, e in errors if moment <= t < end]
        found = measure.lock_figures(window, moment, end, model.PERIOD, window=100e-9)
        ring = measure.ringing(window, found["final"])
        peak = max(window, key=lambda point: abs(point[1] - found["final"]))[1] - found["final"]
        figures[f"step{index}_ps"] = size
        figures[f"step{index}_relock_ns"] = found["lock_time"] * 1e9 if found["steady"] else FAILED
        figures[f"step{index}_peak_ps"] = peak * 1e12
        figures[f"step{index}_overshoot_ps"] = 0.0 if ring["undershoot"] is None else ring["undershoot"] * 1e12
        slipped = any(abs(e2 - e1) > model.PERIOD / 2 for (_, e1), (_, e2) in zip(window, window[1:]))
        figures[f"step{index}_slip"] = 1 if slipped else 0
    return figures


MODES = {"loop": None, "margin": None, "lock": lock, "toggle": toggle, "jitter": jitter, "steps": steps}


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in MODES:
        raise SystemExit(f"usage: model.py {'|'.join(MODES)}")
    text, figures, values = parameters(folder, vdd)
    with open(os.path.join(folder, "model.params"), "w") as handle:
        handle.write(text)
    if mode == "margin":
        figures.update(margin(folder, values))
    else:
        image = compile_model(folder)
        figures.update(loop(folder, image, values) if mode == "loop" else MODES[mode](folder, image))
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
