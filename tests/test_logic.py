import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SELF-CHECKING BENCH

def test_clean_run_reads_zero_failures():
    summary = logic.logic_figures(case("logic_pass.log"))
    assert summary == {"cycles": 3184096, "checks": 2419, "failures": 0}


def test_failed_checks_are_a_figure():
    summary = logic.logic_figures(case("logic_fail.log"))
    assert summary["failures"] == 9
    assert summary["checks"] == 2419


def test_garbled_failure_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        logic.logic_figures(case("logic_garbled.log"))


def test_missing_summary_fails():
    with pytest.raises(MeasureError, match=r"\$finish"):
        logic.logic_figures(case("logic_missing.log"))


def test_failure_count_must_match_fail_lines():
    with pytest.raises(MeasureError, match="2 FAIL lines"):
        logic.logic_figures(case("logic_miscount.log"))


def test_unknown_line_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        logic.logic_figures(case("logic_unparsed.log"))


def test_summary_printed_twice_fails():
    text = case("logic_pass.log").replace("failures = 0\n", "failures = 0\nfailures = 0\n")
    with pytest.raises(MeasureError, match="twice"):
        logic.logic_figures(text)


def test_summary_without_checks_fails():
    text = case("logic_pass.log").replace("checks = 2419", "checks = 0")
    with pytest.raises(MeasureError, match="no checks"):
        logic.logic_figures(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        logic.logic_figures("")


# RESET TEST

def test_clean_reset_reads_zero_unknowns():
    assert logic.reset_figures(case("logic_reset_pass.log")) == {"samples": 312, "unknown_outputs": 0}


def test_unknown_bits_are_counted():
    assert logic.reset_figures(case("logic_reset_unknown.log"))["unknown_outputs"] == 2


def test_garbled_unknown_count_fails():
    with pytest.raises(MeasureError, match="not a count"):
        logic.reset_figures(case("logic_reset_garbled.log"))


def test_unfinished_reset_test_fails():
    with pytest.raises(MeasureError, match=r"\$finish"):
        logic.reset_figures(case("logic_reset_unfinished.log"))


def test_reset_log_is_not_read_as_bench_log():
    with pytest.raises(MeasureError):
        logic.logic_figures(case("logic_reset_pass.log"))


# TOOL FAILURES

def fake_tools(compile_code, run_code, logic_text="logic_pass.log", reset_text="logic_reset_pass.log"):
    def run(command, **options):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, compile_code, stdout="", stderr="")
        text = case(reset_text if "reset_tb" in command[-1] else logic_text)
        return subprocess.CompletedProcess(command, run_code, stdout=text, stderr="")
    return run


def test_figures_printed_from_both_logs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(0, 0, "logic_fail.log", "logic_reset_unknown.log"))
    assert logic.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 9" in out
    assert "unknown_outputs = 2" in out


@pytest.mark.parametrize("compile_code, run_code", [(1, 0), (0, 1)])
def test_tool_failure_exits_non_zero(tmp_path, monkeypatch, compile_code, run_code):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(compile_code, run_code))
    assert logic.main() == 1


def test_unparsed_output_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_tools(0, 0, logic_text="logic_missing.log"))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
