#!/usr/bin/env python3
# ===========================================================================
# benches/pdcp.py : detector-plus-pump charge per cycle against skew
# ===========================================================================
"""Detector, pump and the real filter, vctrl and vpreset preset to one level.

zero: prints zero_ps (0.8 V) and zero_abs_ps (worst of 0.5, 0.8, 1.1 V).
gain: prints monotonic, gain_fc_per_ps (0.8 V) and sign_range_ps, read
    to 2 ps by bisection where the sign turns.
drift: prints zero_drift_abs_ps, vctrl held 100 mV either side of vpreset.
gatenet: prints gate_shift_max_ps, the crossing's largest move for 10 fF
    on one switch gate (detector and pump as separate schematics).
sign: prints the sign range on each side at 0.8 V, with the inputs' duty
    from SIGNOFF_DUTY_A and SIGNOFF_DUTY_B (default 0.5).
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sololock import measure                          # noqa: E402
from sololock.measure import MeasureError             # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402

PERIOD = 1e-9
FIRST_EDGE = 2e-9
WINDOW_START = 6e-9
CYCLES = 10
STOP = WINDOW_START + CYCLES * PERIOD + 0.5e-9
LEVELS = (0.5, 0.8, 1.1)
ZERO_SKEWS = (-40, -20, -10, 0, 10, 20, 40)
WIDE_SKEWS = (-300, -200, -100, 100, 200, 300)
NO_CROSSING = 9999.0
NEAR_SKEWS = (-20, 0, 20)
OFFSETS = (5, 10, 20, 50, 100, 150, 200, 250, 300)
FAR_SKEWS = (400, 450, 470, 480, 490, 499)
# bisection where the sign turns: 6 rounds take a 100 ps gap below 2 ps
FINE_STEP = 2e-12
FINE_ROUNDS = 6
GATE_SKEWS = (-15, 0, 15)
GATE_NETS = ("up", "upb", "dn", "dnb")


def deck(level, skews_ps, name, high, drift=0.0, gate_loads=None):
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = float(environment_path("SIGNOFF_VDD"))
    words = " ".join(f"{skew * 1e-12:.6e}" for skew in skews_ps)
    high_a, high_b = high if isinstance(high, tuple) else (high, high)
    # high times on a 0.1 ps grid: two calibrated widths a fraction of a
    # femtosecond apart put two breakpoints that close, and ngspice then
    # stops with 'timestep too small' at the falling edges
    high_a, high_b = (round(high * 1e13) * 1e-13 for high in (high_a, high_b))
    if gate_loads is None:
        core = "Xpdcp a b en nbias vdum cpout vddm vss sololock_pdcp"
    else:
        core = "\n".join(["Xpd a b en up upb dn dnb vddm vss sololock_pd",
                          "Xcp up upb dn dnb nbias vdum cpout vddm vss sololock_cp"]
                         + [f"Cg_{net} {net} vss {gate_loads.get(net, 0.0) * 1e-15:.4e}" for net in GATE_NETS])
    return f"""* sololock pdcp
.include "{header}"
.include "{netlist}"

* supplies: blocks on vddm, drivers on vbench
Vss   vss    0 0
Vdd   vddm   vss {vdd}
Vbch  vbench vss {vdd}

* bias, preset source with 1 kOhm
Ibias vbench ibias 50u
Xbias ibias en nbias vddm vss sololock_bias
Vpre  vpsrc vss PWL(0 {level} 3n {level} 3.2n {level + drift})
Rpre  vpsrc vpreset 1k

* inputs through kit clock buffers; b lags a by skew
.param skew=0
Vas  as  vss PULSE(0 {vdd} {FIRST_EDGE:.6e} 40p 40p {high_a * 1e12:.1f}p {PERIOD:.6e})
Xda  as  vss vss vbench vbench a  sky130_fd_sc_hd__clkbuf_4
Vbs  bs  vss PULSE(0 {vdd} {{{FIRST_EDGE:.6e}+skew}} 40p 40p {high_b * 1e12:.1f}p {PERIOD:.6e})
Xdb  bs  vss vss vbench vbench b  sky130_fd_sc_hd__clkbuf_4
Vens ens vss PULSE(0 {vdd} 1.4n 40p 40p 1 2)
Xden ens vss vss vbench vbench en sky130_fd_sc_hd__clkbuf_4

* detector and pump, the follower on the dummy node, filter; wire
* estimates as in the top level
{core}
Xfol vctrl vdum nbias vddm vss sololock_fol
Vmeas cpout vctrl 0
Xlf  vctrl vpreset en vddm vss sololock_lf
Cw_ctl vctrl vss 20f
Cw_nb  nbias vss 30f
* the VCO's b-side load on the feedback input is the bench driver here

.control
set num_threads=1
set wr_singlescale
save a b vmeas#branch
foreach sk {words}
  alterparam skew = $sk
  reset
  tran 2p {STOP:.6e} 0 5p
  set fn = "{name}_{{$sk}}.txt"
  wrdata $fn v(a) v(b) i(vmeas)
