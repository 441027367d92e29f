# Ankora flash trip point tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from ankora import trips  # noqa: E402
from test_measure import run_post as run_ankora_post  # noqa: E402

US = 1e-6
NS = 1e-9
LSB = 0.08
PERIOD = 1 * US
EDGE = 1 * NS
PHI1_END = 0.5 * PERIOD + 2 * NS
STROBE_RISE = 0.52 * PERIOD
STROBE_FALL = 0.95 * PERIOD
DECIDE = 3 * NS
LEAD = 2


def ramp(per_lsb):
    """Input u as a function of time: -8 LSB for LEAD periods, up to +8 LSB and back,
    per_lsb periods an LSB. Each input held 2 ns ahead of the end of phi1 then lies
    on the grid (j + 1/2) / per_lsb LSB, so a comparator trip between two strobes
    reads as the midpoint of a grid step."""
    span = 16 * per_lsb * PERIOD
    start = LEAD * PERIOD
    times = np.array([0.0, start, start + span, start + 2 * span])
    values = np.array([-8.0, -8.0, 8.0, -8.0]) * LSB
    return times, values, LEAD + 32 * per_lsb


def record(up=None, down=None, per_lsb=6, supply=1.2, high=1.0, low=0.0, override=None):
    """A flash_dc record. Comparator k decides 1 on the up ramp where the held input is
    above (k - 7 + up[k]) LSB and on the down ramp where it is above (k - 7 + down[k]) LSB.
    high and low set the decided output levels as fractions of the supply, and override
    maps (strobe, comparator) to a (comp, sp) pair of fractions forced at that strobe."""
    up = np.zeros(15) if up is None else np.asarray(up, dtype=float)
    down = np.zeros(15) if down is None else np.asarray(down, dtype=float)
    times, values, strobes = ramp(per_lsb)
    peak = LEAD + 16 * per_lsb - 1

    # Place points on every edge of every cycle
    offsets = [0.0, EDGE, PHI1_END - EDGE / 2, PHI1_END + EDGE / 2, STROBE_RISE, STROBE_RISE + EDGE,
               STROBE_RISE + DECIDE, STROBE_RISE + DECIDE + EDGE, STROBE_FALL, STROBE_FALL + EDGE,
               STROBE_FALL + 2 * EDGE, STROBE_FALL + 3 * EDGE, 0.98 * PERIOD]
    starts = np.arange(strobes) * PERIOD
    time = np.union1d((starts[:, None] + np.array(offsets)).ravel(), np.r_[times, strobes * PERIOD])
    phase = time - np.floor(time / PERIOD) * PERIOD
    cycle = np.minimum(np.floor(time / PERIOD).astype(int), strobes - 1)

    columns = {"time": time, "u": np.interp(time, times, values)}
    columns["v(phi1)"] = supply * np.interp(
        phase, [0, EDGE, PHI1_END - EDGE / 2, PHI1_END + EDGE / 2], [0, 1, 1, 0])
    columns["v(strobe)"] = supply * np.interp(
        phase, [STROBE_RISE, STROBE_RISE + EDGE, STROBE_FALL, STROBE_FALL + EDGE], [0, 1, 1, 0])
    columns["v(vdd)"] = np.full(time.size, supply)

    # Decide on the held input, comp staying high and sp falling for a 1
    held = np.interp(np.arange(strobes) * PERIOD + PHI1_END - 2 * NS, times, values) / LSB
    active = np.interp(phase, [STROBE_RISE + DECIDE, STROBE_RISE + DECIDE + EDGE,
                               STROBE_FALL + 2 * EDGE, STROBE_FALL + 3 * EDGE], [0, 1, 1, 0])
    for index in range(15):
        offset = np.where(np.arange(strobes) <= peak, up[index], down[index])
        states = held > index - 7 + offset
        comp_level = np.where(states, high, low)
        spare_level = np.where(states, low, high)
        if override:
            for (strobe, comparator), (comp, spare) in override.items():
                if comparator == index:
                    comp_level[strobe], spare_level[strobe] = comp, spare
        columns[f"comp{index}"] = supply * (1 - active * (1 - comp_level[cycle]))
        columns[f"sp{index}"] = supply * (1 - active * (1 - spare_level[cycle]))
    return columns, strobes


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(path, strobes, lsb=LSB):
    return run_ankora_post("flash_dc", "--strobes", strobes, "--lsb", lsb, "--data", path)


