# ===========================================================================
# tests/test_acq_transistor.py : known-answer tests of the acquisition record
# ===========================================================================
import importlib.util
import os

import pytest

from sololock.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SPEC = importlib.util.spec_from_file_location("acq_transistor", os.path.join(ROOT, "benches", "acq_transistor.py"))
acq = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(acq)

NAMES = [f"d_{node}" for node in acq.TRACED]
VDD = 1.8


def event_file(tmp_path, rows, names=NAMES):
    """An eprint table: rows of (time, {node: state}) over a held state."""
    state = {name: "0s" for name in names}
    lines = ["", "**** Results Data ****", "", "Time or Step"] + list(names) + ["", ""]
    for moment, change in rows:
        state.update(change)
        lines.append(f"{moment:.9e}    " + "    ".join(state[name] for name in names))
    lines += ["", "", "**** Messages ****", ""]
    path = tmp_path / "events.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def word(bits, value, prefix="d_"):
    width = len(bits)
    return {f"{prefix}{name}": "1s" if value >> (width - 1 - index) & 1 else "0s" for index, name in enumerate(bits)}


# en at 5 ns; hold and acq with it; band 0 -> 2 -> 1; code 64 -> 96 -> 80 -> 83;
# done and hold's fall at 12 us
ENABLE, DONE = 5e-9, 12e-6
ROWS = [(0.0, word(acq.CODE_BITS, 64)),
        (ENABLE, {"d_en": "1s"}),
        (ENABLE + 1e-12, {"d_hold": "1s", "d_acq": "1s"}),
        (2e-6, word(["band1", "band0"], 2)),
        (3e-6, word(["band1", "band0"], 1)),
        (4e-6, word(acq.CODE_BITS, 96)),
        (5e-6, word(acq.CODE_BITS, 80)),
        (9e-6, word(acq.CODE_BITS, 83)),
        (DONE, {"d_done": "1s", "d_hold": "0s"})]


def traces(tmp_path, rows=ROWS):
    changes = acq.read_events(event_file(tmp_path, rows), NAMES)
    return {node: changes[f"d_{node}"] for node in acq.TRACED}


def level(edges, moment, ramp=20e-12, high=0.25e-9):
    """A clock with rising edges at `edges`, linear ramps centred on each edge."""
    value = 0.0
    for edge in edges:
        if edge - ramp / 2 <= moment <= edge + high + ramp / 2:
            rise = min(1.0, (moment - edge) / ramp + 0.5)
            fall = min(1.0, (edge + high - moment) / ramp + 0.5)
            value = max(value, VDD * max(0.0, min(rise, fall)))
    return value


def waveform(reference, feedback, stop, step=5e-12):
    """ref and clk0 on one grid from 1 ns before the first edge to stop."""
    edges = sorted(reference + feedback)
    start = edges[0] - 1e-9
    time = [start + index * step for index in range(int((stop - start) / step) + 1)]
    ref, clk0 = [], []
    for moment in time:
        near = 1e-9
        ref.append(level([edge for edge in nearby(reference, moment, near)], moment))
        clk0.append(level([edge for edge in nearby(feedback, moment, near)], moment))
    return {"time": time, "ref": ref, "clk0": clk0, "done": [0.0] * len(time)}


def nearby(edges, moment, span):
    """Edges within span of moment, by bisection."""
    import bisect
    low = bisect.bisect_left(edges, moment - span)
    high = bisect.bisect_right(edges, moment + span)
    return edges[low:high]


# ---------------------------------------------------------------------------
# events
# ---------------------------------------------------------------------------

def test_events_read_changes_only(tmp_path):
    changes = traces(tmp_path)
    assert changes["en"] == [(0.0, 0), (ENABLE, 1)]
    assert changes["hold"] == [(0.0, 0), (ENABLE + 1e-12, 1), (DONE, 0)]
    assert acq.word_at(changes, acq.CODE_BITS, DONE) == 83
    assert acq.word_at(changes, acq.CODE_BITS, 4.5e-6) == 96
    assert acq.word_at(changes, ["band1", "band0"], 2.5e-6) == 2
    assert acq.word_at(changes, ["band1", "band0"], DONE) == 1


