#!/usr/bin/env python3
# ===========================================================================
# benches/acq_transistor.py : whole acquisition on transistors, logic in Icarus
# ===========================================================================
"""One transient of the macro, the preset DAC and the acquisition logic.

The logic rtl/sololock_acq.sv runs in Icarus inside ngspice (XSPICE
d_cosim), behind bridges on its ports. The reference runs at 1.000 GHz,
en rises at ENABLE, acq_en is high and rst_n high after a power-on pulse.
The run stops AFTER_DONE after done rises, at SIGNOFF_ACQ_STOP_US if that
is given and earlier, or at LONGEST.

Prints acq_time_us (en to done), band and code (at done, or at the stop
where done never rose), final_error_pct (the output's frequency with hold
high over the FINAL_WINDOW before done, against the reference) and, where
the run reached past done, locked, lock_ns (from hold's fall) and spo_ps.
band_steps and code_steps count the logic's output changes after en;
sim_us and wall_min_per_us give the run's length and speed.
"""

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sololock import measure                            # noqa: E402
from sololock.measure import MeasureError               # noqa: E402
from sololock.spice import SimulationError, environment_path, run  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RTL = os.path.join(ROOT, "rtl", "sololock_acq.sv")

PERIOD = 1e-9
ENABLE = 5e-9
REF_DELAY = 0.3e-9
EDGE = 40e-12
# power-on reset of the logic, over before en
RESET_END = 2e-9
# bridges and the co-simulation: 1 ns by default, kept out of every path
BRIDGE_DELAY = 1e-12
# the phase loop after done; its last 200 ns are the steady window
AFTER_DONE = 400e-9
# stop when done never rises: the 30 us bound and a margin
LONGEST = 40e-6
# the output against the reference just before done
FINAL_WINDOW = 200e-9
# reference duty: a short run from en corrects the source's high time
CALIBRATE_STOP = ENABLE + 30e-9
FAILED = 9999.0

# the logic's outputs that the bench reads; its ports in declaration order,
# vectors MSB first, are read from the RTL
BAND_BITS = ["band1", "band0"]
CODE_BITS = [f"c{bit}" for bit in range(6, -1, -1)]
OUTPUTS = BAND_BITS + CODE_BITS + ["hold", "done", "acq"]
# event nodes read back: en's rise starts the count
TRACED = ["en"] + OUTPUTS
# inputs from the macro; the rest have the bench's own drivers
MACRO_INPUTS = ["ref8", "fb8", "refp", "en"]
# net of each bit of a vector port: the code's are the DAC's c6..c0
BIT_NETS = {"code": "c"}
PORT = re.compile(r"^\s*(input|output)\s+(?:wire|logic|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)\s*[,)]?")


# ---------------------------------------------------------------------------
# logic: ports and the Icarus image for d_cosim
# ---------------------------------------------------------------------------

def logic_ports(text):
    """(input nets, output nets) of the module's ANSI port list, in order.

    A vector gives one net a bit, its left index first, as d_cosim maps
    them; `code` gives the DAC's c6..c0. Fails on an input that the bench
    does not drive or on an output that it reads and does not find.
    """
    inputs, outputs = [], []
    for line in text.split("\n"):
        found = PORT.match(line)
        if not found:
            continue
        direction, left, right, name = found.groups()
        if left is None:
            nets = [name]
        else:
            left, right = int(left), int(right)
            order = range(left, right - 1, -1) if left >= right else range(left, right + 1)
            nets = [f"{BIT_NETS.get(name, name)}{bit}" for bit in order]
        (inputs if direction == "input" else outputs).extend(nets)
    undriven = [net for net in inputs if net not in MACRO_INPUTS and bench_driver(net, 0.0) is None]
    if undriven:
        raise SimulationError(f"the logic's inputs {undriven} have no driver in this bench")
    missing = [net for net in OUTPUTS if net not in outputs]
    if missing:
        raise SimulationError(f"the logic has no outputs {missing}")
    return inputs, outputs


def bench_driver(net, vdd):
    """Source of a logic input that does not come from the macro, or None."""
    if net == "acq_en":
        return f"Vacqen acq_en vss {vdd}"
    if net == "rst_n":
        # power-on reset, over before en
        return f"Vrstn rst_n vss PWL(0 0 {RESET_END:.6e} 0 {RESET_END + EDGE:.6e} {vdd})"
    if re.fullmatch(r"band_pin\d", net):
        # the band pins, passed through in pin mode only
        return f"V{net} {net} vss 0"
    return None


