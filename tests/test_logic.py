# Ankora logic bench tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "benches" / "logic" / "run.py"

# Load the runner under its own name, since benches/logic is no package
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)
parse_summary = logic_run.parse_summary


def read_case(name):
    return (CASES / name).read_text()


def test_summary_of_a_failed_run():
    summary = parse_summary(read_case("logic_tb_failed.log"))
    assert summary == {"checks": 3216, "failures": 7}


@pytest.mark.parametrize("name, reason", [
    ("logic_tb_no_failures_line.log", "failures missing"),
    ("logic_tb_garbled.log", "garbled"),
    ("logic_tb_checks_twice.log", "twice"),
    ("logic_tb_unfinished.log", "finished"),
    ("logic_tb_empty.log", "missing"),
])
def test_bad_summary_fails(name, reason):
    with pytest.raises(ValueError, match=reason):
        parse_summary(read_case(name))


def test_runner_fails_when_compilation_fails(tmp_path):
    missing = tmp_path / "absent_ctrl.sv"
    result = subprocess.run([sys.executable, str(RUNNER), "--rtl", str(missing), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout


def run_with_fake_vvp(tmp_path, log_name, exit_code):
    fake = tmp_path / "bin" / "vvp"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncat '{CASES / log_name}'\nexit {exit_code}\n")
    fake.chmod(0o755)
    path = f"{fake.parent}:{os.environ['PATH']}"
    return subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PATH": path})


def test_runner_prints_the_figures_of_a_finished_run(tmp_path):
    result = run_with_fake_vvp(tmp_path, "logic_tb_failed.log", 0)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-2:] == ["failures = 7", "checks = 3216"]


@pytest.mark.parametrize("log_name, exit_code", [
    ("logic_tb_garbled.log", 0),
    ("logic_tb_no_failures_line.log", 0),
    ("logic_tb_failed.log", 1),
])
def test_runner_fails_on_a_bad_run(tmp_path, log_name, exit_code):
    result = run_with_fake_vvp(tmp_path, log_name, exit_code)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
