import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

CASES = ["first", "second/corner=ss", "third"]


def results(folder, failing=(), erroring=(), names=CASES):
    lines = ["<?xml version='1.0' encoding='utf-8'?>", '<testsuites name="cocotb tests"><testsuite name="cases">']
    for name in names:
        body = ""
        if name in failing:
            body = f'<failure message="{name} went wrong" />'
        elif name in erroring:
            body = '<error message="crashed" />'
        lines.append(f'<testcase classname="cases" name="{name}">{body}</testcase>')
    lines.append("</testsuite></testsuites>")
    path = folder / "results.xml"
    path.write_text("\n".join(lines))
    return path


def test_all_pass(tmp_path):
    outcomes = logic_run.read_results(results(tmp_path), CASES)
    assert outcomes == {name: None for name in CASES}


def test_failures_and_errors_are_counted(tmp_path):
    outcomes = logic_run.read_results(results(tmp_path, failing=["third"], erroring=["first"]), CASES)
    assert outcomes["third"] == "third went wrong"
    assert outcomes["first"] == "crashed"
    assert outcomes["second/corner=ss"] is None


def test_missing_case_fails(tmp_path):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_results(results(tmp_path, names=CASES[:2]), CASES)


def test_extra_case_fails(tmp_path):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_results(results(tmp_path, names=CASES + ["fourth"]), CASES)


def test_missing_results_fail(tmp_path):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_results(tmp_path / "results.xml", CASES)


def test_garbled_results_fail(tmp_path):
    path = results(tmp_path)
    path.write_text(path.read_text()[:120])
    with pytest.raises(logic_run.BenchError):
        logic_run.read_results(path, CASES)


def test_reset_log():
    log = "samples 10\nunknown output bit 3\nlogic.reset_unknowns = 2\nreset_test.sv:113: $finish called at 5 (1ps)\n"
    assert logic_run.read_reset_log(log) == 2
    assert logic_run.read_reset_log(log.replace("= 2", "= 0")) == 0


@pytest.mark.parametrize("log", [
    "",
    "samples 10\n",
    "logic.reset_unknowns = 0\n",
    "logic.reset_unknowns = x\nreset_test.sv:113: $finish called at 5 (1ps)\n",
    "logic.reset_unknowns = 0\nlogic.reset_unknowns = 0\nreset_test.sv:113: $finish called at 5 (1ps)\n",
])
def test_reset_log_without_a_single_count_fails(log):
    with pytest.raises(logic_run.BenchError):
        logic_run.read_reset_log(log)


def test_case_list_matches_the_bench():
    text = (ROOT / "benches" / "logic" / "cases.py").read_text()
    for name in logic_run.CASES:
        assert f"async def {name.split('/')[0]}(" in text, name
