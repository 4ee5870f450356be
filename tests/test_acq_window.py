# ===========================================================================
# tests/test_acq_window.py : the bench of windows the reference left
# ===========================================================================
# The bench runs the acquisition logic on ideal clocks in well under a
# second, so these tests run it on the logic as it is and on copies with a
# known change, each of which must turn its own checks failing.
import importlib.util
import os
import re
import subprocess
import sys

import pytest

from sololock.icarus import IcarusError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LOGIC = os.path.join(ROOT, "rtl", "sololock_acq.sv")
BENCH = os.path.join(ROOT, "benches", "acq_bench.py")
FAULT = os.path.join(ROOT, "tests", "faults", "acq_window_not_repeated.patch")


def bench_module():
    spec = importlib.util.spec_from_file_location("acq_bench_window", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def logic_text():
    with open(LOGIC) as handle:
        return handle.read()


def changed_logic(tmp_path, old, new):
    """A copy of the logic with `old`, found exactly once, replaced by `new`."""
    text = logic_text()
    assert text.count(old) == 1, f"not once in the logic: {old!r}"
    path = tmp_path / "sololock_acq.sv"
    path.write_text(text.replace(old, new))
    return str(path)


def run_window(tmp_path, monkeypatch, capsys, logic=LOGIC):
    """The window mode on `logic`: its printed count and the names of its failed checks."""
    bench = bench_module()
    monkeypatch.setattr(bench, "LOGIC", logic)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench.window()
    out = capsys.readouterr()
    found = re.fullmatch(r"failures = (\d+)\n", out.out)
    assert found, out.out
    names = re.findall(r"^acq_window: FAIL\s+(\S+)", out.err, re.MULTILINE)
    assert len(names) == int(found.group(1))
    return int(found.group(1)), names, (tmp_path / "acq_window_tb.log").read_text()


def extras(log):
    """Each loss run's ref8 edges beyond run a, by run."""
    return {name: int(extra) for name, extra in
            re.findall(r"^\S+\s+(\w+)_counted_again\s+(-?\d+) ref8 edges longer", log, re.MULTILINE)}


LOSS_RUNS = ["b_lost_first", "c_lost_last", "d_lost_middle"]


# the logic as it is

def test_clean_logic_passes_with_exact_extras(tmp_path, monkeypatch, capsys):
    failures, names, log = run_window(tmp_path, monkeypatch, capsys)
    assert failures == 0, names
    # first window: 32 counted cycles, last: 200, each with 5 edges to re-arm
    found = extras(log)
    assert found["b_lost_first"] == 32 + 5
    assert found["c_lost_last"] == 200 + 5
    assert sorted(found) == LOSS_RUNS
    assert "by hand band 1 code 60" in log


def test_window_mode_through_its_command(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, BENCH, "window"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\n"
    assert not (tmp_path / "model.params").exists()


# the planted fault, applied as the sign-off tool applies it

def test_planted_fault_is_caught(tmp_path, monkeypatch, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "sololock_acq.sv").write_text(logic_text())
    with open(FAULT) as handle:
        done = subprocess.run(["patch", "-p1"], cwd=copy, stdin=handle, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = tmp_path / "runs"
    runs.mkdir()
    failures, names, log = run_window(runs, monkeypatch, capsys, str(copy / "rtl" / "sololock_acq.sv"))
    assert failures > 0
    for run in LOSS_RUNS:
        assert f"{run}_counted_again" in names
        assert f"{run}_windows" in names
    # no run is the counted cycles and the re-arm longer than a
    assert all(extra not in (32 + 5, 200 + 5) for extra in extras(log).values())


# known changes of the logic, each caught by the check aimed at it

def test_halved_waits_miss_the_hand_timeline(tmp_path, monkeypatch, capsys):
    logic = changed_logic(tmp_path, "parameter int unsigned TAU_LN2       = 34",
                          "parameter int unsigned TAU_LN2       = 17")
    _, names, log = run_window(tmp_path, monkeypatch, capsys, logic)
    assert "a_window_starts" in names
    assert "a_done_within" in names
    # the losses still cost exactly their windows: the measure is against a
    assert not any(name.endswith("_counted_again") for name in names)


def test_swapped_search_sign_misses_the_hand_answer(tmp_path, monkeypatch, capsys):
    logic = changed_logic(tmp_path, "code[bit_index] <= slower;", "code[bit_index] <= faster;")
    _, names, _ = run_window(tmp_path, monkeypatch, capsys, logic)
    assert "a_path" in names
    assert "a_no_loss_final" in names


def test_one_more_arming_sample_is_counted(tmp_path, monkeypatch, capsys):
    logic = changed_logic(tmp_path, "localparam int unsigned ARM_SAMPLES   = 2;",
                          "localparam int unsigned ARM_SAMPLES   = 3;")
    _, names, log = run_window(tmp_path, monkeypatch, capsys, logic)
    assert "a_window_starts" in names
    assert "b_lost_first_counted_again" in names
    assert "c_lost_last_counted_again" in names
    # the last window (e = 0) takes 200 cycles at any phase: one edge more
    assert extras(log)["c_lost_last"] == 200 + 6


def test_unknown_done_after_reset_is_caught(tmp_path, monkeypatch, capsys):
    logic = changed_logic(tmp_path, "      done        <= 1'b0;\n      remaining   <= '0;\n",
                          "      remaining   <= '0;\n")
    _, names, _ = run_window(tmp_path, monkeypatch, capsys, logic)
    assert "unknown_after_reset" in names


# a run that cannot complete prints no count

def test_garbled_logic_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "sololock_acq.sv"
    path.write_text(logic_text()[:2000])
    bench = bench_module()
    monkeypatch.setattr(bench, "LOGIC", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(IcarusError, match="iverilog exited"):
        bench.window()
    assert "=" not in capsys.readouterr().out


def test_missing_logic_fails(tmp_path, monkeypatch, capsys):
    bench = bench_module()
    monkeypatch.setattr(bench, "LOGIC", str(tmp_path / "no_such_logic.sv"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(IcarusError, match="missing source"):
        bench.window()
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("arguments, environment, message", [
    (["window"], {"PATH": ""}, "iverilog is not on PATH"),
    (["window"], {"SIGNOFF_DIR": ""}, "SIGNOFF_DIR is not set"),
    (["windows"], {}, "unknown arguments"),
])
def test_window_mode_without_its_inputs_prints_no_count(tmp_path, arguments, environment, message):
    settings = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    settings.update(environment)
    if "PATH" in environment:
        settings["PATH"] = str(tmp_path)
    done = subprocess.run([sys.executable, BENCH] + arguments, env=settings, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert "=" not in done.stdout
