# ===========================================================================
# tests/test_acq.py : acquisition bench, VCO law and case reports
# ===========================================================================
import os
import subprocess
import sys

import pytest

from sololock import acq, icarus
from sololock.acq import AcqError
from sololock.icarus import IcarusError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, "model", "sololock_acqenv.sv"), os.path.join(ROOT, "rtl", "sololock_acq.sv"),
           os.path.join(ROOT, "tb", "sololock_acq_tb.sv")]


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# VCO law: band b at v reads 0.5 + 0.1 b + (v - 0.5) GHz

def test_law_is_read_by_band_and_control():
    law = acq.vco_law(case("acq_law_good.txt"))
    assert sorted(law) == [0, 1, 2, 3]
    assert law[0][0] == pytest.approx(0.45e9)
    assert law[2][acq.CONTROLS.index(0.75)] == pytest.approx(0.95e9)
    assert law[3][-1] == pytest.approx(1.45e9)


LAW = case("acq_law_good.txt")


@pytest.mark.parametrize("output, message", [
    (LAW.replace("point band 1 vctrl 0.65 f_ghz 0.750000\n", ""), "1 VCO points missing"),
    (LAW.replace("point band 1 vctrl 0.65 f_ghz 0.750000\n", "point band 1 vctrl 0.65 f_ghz 0.750000\n" * 2),
     "given twice"),
    (LAW.replace("vctrl 0.65 f_ghz 0.750000", "vctrl 0.65 f_ghz 0"), "did not run"),
    (LAW.replace("vctrl 0.65 f_ghz 0.750000", "vctrl 0.65 f_ghz 0.7x"), "unparsed"),
    (LAW.replace("point band 1 vctrl 0.65 f_ghz 0.750000", "point band 1 vctrl 0.65"), "unparsed"),
    (LAW.replace("point band 3 vctrl 1.10", "point band 4 vctrl 1.10"), "outside the plan"),
    ("", "60 VCO points missing"),
])
def test_bad_law_fails(output, message):
    with pytest.raises(AcqError, match=message):
        acq.vco_law(output)


def test_parameters_keep_band_and_control_apart():
    law = acq.vco_law(LAW)
    text = acq.parameter_lines(law, acq.CONTROLS, {"dac_zero": 0.55}, {"ref_divider_delay": 2.5e-10},
                               {"set_edges": 5})
    values = dict(line.split() for line in text.strip().splitlines())
    assert values["law_points"] == "15"
    assert float(values["law_volts_4"]) == pytest.approx(0.65)
    assert float(values["law_band1_4"]) == pytest.approx(0.75e9)
    assert float(values["law_band3_2"]) == pytest.approx(0.85e9)
    assert float(values["set_edges"]) == 5


# case reports

def test_clean_case_is_read():
    report = acq.read_case(case("acq_case_good.txt"))
    assert report["failures"] == 0
    assert report["acq_time_us"] == pytest.approx(7.6512)
    assert report["final_error_pct"] == pytest.approx(0.0008)
    assert acq.last_window(report) == (pytest.approx(6035.25), pytest.approx(7643.25))


def test_failed_case_keeps_its_figures():
    report = acq.read_case(case("acq_case_failed.txt"))
    assert report["failures"] == 2
    assert [line.split()[1] for line in report["failed"]] == ["final_error", "acq_time"]
    assert report["acq_time_us"] == pytest.approx(31.25)


def test_late_last_window_is_kept():
    late = case("acq_case_good.txt").replace("last_window_end_ns = 7643.250", "last_window_end_ns = 10171.250")
    assert acq.last_window(acq.read_case(late)) == (pytest.approx(6035.25), pytest.approx(10171.25))


def test_unfinished_case_reads_failing_figures():
    report = acq.read_case(case("acq_case_unfinished.txt"))
    assert report["failures"] == 1
    assert report["acq_time_us"] == acq.FAILED
    assert report["final_error_pct"] == acq.FAILED
    with pytest.raises(AcqError, match="no last window"):
        acq.last_window(report)


def test_pin_mode_case_has_no_figures():
    assert acq.read_case(case("acq_case_pin.txt"), acquires=False)["failures"] == 0
    with pytest.raises(AcqError, match="without acquisition printed acq_time_us"):
        acq.read_case(case("acq_case_good.txt"), acquires=False)


GOOD = case("acq_case_good.txt")


@pytest.mark.parametrize("output, error, message", [
    (GOOD.replace("final_error_pct = 0.0008\n", ""), IcarusError, "no line final_error_pct"),
    (GOOD.replace("acq_time_us = 7.6512\n", "acq_time_us = 7.6512\n" * 2), IcarusError, "2 lines acq_time_us"),
    (GOOD.replace("acq_time_us = 7.6512", "acq_time_us = 7.6x"), IcarusError, "unparsed"),
    (GOOD.replace("failures = 0", "failures = 1"), IcarusError, "1 but 0 FAIL lines"),
    (GOOD.replace("misses = 0\n", ""), IcarusError, "no line misses"),
    (GOOD.replace("failures = 0\n", ""), IcarusError, "no line failures"),
    (case("acq_case_pin.txt"), AcqError, "no figures and no failure"),
    (GOOD.replace("acq_time_us = 7.6512", "acq_time_us = 0"), AcqError, "out of range"),
    ("", IcarusError, "no line"),
])
def test_bad_case_fails(output, error, message):
    with pytest.raises(error, match=message):
        acq.read_case(output)


