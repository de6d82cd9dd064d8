from pathlib import Path

import pytest

from analysis import logic_report

CASES = Path(__file__).parent / "cases"


def test_failing_bench_log():
    counts = logic_report.logic_figures((CASES / "logic_tb_failing.log").read_text())
    assert counts == {"conversions": 381, "checks": 67399, "failures": 127}


def test_clean_reset_log():
    counts = logic_report.reset_figures((CASES / "logic_reset_clean.log").read_text())
    assert counts == {"samples": 26, "unknown_outputs": 0}


def test_counts_keep_their_names():
    counts = logic_report.logic_figures("logic summary: conversions 3 checks 40 failures 7\n")
    assert (counts["conversions"], counts["checks"], counts["failures"]) == (3, 40, 7)
    counts = logic_report.reset_figures("reset summary: samples 12 unknown_outputs 5\n")
    assert (counts["samples"], counts["unknown_outputs"]) == (12, 5)


@pytest.mark.parametrize("text", [
    "",
    "FAIL at 1.000 ns: ready 1, model 0\n",
    "rtl/sar_ctrl.sv:3: syntax error\n",
])
def test_missing_summary_fails(text):
    with pytest.raises(ValueError, match="no summary"):
        logic_report.logic_figures(text)
    with pytest.raises(ValueError, match="no summary"):
        logic_report.reset_figures(text)


@pytest.mark.parametrize("line", [
    "logic summary: conversions 3 checks 40",
    "logic summary: conversions 3 checks 40 failures",
    "logic summary: conversions 3 checks 40 failures -1",
    "logic summary: conversions 3 checks 40 failures x",
    "logic summary: conversions 3 failures 0 checks 40",
    "logic summary: conversions 3 checks 40 failures 0 extra 1",
])
def test_garbled_summary_fails(line):
    with pytest.raises(ValueError, match="not"):
        logic_report.logic_figures(line + "\n")


def test_repeated_summary_fails():
    text = "logic summary: conversions 3 checks 40 failures 0\n" * 2
    with pytest.raises(ValueError, match="2 summary lines"):
        logic_report.logic_figures(text)


def test_watchdog_fails():
    text = "logic watchdog: the stimulus did not finish\nlogic summary: conversions 3 checks 40 failures 0\n"
    with pytest.raises(ValueError, match="watchdog"):
        logic_report.logic_figures(text)


@pytest.mark.parametrize("line", [
    "logic summary: conversions 0 checks 40 failures 0",
    "logic summary: conversions 3 checks 0 failures 0",
])
def test_empty_run_fails(line):
    with pytest.raises(ValueError, match="made"):
        logic_report.logic_figures(line)


def test_more_failures_than_checks_fails():
    with pytest.raises(ValueError, match="failures in"):
        logic_report.logic_figures("logic summary: conversions 3 checks 4 failures 5")


def test_reset_without_samples_fails():
    with pytest.raises(ValueError, match="no sample"):
        logic_report.reset_figures("reset summary: samples 0 unknown_outputs 0")


def test_one_summary_does_not_stand_for_the_other():
    with pytest.raises(ValueError, match="no summary"):
        logic_report.reset_figures("logic summary: conversions 3 checks 40 failures 0")