end
.endc
.end
"""


PULSE_HIGH = (PERIOD / 2 - 40e-12, PERIOD / 2 - 40e-12)


def input_duty(data, node, vdd):
    rises = measure.crossings(data["time"], data[node], vdd / 2, "rise")
    falls = measure.crossings(data["time"], data[node], vdd / 2, "fall")
    return measure.duty_cycle(rises, falls, WINDOW_START, STOP)


def calibrate(folder, duty_a=0.5, duty_b=0.5, gate_loads=None):
    """Source pulse widths that give the asked duty at each detector input.

    The kit clock buffer delays its two edges differently (the bench saw
    52-55% for a 50% source), and the detector's sign range ends at
    min(h_a, T - h_b) for input high times h, so the bench sets them.
    """
    global PULSE_HIGH
    vdd = float(environment_path("SIGNOFF_VDD"))
    for attempt in range(2):
        name = f"duty{attempt}"
        run(deck(0.8, [0], name, PULSE_HIGH, gate_loads=gate_loads), folder, name)
        data = measure.read_wrdata(os.path.join(folder, f"{name}_{0:.6e}.txt"), ["a", "b", "i"])
        measured = (input_duty(data, "a", vdd), input_duty(data, "b", vdd))
        PULSE_HIGH = tuple(high - (duty - wanted) * PERIOD
                           for high, duty, wanted in zip(PULSE_HIGH, measured, (duty_a, duty_b)))
    print(f"input_duty_pct = {measured[0] * 100:.3f}")
    print(f"input_b_duty_pct = {measured[1] * 100:.3f}")


def charges(folder, level, skews_ps, tag, drift=0.0, gate_loads=None):
    """(measured skew in s, charge per cycle in C) for each skew."""
    vdd = float(environment_path("SIGNOFF_VDD"))
    name = f"{tag}_{str(level).replace('.', 'p')}"
    run(deck(level, skews_ps, name, PULSE_HIGH, drift, gate_loads), folder, name)
    points = []
    for skew in skews_ps:
        path = os.path.join(folder, f"{name}_{skew * 1e-12:.6e}.txt")
        data = measure.read_wrdata(path, ["a", "b", "i"])
        rises_a = measure.crossings(data["time"], data["a"], vdd / 2, "rise")
        rises_b = measure.crossings(data["time"], data["b"], vdd / 2, "rise")
        pairs = [(ta, tb) for ta, tb in zip(rises_a, rises_b) if WINDOW_START <= ta <= STOP]
        if len(pairs) < 3:
            raise MeasureError(f"{path}: too few input edges in the window")
        measured = sum(tb - ta for ta, tb in pairs) / len(pairs)
        charge = measure.charge_per_cycle(data["time"], data["i"], WINDOW_START, PERIOD, CYCLES)
        points.append((measured, charge))
    return points


def crossing(folder, level, skews, tag, drift=0.0, gate_loads=None):
    """Zero-charge skew at one level, widening the sweep once; None if there is none."""
    points = charges(folder, level, skews, tag, drift, gate_loads)
    for attempt in range(2):
        try:
            return measure.zero_crossing([skew for skew, _ in points], [charge for _, charge in points])
        except MeasureError:
            if attempt == 0:
                points += charges(folder, level, WIDE_SKEWS, f"{tag}wide", drift, gate_loads)
    return None


def zero(folder):
    crossings = {}
    for level in LEVELS:
        found = crossing(folder, level, ZERO_SKEWS, "zero")
        # no crossing within +-300 ps prints a failing value
        crossings[level] = NO_CROSSING * 1e-12 if found is None else found
        print(f"zero_{str(level).replace('.', 'p')}_ps = {crossings[level] * 1e12:.4f}")
    print(f"zero_ps = {crossings[0.8] * 1e12:.4f}")
    print(f"zero_abs_ps = {abs(measure.worst(crossings.values())) * 1e12:.4f}")


def drift(folder):
    """Zero-charge skew with vctrl held at 0.8 V and vpreset moved 100 mV away after en."""
    found = {}
    for step in (-0.1, 0.1):
        tag = "drift_up" if step > 0 else "drift_down"
        value = crossing(folder, 0.8, ZERO_SKEWS, tag, step)
        found[step] = NO_CROSSING * 1e-12 if value is None else value
        print(f"zero_{tag}_ps = {found[step] * 1e12:.4f}")
    print(f"zero_drift_abs_ps = {abs(measure.worst(found.values())) * 1e12:.4f}")


def gatenet(folder):
    """Crossing at 0.8 V with extra load on the switch gates, separate schematics."""
    cases = {"none": {}}
    cases.update({net: {net: 10.0} for net in GATE_NETS})
    cases.update({"all10": dict.fromkeys(GATE_NETS, 10.0), "all20": dict.fromkeys(GATE_NETS, 20.0)})
    found = {}
    for case, loads in cases.items():
        value = crossing(folder, 0.8, GATE_SKEWS, f"gate_{case}", gate_loads=loads)
        found[case] = NO_CROSSING * 1e-12 if value is None else value
        print(f"zero_gate_{case}_ps = {found[case] * 1e12:.4f}")
    shifts = {net: found[net] - found["none"] for net in GATE_NETS}
    for net, shift in shifts.items():
        print(f"gate_shift_{net}_ps = {shift * 1e12:.4f}")
    print(f"gate_shift_all_per10_ps = {(found['all20'] - found['none']) / 2 * 1e12:.4f}")
    # a case with no crossing has no shift to give: print a failing value
    missing = any(value == NO_CROSSING * 1e-12 for value in found.values())
    worst = NO_CROSSING if missing else abs(measure.worst(shifts.values())) * 1e12
    print(f"gate_shift_max_ps = {worst:.4f}")


def sign(folder):
    """Sign range on each side at 0.8 V for the inputs' duty asked."""
    centre = crossing(folder, 0.8, NEAR_SKEWS, "near")
    if centre is None:
        raise MeasureError("no zero-charge crossing near zero skew")
    skews = [100, 200, 300, 400, 450, 460, 470, 480, 490, 499]
    points = charges(folder, 0.8, [*skews, *(-skew for skew in skews)], "sign")
    for skew, (_, charge) in zip([*skews, *(-skew for skew in skews)], points):
        side = "p" if skew > 0 else "m"
        print(f"q_{side}{abs(skew)}_fc = {charge * 1e15:.4f}")
    reach = measure.sign_range(points, centre)
    print(f"sign_range_late_ps = {reach['late'] * 1e12:.1f}")
    print(f"sign_range_early_ps = {reach['early'] * 1e12:.1f}")