def test_word_bit_order(tmp_path):
    # c6 alone is 64, c0 alone is 1: a swapped order reads 1 and 64
    rows = [(0.0, word(acq.CODE_BITS, 64)), (1e-6, word(acq.CODE_BITS, 1))]
    changes = traces(tmp_path, rows)
    assert acq.word_at(changes, acq.CODE_BITS, 0.5e-6) == 64
    assert acq.word_at(changes, acq.CODE_BITS, 1.5e-6) == 1


def test_steps_count_word_changes(tmp_path):
    changes = traces(tmp_path)
    assert acq.steps(changes, ["band1", "band0"], ENABLE) == 2
    assert acq.steps(changes, acq.CODE_BITS, ENABLE) == 3


def test_unknown_bit_fails(tmp_path):
    changes = traces(tmp_path, ROWS + [(DONE + 1e-9, {"d_c3": "Us"})])
    with pytest.raises(MeasureError):
        acq.word_at(changes, acq.CODE_BITS, DONE + 2e-9)


def test_missing_event_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        acq.read_events(str(tmp_path / "absent.txt"), NAMES)


def test_other_nodes_fail(tmp_path):
    path = event_file(tmp_path, ROWS[:2], names=NAMES[:-1])
    with pytest.raises(MeasureError):
        acq.read_events(path, NAMES)


def test_garbled_row_fails(tmp_path):
    path = event_file(tmp_path, ROWS)
    text = open(path).read().replace("2.000000000e-06", "2.0e-06 0s", 1)
    open(path, "w").write(text)
    with pytest.raises(MeasureError):
        acq.read_events(path, NAMES)
    text = open(path).read().replace("2.0e-06 0s", "2.0e-06", 1).replace("0s", "0x", 1)
    open(path, "w").write(text)
    with pytest.raises(MeasureError):
        acq.read_events(path, NAMES)


