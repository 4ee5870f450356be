# ===========================================================================
# tests/test_icarus.py : counts of the logic benches, known answers
# ===========================================================================
import os
import subprocess
import sys

import pytest

from sololock import icarus
from sololock.icarus import IcarusError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# counts

def test_clean_bench_reads_zero():
    assert icarus.read_failures(case("icarus_bench_good.txt")) == 0


def test_failed_checks_are_counted_and_listed():
    output = case("icarus_bench_failed.txt")
    assert icarus.read_failures(output) == 2
    names = [line.split()[1] for line in icarus.failed_checks(output)]
    assert names == ["step_late_after_settling", "count_from_good_sample"]


def test_reset_count_is_read_exactly():
    assert icarus.read_count(case("icarus_reset_good.txt"), "unknown_after_reset") == 12


def test_a_name_is_not_read_for_another():
    with pytest.raises(IcarusError, match="no line"):
        icarus.read_count(case("icarus_reset_good.txt"), "failures")


@pytest.mark.parametrize("name, message", [
    ("icarus_bench_cut.txt", "no line"),
    ("icarus_bench_garbled.txt", "unparsed"),
    ("icarus_bench_twice.txt", "2 lines"),
    ("icarus_bench_unlisted.txt", "1 FAIL lines"),
])
def test_bad_bench_output_fails(name, message):
    with pytest.raises(IcarusError, match=message):
        icarus.read_failures(case(name))


def test_negative_count_fails():
    with pytest.raises(IcarusError, match="unparsed"):
        icarus.read_count(case("icarus_bench_negative.txt"), "unknown_after_reset")


def test_empty_output_fails():
    with pytest.raises(IcarusError):
        icarus.read_failures("")


# listed misses

MISSED = """ok    late_300ps_locks             rose on ref8 edge 66 after en, expected 66
miss: alias_1125mhz: lock rose on ref8 edge 66 after en; its samples alias to a constant
miss: alias_875mhz: lock rose on ref8 edge 66 after en; its samples alias to a constant
failures = 0
misses = 2
"""


def test_misses_are_counted_and_listed():
    assert icarus.read_misses(MISSED) == 2
    names = [line.split(":")[1].strip() for line in icarus.missed_cases(MISSED)]
    assert names == ["alias_1125mhz", "alias_875mhz"]


def test_misses_are_not_failures():
    assert icarus.read_failures(MISSED) == 0


def test_no_miss_reads_zero():
    assert icarus.read_misses(case("icarus_bench_good.txt").replace("failures = 0", "misses = 0")) == 0


@pytest.mark.parametrize("output, message", [
    (MISSED.replace("misses = 2", "misses = 3"), "3 but 2 miss lines"),
    (MISSED.replace("misses = 2", "misses = 1"), "1 but 2 miss lines"),
    (MISSED.replace("misses = 2\n", ""), "no line"),
    (MISSED.replace("miss: alias_875mhz: lock", "miss: alias 875 mhz lock"), "unparsed miss"),
    (MISSED.replace("miss: alias_875mhz: lock rose", "miss: alias_875mhz: lock = 1 rose"), "reads as a figure"),
])
def test_bad_miss_output_fails(output, message):
    with pytest.raises(IcarusError, match=message):
        icarus.read_misses(output)


# figures

def test_figure_is_read_with_its_sign():
    output = "error_early_ps = -167\nerror_late_ps = 332.5\n"
    assert icarus.read_value(output, "error_early_ps") == -167.0
    assert icarus.read_value(output, "error_late_ps") == 332.5


@pytest.mark.parametrize("output, message", [
    ("error_late_ps = \n", "unparsed"),
    ("error_late_ps = 33x\n", "unparsed"),
    ("error_late_ps = 1\nerror_late_ps = 2\n", "2 lines"),
    ("error_early_ps = 1\n", "no line"),
])
def test_bad_figure_fails(output, message):
    with pytest.raises(IcarusError, match=message):
        icarus.read_value(output, "error_late_ps")


# runs

def test_known_bench_runs(tmp_path):
    output = icarus.run("icarus_counts", [os.path.join(CASES, "icarus_counts.sv")], str(tmp_path), "counts")
    assert icarus.read_failures(output) == 1
    assert icarus.read_count(output, "unknown_after_reset") == 0
    assert (tmp_path / "counts.log").is_file()


PLUSARGS = """module icarus_plusargs;
  int failed;
  initial begin
    if (!$value$plusargs("failed=%d", failed)) failed = 0;
    repeat (failed) $display("FAIL  known_check                from a plusarg");
    $display("failures = %0d", failed);
    $finish;
  end
endmodule
"""


def test_plusargs_reach_the_bench(tmp_path):
    source = tmp_path / "icarus_plusargs.sv"
    source.write_text(PLUSARGS)
    output = icarus.run("icarus_plusargs", [str(source)], str(tmp_path), "plusargs", ["+failed=3"])
    assert icarus.read_failures(output) == 3
    output = icarus.run("icarus_plusargs", [str(source)], str(tmp_path), "plain")
    assert icarus.read_failures(output) == 0


def test_compile_error_fails(tmp_path):
    with pytest.raises(IcarusError, match="iverilog exited"):
        icarus.run("icarus_broken", [os.path.join(CASES, "icarus_broken.sv")], str(tmp_path), "broken")


def test_fatal_stop_fails(tmp_path):
    with pytest.raises(IcarusError, match="vvp exited"):
        icarus.run("icarus_fatal", [os.path.join(CASES, "icarus_fatal.sv")], str(tmp_path), "fatal")


def test_missing_source_fails(tmp_path):
    with pytest.raises(IcarusError, match="missing source"):
        icarus.run("icarus_counts", [os.path.join(CASES, "no_such_bench.sv")], str(tmp_path), "none")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(IcarusError, match="iverilog is not on PATH"):
        icarus.run("icarus_counts", [os.path.join(CASES, "icarus_counts.sv")], str(tmp_path), "counts")


def test_bench_without_its_tools_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lockdet_bench.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert "=" not in done.stdout
    assert not (tmp_path / "model.params").exists()
