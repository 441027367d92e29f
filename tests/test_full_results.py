# Tests of the full sign-off results writer

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import full_results  # noqa: E402

CASE = ROOT / "tests" / "cases" / "full_report"


def write(tmp_path, folder=CASE, log=None):
    out = tmp_path / "results.md"
    args = ["--report", str(folder), "--commit", "abc1234", "--date", "2026-12-22", "--out", str(out)]
    if log:
        args += ["--log", str(log)]
    return full_results.main(args), out


def test_known_report(tmp_path):
    log = tmp_path / "full.log"
    log.write_text("check: spec\nSIGNOFF OPEN ankora-full\n\n")
    status, out = write(tmp_path, log=log)
    assert status == 0
    text = out.read_text()
    assert "- Commit: abc1234" in text
    assert "- Verdict: OPEN" in text
    assert "- Rows met: 1 of 2" in text
    assert "- Last line of the run: SIGNOFF OPEN ankora-full" in text
    assert "| function_audio | ff_1v32_0c | 52.0 | dB | schematic |" in text
    assert "| wake | ss_1v08_70c | 31.2 | us | schematic |" in text
    # A bar in an item's text must not split its table row
    assert "| function_audio | fail | 52.0 dB (at least 70) at ff_1v32_0c / piped |" in text


def test_missing_values_fails(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder)
    (folder / "spec" / "values.csv").unlink()
    status, out = write(tmp_path, folder)
    assert status == 1
    assert not out.exists()


def test_garbled_values_fail(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "wake,ff_1v32_0c,fast,us,schematic\n")
    status, out = write(tmp_path, folder)
    assert status == 1
    assert not out.exists()


def test_report_without_spec_fails(tmp_path):
    folder = tmp_path / "report"
    shutil.copytree(CASE, folder)
    (folder / "report.json").write_text('{"name": "ankora-full", "verdict": "FAIL", "checks": {}}')
    status, out = write(tmp_path, folder)
    assert status == 1


def test_empty_log_fails(tmp_path):
    log = tmp_path / "full.log"
    log.write_text("\n")
    status, out = write(tmp_path, log=log)
    assert status == 1