def gain(folder):
    monotonic, sign_range, gains = True, None, {}
    for level in LEVELS:
        centre = crossing(folder, level, NEAR_SKEWS, "near")
        if centre is None:
            print(f"centre_{str(level).replace('.', 'p')}_ps = {NO_CROSSING}")
            monotonic, sign_range = False, 0.0
            continue
        centre_ps = round(centre * 1e12, 1)
        above = charges(folder, level, [centre_ps + offset for offset in OFFSETS], "above")
        below = charges(folder, level, [centre_ps - offset for offset in OFFSETS], "below")
        far = charges(folder, level, [*FAR_SKEWS, *(-skew for skew in FAR_SKEWS)], "far")

        # correct sign and rising charge away from the crossing, both sides
        rising_above = all(q2 > q1 for (_, q1), (_, q2) in zip(above, above[1:]))
        falling_below = all(q2 < q1 for (_, q1), (_, q2) in zip(below, below[1:]))
        signs = all(q > 0 for _, q in above) and all(q < 0 for _, q in below)
        monotonic = monotonic and rising_above and falling_below and signs

        # largest |skew| up to which every tested point has the right sign,
        # both sides bisected together, one run a round
        fine_runs = []

        def probe(skews):
            fine_runs.append(skews)
            return charges(folder, level, [round(skew * 1e12, 2) for skew in skews], f"fine{len(fine_runs)}")

        sides, fine = measure.refine_sign_range(above + below + far, centre, probe, FINE_STEP, FINE_ROUNDS)
        reach = min(sides.values())
        sign_range = reach if sign_range is None else min(sign_range, reach)

        secant = (above[2][1] - below[2][1]) / (above[2][0] - below[2][0])
        gains[level] = secant * 1e3
        tag = str(level).replace(".", "p")
        print(f"centre_{tag}_ps = {centre * 1e12:.4f}")
        print(f"gain_{tag}_fc_per_ps = {gains[level]:.5f}")
        for skew, (_, charge) in zip([*FAR_SKEWS, *(-skew for skew in FAR_SKEWS)], far):
            side = "p" if skew > 0 else "m"
            print(f"q_{side}{abs(skew)}_{tag}_fc = {charge * 1e15:.4f}")
        for skew, charge in sorted(fine):
            side = "p" if skew > centre else "m"
            name = f"{abs(skew) * 1e12:.1f}".replace(".", "p")
            print(f"q_fine_{side}{name}_{tag}_fc = {charge * 1e15:.4f}")
        print(f"sign_range_late_{tag}_ps = {sides['late'] * 1e12:.1f}")
        print(f"sign_range_early_{tag}_ps = {sides['early'] * 1e12:.1f}")
    print(f"monotonic = {1 if monotonic else 0}")
    # a level with no crossing has no gain: print one that fails the floor
    print(f"gain_fc_per_ps = {gains.get(0.8, -1.0):.5f}")
    print(f"sign_range_ps = {sign_range * 1e12:.1f}")


def main():
    folder = environment_path("SIGNOFF_DIR")
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode == "sign":
        calibrate(folder, float(os.environ.get("SIGNOFF_DUTY_A", "0.5")),
                  float(os.environ.get("SIGNOFF_DUTY_B", "0.5")))
    elif mode == "gatenet":
        calibrate(folder, gate_loads={})
    else:
        calibrate(folder)
    if mode == "zero":
        zero(folder)
    elif mode == "drift":
        drift(folder)
    elif mode == "gain":
        gain(folder)
    elif mode == "gatenet":
        gatenet(folder)
    elif mode == "sign":
        sign(folder)
    else:
        raise SystemExit("usage: pdcp.py zero|gain|drift|gatenet|sign")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"pdcp: {error}", file=sys.stderr)
        sys.exit(1)