def test_empty_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        acq.read_events(event_file(tmp_path, []), NAMES)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def test_figures_of_a_run_that_locks(tmp_path):
    # output 0.4% fast before done, then at 1 GHz 12 ps late, after 50 ns of
    # errors of 100 ps that fall to it
    stop = DONE + 400e-9
    start = DONE - 300e-9
    reference = [start + k * 1e-9 for k in range(int((stop - start) / 1e-9) + 1)]
    before = [start + 0.5e-9 + k / 1.004e9 for k in range(int(300e-9 * 1.004e9))]
    after = [edge + (100e-12 if edge < DONE + 50e-9 else 12e-12) for edge in reference if edge > DONE + 1e-9]
    data = waveform(reference, before + after, stop)
    figures = acq.acquisition_figures(traces(tmp_path), data, VDD, stop)
    assert figures["done"] == 1
    assert figures["acq_time_us"] == pytest.approx((DONE - ENABLE) * 1e6, abs=1e-9)
    assert figures["band"] == 1 and figures["code"] == 83
    assert figures["final_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["final_ghz"] == pytest.approx(1.004, abs=1e-4)
    assert figures["locked"] == 1
    assert figures["lock_ns"] == pytest.approx(51, abs=1.01)
    assert figures["spo_ps"] == pytest.approx(12, abs=0.5)


def test_slow_output_reads_the_same_magnitude(tmp_path):
    stop = DONE
    start = DONE - 300e-9
    reference = [start + k * 1e-9 for k in range(301)]
    feedback = [start + 0.5e-9 + k / 0.996e9 for k in range(int(300e-9 * 0.996e9))]
    figures = acq.acquisition_figures(traces(tmp_path), waveform(reference, feedback, stop), VDD, stop)
    assert figures["final_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert figures["final_ghz"] == pytest.approx(0.996, abs=1e-4)
    # the run ended at done: no lock figures
    assert "lock_ns" not in figures


def test_done_never_rising_fails(tmp_path):
    stop = 1e-6
    reference = [0.5e-6 + k * 1e-9 for k in range(500)]
    feedback = [0.5e-6 + k / 0.9e9 for k in range(450)]
    changes = traces(tmp_path, ROWS[:-3])
    figures = acq.acquisition_figures(changes, waveform(reference, feedback, stop), VDD, stop)
    assert figures["done"] == 0
    assert figures["acq_time_us"] == acq.FAILED
    assert figures["final_error_pct"] == acq.FAILED
    assert figures["stop_ghz"] == pytest.approx(0.9, abs=1e-3)
    assert figures["hold_at_en"] == 1 and figures["code"] == 64 and figures["band"] == 0
    assert "lock_ns" not in figures


def test_no_lock_fails(tmp_path):
    # the output stays 1% fast after hold falls
    stop = DONE + 400e-9
    start = DONE - 300e-9
    reference = [start + k * 1e-9 for k in range(701)]
    feedback = [start + 0.5e-9 + k / 1.01e9 for k in range(int(700e-9 * 1.01e9))]
    figures = acq.acquisition_figures(traces(tmp_path), waveform(reference, feedback, stop), VDD, stop)
    assert figures["locked"] == 0
    assert figures["lock_ns"] == acq.FAILED and figures["spo_ps"] == acq.FAILED


def test_en_missing_fails(tmp_path):
    rows = [(0.0, word(acq.CODE_BITS, 64)), (1e-6, {"d_hold": "1s"})]
    with pytest.raises(MeasureError):
        acq.acquisition_figures(traces(tmp_path, rows), waveform([0.0], [0.0], 2e-9), VDD, 2e-9)


# ---------------------------------------------------------------------------
# the logic's ports
# ---------------------------------------------------------------------------

HEADER = """module sololock_acq #(
  parameter int unsigned ERROR_INVERSE = 200
) (
  input  wire        ref8,     // reference / 8
  input  wire        fb8,
  input  wire        refp,
  input  wire        en,
  input  wire        acq_en,
  input  wire        rst_n,
  input  wire  [1:0] band_pin,
  output logic [1:0] band,
  output logic [6:0] code,
  output logic       hold,
  output logic       done,
  output logic       acq
);
"""


def test_ports_in_order_msb_first():
    inputs, outputs = acq.logic_ports(HEADER)
    assert inputs == ["ref8", "fb8", "refp", "en", "acq_en", "rst_n", "band_pin1", "band_pin0"]
    assert outputs == ["band1", "band0", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "hold", "done", "acq"]


def test_ports_ascending_vector_keeps_left_first():
    inputs, outputs = acq.logic_ports(HEADER.replace("[6:0] code", "[0:6] code"))
    assert outputs[2:9] == ["c0", "c1", "c2", "c3", "c4", "c5", "c6"]


def test_undriven_input_fails():
    with pytest.raises(acq.SimulationError):
        acq.logic_ports(HEADER.replace("input  wire        refp,", "input  wire        refp,\n  input  wire        mystery,"))


def test_missing_output_fails():
    with pytest.raises(acq.SimulationError):
        acq.logic_ports(HEADER.replace("  output logic       done,\n", ""))


def test_no_ports_fails():
    with pytest.raises(acq.SimulationError):
        acq.logic_ports("module sololock_acq;\nendmodule\n")


def test_deck_sets_every_bridge_delay(monkeypatch):
    # XSPICE bridges and d_cosim default to 1 ns; each must set its own
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = acq.deck("/run/sololock_acq.vvp", acq.logic_ports(HEADER), VDD, 1e-6, 0.46e-9)
    models = {line.split()[2]: line for line in text.split("\n") if line.startswith(".model")}
    assert set(models) == {"adc_bridge", "d_cosim", "dac_bridge"}
    for name, keys in {"adc_bridge": ("rise_delay", "fall_delay"), "d_cosim": ("delay",),
                       "dac_bridge": ("t_rise", "t_fall")}.items():
        for key in keys:
            value = float(models[name].split(f" {key}=")[1].split()[0])
            assert 0 < value <= acq.EDGE
    # the image by its bare name: ngspice lowercases paths
    assert 'sim_args=["sololock_acq.vvp"]' in models["d_cosim"]
    assert "Vband_pin1 band_pin1 vss 0" in text
