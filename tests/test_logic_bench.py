import importlib.util
from pathlib import Path

import pytest

from analysis import logic_report

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(tmp_path, monkeypatch, body):
    bench = load_bench()
    testbench = tmp_path / "tb.sv"
    testbench.write_text("`timescale 1ns / 1ps\nmodule tb;\n  initial begin\n" + body + "\n  end\nendmodule\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setitem(bench.TESTBENCHES, "logic", str(testbench))
    return bench.simulate("logic", tmp_path)


def test_summary_passes_through(tmp_path, monkeypatch):
    text = simulate(tmp_path, monkeypatch,
                    '    $display("logic summary: conversions 2 checks 9 failures 1");\n    $finish;')
    assert logic_report.logic_figures(text) == {"conversions": 2, "checks": 9, "failures": 1}


def test_compile_error_exits(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        simulate(tmp_path, monkeypatch, "    this is not verilog;")
    assert "exited with" in str(stop.value)


def test_crash_exits(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        simulate(tmp_path, monkeypatch,
                 '    $fatal(1, "stopped");\n    $display("logic summary: conversions 2 checks 9 failures 0");')
    assert "exited with" in str(stop.value)


def test_no_summary_fails(tmp_path, monkeypatch):
    text = simulate(tmp_path, monkeypatch, "    $finish;")
    with pytest.raises(ValueError, match="no summary"):
        logic_report.logic_figures(text)
