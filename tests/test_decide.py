# Ankora decision measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankora import decide  # noqa: E402

NS = 1e-9
SUPPLY = 1.2
PERIOD = 100 * NS
STROBE_WIDTH = 40 * NS
CAPTURE_DELAY = 4 * NS
LSB = 0.011


def ramp(time, start, duration, low, high):
    """Linear move from low to high over duration from start."""
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def pulse_train(time, starts, width, edge=0.2 * NS):
    values = np.zeros_like(time)
    for start in starts:
        values += ramp(time, start, edge, 0.0, SUPPLY) - ramp(time, start + width, edge, 0.0, SUPPLY)
    return values


def run_columns(cases, decide_times, states=None, kicks=None, skip=1):
    """A record with strobes at 50 ns + n PERIOD, comparator outputs that move to
    their final rail decide_times[i] after strobe i + skip, and the ladder and
    adder output set to each case's overdrive."""
    time = np.arange(0.0, (len(cases) + skip + 1) * PERIOD, 0.05 * NS)
    starts = [50 * NS + n * PERIOD for n in range(len(cases) + skip)]
    columns = {"time": time, "vdd": np.full_like(time, SUPPLY)}
    columns["strobe"] = pulse_train(time, starts, STROBE_WIDTH)
    columns["capture"] = pulse_train(time, [start + CAPTURE_DELAY for start in starts], 20 * NS)

    # Ladder taps at 0.6 V plus (k - 7) half LSB
    for index in range(15):
        columns[f"lad{index}"] = np.full_like(time, 0.6 + (index - 7) * LSB / 2)

    # Adder output steps to the case's input before its strobe
    difference = np.zeros_like(time)
    for number, (comparator, overdrive) in enumerate(cases):
        start = starts[number + skip]
        level = (comparator - 7 + overdrive) * LSB
        inside = (time > start - PERIOD / 2) & (time < start + PERIOD / 2)
        difference[inside] = level
    columns["yp"] = 0.6 + difference / 2
    columns["yn"] = 0.6 - difference / 2

    # comp rests low and the other output high, and one of them moves at the decision
    for comparator in sorted({case[0] for case in cases}):
        columns[f"c{comparator}"] = np.zeros_like(time)
        columns[f"spare{comparator}"] = np.full_like(time, SUPPLY)
    for number, (comparator, overdrive) in enumerate(cases):
        start = starts[number + skip]
        state = (1 if overdrive > 0 else 0) if states is None else states[number]
        during = (time >= start) & (time < start + STROBE_WIDTH + 0.3 * NS)
        late = start + decide_times[number]
        output = columns[f"c{comparator}"]
        spare = columns[f"spare{comparator}"]
        if state == 1:
            output[during] = ramp(time[during], late - 0.5 * NS, 0.5 * NS, 0.0, SUPPLY)
        elif state == 0:
            spare[during] = ramp(time[during], late - 0.5 * NS, 0.5 * NS, SUPPLY, 0.0)
        else:
            output[during] = 0.5 * SUPPLY
            spare[during] = 0.5 * SUPPLY

    # Kickback on the adder output just after each strobe
    if kicks is not None:
        for number, kick in enumerate(kicks):
            start = starts[number + skip]
            bump = kick * ramp(time, start, 1 * NS, 0.0, 1.0) * (time < start + 3 * NS)
            columns["yp"] = columns["yp"] - bump
    return columns


CASES = [(7, 0.05), (7, -0.05), (14, 0.05), (14, -0.05), (14, 1.0)]


def test_known_decision_times_and_kickback():
    times = [1.0 * NS, 2.0 * NS, 1.5 * NS, 0.8 * NS, 0.4 * NS]
    kicks = [2e-3, 5e-3, 1e-3, 0.0, 0.0]
    records = decide.measure_setting(run_columns(CASES, times, kicks=kicks), CASES)
    assert [record["state"] for record in records] == [1, 0, 1, 0, 1]
    for record, expected in zip(records, times):
        # The moving output enters its band 0.05 ns before the decision time, and
        # the strobe crosses its midpoint 0.1 ns after its start
        assert record["decide_s"] == pytest.approx(expected - 0.15 * NS, abs=0.01 * NS)
    result = decide.summarise([records])
    assert result["wrong_decisions"] == 0
    assert result["decide_ns"] == pytest.approx(2.0 - 0.15, abs=0.01)
    assert result["kickback_mv"] == pytest.approx(5.0, abs=0.05)