def post(tmp_path, columns, strobes, lsb=LSB):
    return run_post(write_wrdata(tmp_path / "flash_dc.dat", columns), strobes, lsb)


# Known answers

def test_ideal_flash_trips_on_its_thresholds(tmp_path):
    print("flash_dc: ideal comparators, 6 strobes per LSB")
    columns, strobes = record()
    assert strobes == 194
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"trips_found", "trip_error_lsb", "trip_offset_lsb", "worst_comparator"}
    assert figures["trips_found"] == 30
    assert figures["trip_error_lsb"] == pytest.approx(1 / 12, abs=1e-6)
    assert figures["trip_offset_lsb"] == pytest.approx(0, abs=1e-6)


def test_offsets_read_with_sign_edge_and_scale(tmp_path):
    # A trip 0.1 LSB above nominal reads as the midpoint 1/6 LSB above it on both
    # ramps. A scale error of 2, the strobe before taken for the deciding one, a
    # swapped ramp or a sign error each move one of these figures.
    print("flash_dc: known offsets on both ramps")
    up, down = np.zeros(15), np.zeros(15)
    up[3], down[3] = 0.1, 0.1
    up[11], down[11] = 0.45, -0.1
    up[5], down[5] = -0.3, -0.6
    columns, strobes = record(up, down)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    errors = [1 / 6, 1 / 6, 1 / 2, -1 / 6, -1 / 3, -2 / 3]
    assert figures["trips_found"] == 30
    assert figures["trip_error_lsb"] == pytest.approx(2 / 3 + 1 / 12, abs=1e-6)
    assert figures["trip_offset_lsb"] == pytest.approx(sum(errors) / 30, abs=1e-6)
    assert figures["worst_comparator"] == 5
    assert "comparator 11, up ramp: trip +0.5000 LSB" in result.stdout
    assert "comparator 11, down ramp: trip -0.1667 LSB" in result.stdout
    assert "comparator 5 on the down ramp" in result.stdout


def test_half_step_follows_the_strobe_spacing(tmp_path):
    print("flash_dc: 4 strobes per LSB")
    up = np.zeros(15)
    up[9] = 0.3
    columns, strobes = record(up, per_lsb=4)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    assert figures["trip_error_lsb"] == pytest.approx(0.25 + 0.125, abs=1e-6)
    assert figures["trip_offset_lsb"] == pytest.approx(0.25 / 30, abs=1e-6)
    assert figures["worst_comparator"] == 9
    result, figures = post(tmp_path, columns, strobes, lsb=2 * LSB)
    assert result.returncode == 0 and figures["trip_error_lsb"] > 3


def test_trips_at_the_ends_of_the_ramps(tmp_path):
    print("flash_dc: trips at the last strobe of each ramp")
    up, down = np.zeros(15), np.zeros(15)
    up[14], down[0] = 0.85, -0.85
    columns, strobes = record(up, down)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    assert figures["trips_found"] == 30
    assert figures["trip_error_lsb"] == pytest.approx(5 / 6 + 1 / 12, abs=1e-6)
    assert figures["trip_offset_lsb"] == pytest.approx(0, abs=1e-6)
    assert "comparator 14, up ramp: trip +0.8333 LSB from nominal at strobe 97" in result.stdout
    assert "comparator 0, down ramp: trip -0.8333 LSB from nominal at strobe 193" in result.stdout


@pytest.mark.parametrize("first, second", [((2, "up", 0.45), (12, "down", -0.3)),
                                           ((2, "up", 0.3), (12, "down", -0.45)),
                                           ((12, "up", -0.3), (2, "down", 0.45)),
                                           ((12, "up", -0.45), (2, "down", 0.3))])
def test_worst_taken_in_either_order(tmp_path, first, second):
    print(f"flash_dc: worst of {first} and {second}")
    up, down = np.zeros(15), np.zeros(15)
    for comparator, ramp_name, offset in (first, second):
        (up if ramp_name == "up" else down)[comparator] = offset
    columns, strobes = record(up, down)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    larger = max((first, second), key=lambda case: abs(case[2]))
    assert figures["worst_comparator"] == larger[0]
    assert figures["trip_error_lsb"] == pytest.approx(1 / 2 + 1 / 12, abs=1e-6)