# totals

def report(time, error, failures=0):
    return {"failures": failures, "failed": ["FAIL  acq_time  31 us, limit = 30"] * failures,
            "acq_time_us": time, "final_error_pct": error}


def test_summary_takes_the_worst_in_either_order():
    one = {"a": report(12.0, 0.1), "b": report(20.0, 0.4)}
    two = {"b": report(20.0, 0.1), "a": report(12.0, 0.4)}
    for reports in (one, two, dict(reversed(list(one.items())))):
        total = acq.summary(reports, {})
        assert total["acq_time_us"] == 20.0
        assert total["final_error_pct"] == 0.4
        assert total["failures"] == 0


def test_known_miss_is_listed_not_counted():
    reports = {"a": report(12.0, 0.1), "slow": report(31.0, 0.2, failures=1), "bad": report(9.0, 0.7, failures=2)}
    total = acq.summary(reports, {"slow": "the reference is lost twice"})
    assert total["failures"] == 2
    assert total["misses"] == 1
    assert total["miss_lines"] == ["miss: slow: acq_time  31 us, limit is 30; the reference is lost twice"]
    assert icarus.read_misses("\n".join(total["miss_lines"] + ["misses = 1"])) == 1
    assert total["acq_time_us"] == 31.0


def test_summary_without_an_acquisition_fails():
    with pytest.raises(AcqError, match="no acquisition case ran"):
        acq.summary({"pin": {"failures": 0, "failed": []}}, {})


# the model and the logic in Icarus, on a law with a known answer: band 2
# reads 1.0 GHz at code 70, 0.59% a code either side

def test_known_law_ends_on_its_code(tmp_path):
    output = icarus.run("sololock_acq_tb", SOURCES, str(tmp_path), "linear",
                        [f"+params={os.path.join(CASES, 'acq_linear.params')}", "+case=linear", "+ref_ghz=1.0",
                         "+start_band=3", "+start_code=127"])
    result = acq.read_case(output)
    assert result["failures"] == 0
    assert result["final_error_pct"] < 0.05
    assert "band 2 code 70" in output
    assert 3.0 < result["acq_time_us"] < 30.0


def test_known_law_reference_lost_is_repeated(tmp_path):
    output = icarus.run("sololock_acq_tb", SOURCES, str(tmp_path), "lost",
                        [f"+params={os.path.join(CASES, 'acq_linear.params')}", "+case=lost", "+ref_ghz=1.0",
                         "+start_band=0", "+start_code=0", "+lose=first"])
    result = acq.read_case(output)
    assert result["failures"] == 0
    assert "ok    lost_inside_window" in output
    assert "band 2 code 70" in output


def test_model_without_a_parameter_stops(tmp_path):
    text = case("acq_linear.params").replace("dac_tau 2.5e-07\n", "")
    params = tmp_path / "short.params"
    params.write_text(text)
    with pytest.raises(IcarusError, match="vvp exited"):
        icarus.run("sololock_acq_tb", SOURCES, str(tmp_path), "short",
                   [f"+params={params}", "+case=short", "+ref_ghz=1.0"])
    assert "parameter dac_tau was not loaded" in (tmp_path / "short.log").read_text()


def test_bench_without_its_tools_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "acq_bench.py")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert "=" not in done.stdout
    assert not (tmp_path / "model.params").exists()


# ---------------------------------------------------------------------------
# DAC law
# ---------------------------------------------------------------------------

DAC_PRINTED = "dac_low_v = 0.54237\ndac_high_v = 1.04683\ndac_step_max_mv = 3.985\ndac_tau_ns = 384.69\n"


def test_dac_law_known_answer():
    law = acq.dac_law("Doing analysis\n" + DAC_PRINTED)
    assert law["dac_zero"] == pytest.approx(0.54237)
    assert law["dac_step"] == pytest.approx((1.04683 - 0.54237) / 127)
    assert law["dac_tau"] == pytest.approx(384.69e-9)


@pytest.mark.parametrize("text", [
    DAC_PRINTED.replace("dac_tau_ns = 384.69\n", ""),                       # missing
    DAC_PRINTED + "dac_low_v = 0.5\n",                                        # twice
    DAC_PRINTED.replace("0.54237", "0.5x"),                                   # garbled
    DAC_PRINTED.replace("dac_low_v = 0.54237", "dac_low_v = 1.2"),            # falls
    DAC_PRINTED.replace("dac_tau_ns = 384.69", "dac_tau_ns = 99999"),         # failed measure
    DAC_PRINTED.replace("dac_tau_ns = 384.69", "dac_tau_ns = 0"),
])
def test_dac_law_bad_input_fails(text):
    with pytest.raises(acq.AcqError):
        acq.dac_law(text)