def test_worst_time_taken_in_either_order():
    early, late = [1.0 * NS] * 5, [1.0 * NS] * 5
    late[3] = 2.5 * NS
    first = decide.measure_setting(run_columns(CASES, early), CASES)
    second = decide.measure_setting(run_columns(CASES, late), CASES)
    forward = decide.summarise([first, second])["decide_ns"]
    backward = decide.summarise([second, first])["decide_ns"]
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(2.5 - 0.15, abs=0.01)


def test_larger_kick_taken_in_either_order():
    times = [1.0 * NS] * 5
    small = decide.measure_setting(run_columns(CASES, times, kicks=[1e-3, 0, 0, 0, 0]), CASES)
    large = decide.measure_setting(run_columns(CASES, times, kicks=[0, 0, 0, 0, 4e-3]), CASES)
    assert decide.summarise([small, large])["kickback_mv"] == pytest.approx(4.0, abs=0.05)
    assert decide.summarise([large, small])["kickback_mv"] == pytest.approx(4.0, abs=0.05)


def test_wrong_sign_is_counted():
    states = [0, 0, 1, 1, 1]
    records = decide.measure_setting(run_columns(CASES, [1.0 * NS] * 5, states=states), CASES)
    assert decide.summarise([records])["wrong_decisions"] == 2


def test_undecided_small_case_fails():
    states = [1, None, 1, 0, 1]
    records = decide.measure_setting(run_columns(CASES, [1.0 * NS] * 5, states=states), CASES)
    assert records[1]["state"] is None
    with pytest.raises(ValueError, match="did not decide"):
        decide.summarise([records])


def test_undecided_large_case_is_wrong():
    cases = CASES + [(7, -1.0)]
    states = [1, 0, 1, 0, 1, None]
    records = decide.measure_setting(run_columns(cases, [1.0 * NS] * 6, states=states), cases)
    assert decide.summarise([records])["wrong_decisions"] == 1


def test_overdrive_of_wrong_sign_fails():
    columns = run_columns(CASES, [1.0 * NS] * 5)
    swapped = [(7, -0.05), (7, 0.05), (14, 0.05), (14, -0.05), (14, 1.0)]
    with pytest.raises(ValueError, match="overdrive"):
        decide.measure_setting(columns, swapped)


def test_doubled_overdrive_fails():
    columns = run_columns([(14, 0.1)] + CASES[1:], [1.0 * NS] * 5)
    with pytest.raises(ValueError, match="overdrive"):
        decide.measure_setting(columns, CASES)


def test_missing_strobe_fails():
    columns = run_columns(CASES, [1.0 * NS] * 5)
    with pytest.raises(ValueError, match="strobes"):
        decide.measure_setting(columns, CASES + [(7, 1.0)])


def test_missing_column_fails():
    columns = run_columns(CASES, [1.0 * NS] * 5)
    del columns["spare14"]
    with pytest.raises(ValueError, match="spare14"):
        decide.measure_setting(columns, CASES)


def test_garbled_column_fails():
    columns = run_columns(CASES, [1.0 * NS] * 5)
    columns["c7"] = columns["c7"].copy()
    columns["c7"][100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        decide.measure_setting(columns, CASES)


def test_case_text():
    assert decide.parse_case("14:-0.05") == (14, -0.05)
    for text in ("14", "15:1", "7:0", "a:b"):
        with pytest.raises(ValueError):
            decide.parse_case(text)


def test_post_fails_on_garbled_file(tmp_path):
    path = tmp_path / "decide.dat"
    path.write_text("time v(strobe)\n0 0\n1e-9 zz\n")
    result = subprocess.run([sys.executable, "-m", "ankora.post", "decide", "--data", str(path),
                             "--skip-strobes", "1", "--case", "7:0.05"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout.replace("decide:", "")