def test_decisions_read_against_the_record_supply():
    print("flash_dc: 10 % bands of the supply in the record")
    columns, strobes = record(supply=1.08, high=0.93, low=0.07)
    rises, states = trips.decisions(columns["time"], columns["v(vdd)"], columns["v(strobe)"],
                                    [columns[f"comp{index}"] for index in range(15)],
                                    [columns[f"sp{index}"] for index in range(15)])
    assert rises.size == strobes
    assert rises[0] == pytest.approx(STROBE_RISE + 0.5 * EDGE, abs=1e-12)
    assert states[:, 7].tolist() == [0] * 50 + [1] * 96 + [0] * 48


# Missing trips and bad records

def test_missing_trip_withholds_the_error(tmp_path):
    print("flash_dc: comparator 14 never trips")
    offsets = np.zeros(15)
    offsets[14] = 1.2
    columns, strobes = record(offsets, offsets)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode == 0, result.stderr
    assert figures == {"trips_found": 28}
    assert "comparator 14: no trip on the up ramp" in result.stdout
    assert "comparator 14: no trip on the down ramp" in result.stdout


@pytest.mark.parametrize("override, message", [
    ({(40, 6): (0.5, 0.5)}, "comparator 6 is undecided"),
    ({(40, 6): (1.0, 1.0)}, "comparator 6 is undecided"),
    ({(40, 6): (0.85, 0.0)}, "comparator 6 is undecided"),
    ({(40, 6): (1.0, 0.0)}, "comparator 6 toggles 3 times on the up ramp"),
    ({(150, 8): (1.0, 0.0)}, "comparator 8 toggles 3 times on the down ramp"),
])
def test_bad_decisions_fail(tmp_path, override, message):
    print(f"flash_dc: {message}")
    columns, strobes = record(override=override)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode != 0 and not figures
    assert message in result.stderr


def test_wrong_way_trip_fails(tmp_path):
    # Comparator 4 reads inverted on the up ramp, 1 below -3 LSB and 0 above
    print("flash_dc: a trip from 1 to 0 on the up ramp")
    inverted = {(strobe, 4): (1.0, 0.0) if strobe < 32 else (0.0, 1.0) for strobe in range(98)}
    columns, strobes = record(override=inverted)
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode != 0 and not figures
    assert "comparator 4 goes from 1 to 0 on the up ramp" in result.stderr


@pytest.mark.parametrize("name", ["sp7", "comp0", "u", "v(phi1)", "v(strobe)", "v(vdd)"])
def test_missing_column_fails(tmp_path, name):
    columns, strobes = record()
    del columns[name]
    result, figures = post(tmp_path, columns, strobes)
    assert result.returncode != 0 and not figures
    assert f"column {name.removeprefix('v(').removesuffix(')')} missing" in result.stderr


def test_wrong_strobe_count_fails(tmp_path):
    columns, strobes = record()
    for count in (strobes - 1, strobes + 1):
        result, figures = post(tmp_path, columns, count)
        assert result.returncode != 0 and not figures
        assert f"record holds {strobes} strobes, expected {count}" in result.stderr


def test_cut_record_fails(tmp_path):
    print("flash_dc: record cut in the down ramp")
    columns, strobes = record()
    keep = columns["time"] < 150 * PERIOD
    result, figures = post(tmp_path, {name: values[keep] for name, values in columns.items()}, strobes)
    assert result.returncode != 0 and not figures
    assert "record holds 150 strobes" in result.stderr


@pytest.mark.parametrize("name, message", [("flash_dc_empty.dat", "no header line"),
                                           ("flash_dc_garbled.dat", "line 3 is not numeric"),
                                           ("flash_dc_short_row.dat", "line 4 has 34 fields"),
                                           ("flash_dc_none.dat", "No such file")])
def test_bad_file_fails(name, message):
    result, figures = run_post(CASES / name, 194)
    assert result.returncode != 0 and not figures
    assert message in result.stderr