# ---------------------------------------------------------------------------
# logic: Icarus image for d_cosim
# ---------------------------------------------------------------------------

def compile_logic(folder):
    """sololock_acq.vvp in folder; the module has no timescale of its own."""
    scale = os.path.join(folder, "timescale.v")
    with open(scale, "w") as handle:
        handle.write("`timescale 1ps/1ps\n")
    image = os.path.join(folder, "sololock_acq.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", image, scale, RTL], capture_output=True, text=True)
    with open(os.path.join(folder, "sololock_acq.compile.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.exists(image):
        raise SimulationError(f"iverilog exited {done.returncode} on {RTL}")
    return image


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def deck(image, ports, vdd, stop, ref_high):
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    half = vdd / 2
    inputs, outputs = ports
    drivers = "\n".join(bench_driver(net, vdd) for net in inputs if net not in MACRO_INPUTS)
    digital_in = " ".join(f"d_{name}" for name in inputs)
    digital_out = " ".join(f"d_{name}" for name in outputs)
    traced = " ".join(f"d_{name}" for name in TRACED)
    return f"""* sololock acq_transistor
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/sololock_pll.spice"

* supplies: macro and DAC on vddm, drivers and loads on vbench
Vss   vss    0 0
Vdd   vddm   vss {vdd}
Vbch  vbench vss {vdd}

* reference current; the preset pin is unused in acq mode
Ibias vbench ibias 50u
Vpre  vpsrc  vss 0.8
Rpre  vpsrc  vpreset 1k

* reference and enable through kit clock buffers
Vrefs refs vss PULSE(0 {vdd} {REF_DELAY:.6e} {EDGE:.6e} {EDGE:.6e} {ref_high:.6e} {PERIOD:.6e})
Xdref refs vss vss vbench vbench ref sky130_fd_sc_hd__clkbuf_4
Vens  ens  vss PWL(0 0 {ENABLE - 60e-12:.6e} 0 {ENABLE - 60e-12 + EDGE:.6e} {vdd})
Xden  ens  vss vss vbench vbench en  sky130_fd_sc_hd__clkbuf_4

* acquisition logic in Icarus; acq_en high, a power-on reset pulse
{drivers}
Asense [{" ".join(inputs)}] [{digital_in}] sense
.model sense adc_bridge in_low={half} in_high={half} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}
Alogic [{digital_in}] [{digital_out}] logic
* the image by its name in the run folder: ngspice lowercases paths
.model logic d_cosim simulation="ivlng" sim_args=["{os.path.basename(image)}"] delay={BRIDGE_DELAY}
* ideal drivers with the kit cells' edge
Adrive [{digital_out}] [{" ".join(outputs)}] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise={EDGE} t_fall={EDGE}

* preset DAC beside the macro, on while acq is high
Xdac c6 c5 c4 c3 c2 c1 c0 acq nbias vpdac vddm vss sololock_dac

Xpll ref en band1 band0 vpreset ibias acq hold vpdac nbias
+ clk0 clk120 refok refp ref8 fb8 tap_s vddm vss sololock_pll

* clock loads outside the macro
Xl0  clk0   vss vss vbench vbench out0   sky130_fd_sc_hd__clkbuf_4
Xl1  clk120 vss vss vbench vbench out120 sky130_fd_sc_hd__clkbuf_4
Xl2  refok  vss vss vbench vbench outok  sky130_fd_sc_hd__clkbuf_4
* the logic's inputs, as in the lock bench: the bridges sense without
* load, so each has a standard-cell input (about 2.4 fF) and 20 fF of wire
Cl3  ref8   vss 22f
Cl4  fb8    vss 22f
Cl5  tap_s  vss 22f
Cl6  refp   vss 22f

* KLU, as in the lock bench: the same solution, about 15% sooner
.options klu

.control
set num_threads=1
* an XSPICE device cuts trtol to 1 for the whole circuit; keep the default
set xtrtol=7
set wr_singlescale
save ref clk0 done
* halt at done, then run on {AFTER_DONE * 1e9:g} ns
stop when v(done) > {half}
tran 2p {stop:.15e} 0 5p
let tdone = time[length(time) - 1]
let cutfrom = tdone - {FINAL_WINDOW + 50e-9:.6e}
if tdone < {stop - 1e-12:.15e}
  let tafter = tdone + {AFTER_DONE:.6e}
  delete all
  stop when time > $&tafter
  resume
else
  let cutfrom = tdone - {FINAL_WINDOW + 300e-9:.6e}
end
let tlast = time[length(time) - 1]
echo "run_end $&tlast"
if cutfrom < 0
  let cutfrom = 0
end
let cut-tstart = cutfrom
let cut-tstop = tlast
cutout
wrdata wave.txt v(ref) v(clk0) v(done)
eprint {traced} > events.txt
.endc
.end
"""


COLUMNS = ["ref", "clk0", "done"]


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def read_events(path, names):
    """Changes of XSPICE event nodes from `eprint` output.

    Returns name -> [(time, level)], level 1, 0 or None for unknown, with
    only the changes kept. Fails on a missing file, on other node names or
    on a garbled row.
    """
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read event file {path}: {error.strerror}") from None
    if "Time or Step" not in lines:
        raise MeasureError(f"{path}: no event table")
    start = lines.index("Time or Step") + 1
    found = []
    while start < len(lines) and lines[start]:
        found.append(lines[start])
        start += 1
    if found != list(names):
        raise MeasureError(f"{path}: nodes {found}, expected {list(names)}")
    changes = {name: [] for name in names}
    rows = 0
    for number, line in enumerate(lines[start:], start + 1):
        if line.startswith("****"):
            break
        if not line:
            continue
        words = line.split()
        if len(words) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(names) + 1}")
        try:
            moment = float(words[0])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a time: {words[0]}") from None
        for name, word in zip(names, words[1:]):
            # state 0, 1 or U, then strength s, r, z or u
            if len(word) != 2 or word[0] not in "01U" or word[1] not in "srzu":
                raise MeasureError(f"{path}:{number}: not a digital state: {word}")
            level = {"0": 0, "1": 1}.get(word[0])
            trace = changes[name]
            if not trace or trace[-1][1] != level:
                trace.append((moment, level))
        rows += 1
    if rows == 0:
        raise MeasureError(f"{path}: no event rows")
    return changes


def level_at(trace, moment):
    """State of one event node at `moment` (the last change at or before it)."""
    level = None
    for when, value in trace:
        if when > moment:
            break
        level = value
    return level


def known(level):
    """A level as a figure: -1 for unknown."""
    return -1 if level is None else level


def first_change(trace, level, after):
    """Time of the first change to `level` after `after`, or None."""
    for when, value in trace:
        if when > after and value == level:
            return when
    return None


def word_at(changes, bits, moment):
    """Unsigned value of the bits (MSB first) at `moment`; fails on an unknown bit."""
    value = 0
    for name in bits:
        level = level_at(changes[name], moment)
        if level is None:
            raise MeasureError(f"{name} unknown at {moment:.6e} s")
        value = 2 * value + level
    return value


def steps(changes, bits, after):
    """Changes of the word made of `bits` after `after`."""
    moments = sorted({when for name in bits for when, _ in changes[name] if when > after})
    count = 0
    try:
        last = word_at(changes, bits, after)
    except MeasureError:
        last = None
    for moment in moments:
        try:
            value = word_at(changes, bits, moment)
        except MeasureError:
            continue
        if last is not None and value != last:
            count += 1
        last = value
    return count


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def rises(data, vdd, node):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def frequency_error(reference, feedback, start, stop):
    """(output frequency, |f_out / f_ref - 1| in %) over [start, stop]."""
    output = measure.frequency(feedback, start, stop)
    return output, abs(output / measure.frequency(reference, start, stop) - 1) * 100


def acquisition_figures(changes, data, vdd, stop):
    """Every figure of one run from its events and its last stretch of waveform."""
    enable = first_change(changes["en"], 1, 0.0)
    if enable is None:
        raise MeasureError("en never rises")
    done = first_change(changes["done"], 1, enable)
    moment = done if done is not None else stop
    figures = {"done": 1 if done is not None else 0,
               "acq_time_us": (done - enable) * 1e6 if done is not None else FAILED,
               "band": word_at(changes, ["band1", "band0"], moment),
               "code": word_at(changes, CODE_BITS, moment),
               "band_steps": steps(changes, ["band1", "band0"], enable),
               "code_steps": steps(changes, CODE_BITS, enable),
               "hold_at_en": known(level_at(changes["hold"], enable + 2 * EDGE)),
               "acq_at_en": known(level_at(changes["acq"], enable + 2 * EDGE))}
    reference, feedback = rises(data, vdd, "ref"), rises(data, vdd, "clk0")
    if done is None:
        # the output where the run stopped, for a short check
        try:
            figures["stop_ghz"] = frequency_error(reference, feedback, stop - FINAL_WINDOW, stop)[0] / 1e9
        except MeasureError:
            figures["stop_ghz"] = FAILED
        figures["final_error_pct"] = FAILED
        return figures
    try:
        output, error = frequency_error(reference, feedback, done - FINAL_WINDOW, done)
        figures["final_ghz"], figures["final_error_pct"] = output / 1e9, error
    except MeasureError:
        figures["final_ghz"] = figures["final_error_pct"] = FAILED
    release = first_change(changes["hold"], 0, enable)
    if stop <= done or release is None:
        return figures
    figures.update(lock_figures(reference, feedback, release, stop))
    return figures


def lock_figures(reference, feedback, release, stop):
    """locked, lock_ns from hold's fall and spo_ps, as pll_lock reads them."""
    try:
        errors = measure.phase_errors([edge for edge in reference if edge >= release], feedback, PERIOD)
        lock = measure.lock_figures(errors, release, stop, PERIOD)
        output = measure.frequency(feedback, stop - 200e-9, stop)
        locked = lock["steady"] and abs(output * PERIOD - 1) <= 1e-3
    except MeasureError:
        locked, lock = False, None
    return {"locked": 1 if locked else 0,
            "lock_ns": lock["lock_time"] * 1e9 if locked else FAILED,
            "spo_ps": lock["spo"] * 1e12 if locked else FAILED}


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def simulate(folder, name, text):
    started = time.monotonic()
    output = run(text, folder, name)
    wall = time.monotonic() - started
    # a logic that did not load leaves its outputs at 0 with a warning only
    dead = [line for line in output.split("\n") if "co-simulator" in line or "Unable to open" in line]
    if dead:
        raise SimulationError(f"{name}: the logic did not run: {dead[0].strip()}")
    ends = [line.split()[1] for line in output.split("\n") if line.startswith("run_end ")]
    if len(ends) != 1:
        raise SimulationError(f"{name}: the run's end was not reported")
    for produced in ("wave.txt", "events.txt"):
        os.replace(os.path.join(folder, produced), os.path.join(folder, f"{name}_{produced}"))
    data = measure.read_wrdata(os.path.join(folder, f"{name}_wave.txt"), COLUMNS)
    changes = read_events(os.path.join(folder, f"{name}_events.txt"), [f"d_{node}" for node in TRACED])
    changes = {node: changes[f"d_{node}"] for node in TRACED}
    return float(ends[0]), data, changes, wall


def calibrated_high(folder, image, ports, vdd):
    """Source high time for a 50% reference at the macro's ref pin.

    The kit clock buffer delays its edges unequally; one short run from en
    measures the duty there and corrects the source.
    """
    high = PERIOD / 2 - EDGE
    text = deck(image, ports, vdd, CALIBRATE_STOP, high)
    end, _, changes, _ = simulate(folder, "calibrate", text)
    enable = first_change(changes["en"], 1, 0.0)
    if enable is None or level_at(changes["hold"], enable + 2 * EDGE) != 1 or \
            level_at(changes["acq"], enable + 2 * EDGE) != 1:
        raise SimulationError("the logic did not take acq mode at en")
    data = measure.read_wrdata(os.path.join(folder, "calibrate_wave.txt"), COLUMNS)
    up = rises(data, vdd, "ref")
    down = measure.crossings(data["time"], data["ref"], vdd / 2, "fall")
    duty = measure.duty_cycle(up, down, ENABLE + 2e-9, end)
    return high - (duty - 0.5) * PERIOD


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    folder = environment_path("SIGNOFF_DIR")
    vdd = float(environment_path("SIGNOFF_VDD"))
    stop = LONGEST
    asked = os.environ.get("SIGNOFF_ACQ_STOP_US")
    if asked is not None:
        stop = float(asked) * 1e-6
        if not ENABLE + FINAL_WINDOW < stop <= LONGEST:
            raise SystemExit(f"acq_stop_us {asked} outside ({(ENABLE + FINAL_WINDOW) * 1e6:g}, {LONGEST * 1e6:g}]")
    with open(RTL) as handle:
        ports = logic_ports(handle.read())
    image = compile_logic(folder)
    high = calibrated_high(folder, image, ports, vdd)
    end, data, changes, wall = simulate(folder, "acquire", deck(image, ports, vdd, stop, high))
    figures = acquisition_figures(changes, data, vdd, end)
    figures.update({"ref_high_ps": high * 1e12, "sim_us": end * 1e6,
                    "wall_min_per_us": wall / 60 / (end * 1e6)})
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"acq_transistor: {error}", file=sys.stderr)
        sys.exit(1)
