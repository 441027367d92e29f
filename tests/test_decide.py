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
LSB = 0.08
SUPPLY = 1.2
PERIOD = 100 * NS
STEP = 0.05 * NS
STROBE_WIDTH = 40 * NS
CAPTURE_DELAY = 4 * NS
CM_RAMP = 2 * NS
ALPHA = 0.136
TAP = ALPHA * LSB / 2
BISECTIONS = 8
COMPARATORS = (7, 14)
ROWS = [("trip", 0.05), ("trip", -0.05), ("trip", 0.25), ("trip", -0.25),
        ("nominal", 0.3), ("nominal", -0.3), ("nominal", 1.0), ("nominal", -1.0)]
CASES = [(comparator, reference, overdrive) for reference, overdrive in ROWS for comparator in COMPARATORS]

# The strobe crosses its midpoint 0.1 ns after it starts, and the output that
# falls ramps over the 0.5 ns before its decide time, so it enters its band
# 0.05 ns before that time and crosses half the supply 0.25 ns before it.
TO_MIDPOINT = 0.1 * NS
TO_BAND = 0.05 * NS
TO_HALF = 0.25 * NS


def ramp(time, start, duration, low, high):
    """Linear move from low to high over duration from start."""
    return low + (high - low) * np.clip((time - start) / duration, 0.0, 1.0)


def pulse_train(time, starts, width, edge=0.2 * NS):
    values = np.zeros_like(time)
    for start in starts:
        values += ramp(time, start, edge, 0.0, SUPPLY) - ramp(time, start + width, edge, 0.0, SUPPLY)
    return values


def waveforms(strobes):
    """Columns of a run with one strobe per entry, each a dict with u (V), comparator,
    state (1, 0 or None) and decide (s after the strobe starts), and optionally slope
    (V/s of common mode on yp and yn over CM_RAMP from the start), kick (V, a bump on
    the comparator's first tap 3 to 4 ns after the start), late (V, the same bump 6 to
    7 ns after the start, after the capture), hold_glitch (s after the start at which
    a dip to half the supply on the output that stays high is back at the rail) and
    fall_glitch (a dip through half the supply on the output that falls, 0.2 to
    0.7 ns after the start). Both outputs rest high, and an undecided strobe holds
    both mid-rail."""
    count = len(strobes)
    time = np.arange(0.0, (count + 1) * PERIOD, STEP)
    starts = [50 * NS + number * PERIOD for number in range(count)]
    columns = {"time": time, "vdd": np.full_like(time, SUPPLY)}
    columns["strobe"] = pulse_train(time, starts, STROBE_WIDTH)
    columns["capture"] = pulse_train(time, [start + CAPTURE_DELAY for start in starts], 20 * NS)
    difference = np.zeros_like(time)
    common = np.zeros_like(time)
    for index in range(15):
        columns[f"th{index}"] = np.full_like(time, 0.6 - (index - 7) * TAP / 2)
    for comparator in COMPARATORS:
        columns[f"c{comparator}"] = np.full_like(time, SUPPLY)
        columns[f"sp{comparator}"] = np.full_like(time, SUPPLY)

    for start, strobe in zip(starts, strobes):
        comparator = strobe["comparator"]
        difference[(time >= start - PERIOD / 2) & (time < start + PERIOD / 2)] = strobe["u"]

        # Common-mode ramp on the adder output and a kick on one tap
        during = (time >= start) & (time < start + STROBE_WIDTH)
        common[during] += strobe.get("slope", 0.0) * ramp(time[during], start, CM_RAMP, 0.0, CM_RAMP)
        bump = np.interp(time, [start + 3 * NS, start + 3.5 * NS, start + 4 * NS], [0.0, 1.0, 0.0])
        late = np.interp(time, [start + 6 * NS, start + 6.5 * NS, start + 7 * NS], [0.0, 1.0, 0.0])
        columns[f"th{14 - comparator}"] = (columns[f"th{14 - comparator}"] + strobe.get("kick", 0.0) * bump
                                           + strobe.get("late", 0.0) * late)

        # One output falls at the decision, and either may glitch first
        held = (time >= start) & (time < start + STROBE_WIDTH + 0.3 * NS)
        if strobe["state"] is None:
            for name in (f"c{comparator}", f"sp{comparator}"):
                columns[name][held] = ramp(time[held], start + 0.2 * NS, 0.5 * NS, SUPPLY, 0.45 * SUPPLY)
            continue
        stays, falls = ((f"c{comparator}", f"sp{comparator}") if strobe["state"]
                        else (f"sp{comparator}", f"c{comparator}"))
        settled = start + strobe["decide"]
        columns[falls][held] = ramp(time[held], settled - 0.5 * NS, 0.5 * NS, SUPPLY, 0.0)
        if strobe.get("fall_glitch"):
            points = [start + 0.2 * NS, start + 0.4 * NS, start + 0.7 * NS]
            columns[falls][held] -= np.interp(time[held], points, [0.0, 0.7 * SUPPLY, 0.0])
        if "hold_glitch" in strobe:
            points = [start + 0.2 * NS, start + 0.5 * NS, start + strobe["hold_glitch"]]
            columns[stays][held] = SUPPLY - np.interp(time[held], points, [0.0, 0.5 * SUPPLY, 0.0])

    columns["inp"] = 0.6 + difference / 2
    columns["inn"] = 0.6 - difference / 2
    columns["yp"] = 0.6 + common + ALPHA * difference / 2
    columns["yn"] = 0.6 + common - ALPHA * difference / 2
    return columns


def bisection(comparator, trip):
    """Inputs and states of the bench's bisection for a comparator that trips at trip
    (V), and the trip point it finds. A strobe at the trip itself stays undecided."""
    low = (comparator - 8) * LSB
    high = (comparator - 6) * LSB
    steps = []
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        state = None if middle == trip else int(middle > trip)
        steps.append({"u": middle, "comparator": comparator, "state": state, "decide": 1 * NS})
        if state == 0:
            low = middle
        else:
            high = middle
    return steps, 0.5 * (low + high)


def case_strobes(found, true_trips, changes=None):
    """One strobe per case, deciding by its input against the true trip point."""
    strobes = []
    for number, (comparator, reference, overdrive) in enumerate(CASES):
        base = found[comparator] if reference == "trip" else (comparator - 7) * LSB
        u = base + overdrive * LSB
        strobe = {"u": u, "comparator": comparator, "state": int(u > true_trips[comparator]),
                  "decide": 1 * NS, "slope": -0.5e6}
        strobe.update((changes or {}).get(number, {}))
        strobes.append(strobe)
    return strobes


WARM_UP = {"u": 7.5 * LSB, "comparator": 14, "state": 1, "decide": 1 * NS}


def runs(true_trips, bench_changes=None, tight_changes=None):
    """Columns of each bisection run (warm-up, then one strobe per comparator), of the
    bench run and of the tight run (warm-up, cases), and the trip points that the
    bisection finds."""
    searches = {comparator: bisection(comparator, true_trips[comparator]) for comparator in COMPARATORS}
    found = {comparator: searches[comparator][1] for comparator in COMPARATORS}
    steps = [waveforms([WARM_UP, *pair]) for pair in zip(*(searches[comparator][0] for comparator in COMPARATORS))]
    bench = waveforms([WARM_UP] + case_strobes(found, true_trips, bench_changes))
    tight = waveforms([WARM_UP] + case_strobes(found, true_trips, tight_changes))
    return steps, bench, tight, found


def measure(steps, bench, tight):
    trips = decide.read_bisection(steps, COMPARATORS, 1)
    return trips, [decide.read_cases(bench, CASES, 1, trips), decide.read_cases(tight, CASES, 1, trips)]


TRIPS = {7: 0.21 * LSB, 14: 7 * LSB - 0.1 * LSB}


def test_known_figures():
    # Case 3 is comparator 14 at -0.05 LSB about its trip, 8 is comparator 7 at
    # +0.3 LSB about nominal, which must not count in the decision time.
    steps, bench, tight, found = runs(TRIPS, {3: {"decide": 1.6 * NS}, 8: {"decide": 2.8 * NS}},
                                      {3: {"decide": 2.2 * NS, "slope": -2e6, "kick": 7e-3}})
    trips, settings = measure(steps, bench, tight)

    # 8 strobes from -1 to +1 LSB leave a bracket 1/128 LSB wide about the trip
    assert trips[7] == pytest.approx((26.5 / 128) * LSB, abs=1e-12)
    assert trips[14] == pytest.approx(7 * LSB - (12.5 / 128) * LSB, abs=1e-12)
    assert settings[1][3]["decide_s"] == pytest.approx(2.2 * NS - TO_MIDPOINT - TO_BAND, abs=0.01 * NS)
    assert settings[1][3]["cm_v"] == pytest.approx(-2e6 * (2.2 * NS - TO_HALF), abs=2e-5)
    assert settings[0][0]["cm_v"] == pytest.approx(-0.5e6 * (1 * NS - TO_HALF), abs=2e-5)

    result = decide.summarise(settings, trips)
    assert result["wrong_decisions"] == 0
    assert result["decide_ns"] == pytest.approx(2.2 - 0.15, abs=0.01)
    assert result["trip_error_lsb"] == pytest.approx(26.5 / 128, abs=1e-9)
    assert result["cm_difference_mv"] == pytest.approx(2e6 * (2.2 * NS - TO_HALF) * 1e3, abs=0.02)
    assert result["kickback_mv"] == pytest.approx(7.0, abs=0.02)


def test_later_output_sets_the_decision_time():
    steps, bench, tight, _ = runs(TRIPS, {0: {"decide": 1.0 * NS, "hold_glitch": 2.5 * NS}})
    _, settings = measure(steps, bench, tight)
    # c7 dips to half the supply at 0.5 ns and is back at the rail at 2.5 ns, so it
    # enters the high band at 2.1 ns, after sp7 enters the low band at 0.95 ns.
    assert settings[0][0]["state"] == 1
    assert settings[0][0]["decide_s"] == pytest.approx(2.1 * NS - TO_MIDPOINT, abs=0.01 * NS)
    assert settings[0][0]["cm_v"] == pytest.approx(-0.5e6 * (1 * NS - TO_HALF), abs=2e-5)


def test_moment_is_the_last_fall_of_the_low_output():
    # sp7 falls through half the supply at 0.34 ns and recovers before it falls for good
    steps, bench, tight, _ = runs(TRIPS, None, {4: {"decide": 2.0 * NS, "fall_glitch": True, "slope": 1e6}})
    _, settings = measure(steps, bench, tight)
    assert settings[1][4]["decide_s"] == pytest.approx(2.0 * NS - TO_MIDPOINT - TO_BAND, abs=0.01 * NS)
    assert settings[1][4]["cm_v"] == pytest.approx(1e6 * (2.0 * NS - TO_HALF), abs=2e-5)


def test_decision_time_only_about_the_trip_point():
    records = [{"comparator": 7, "reference": "trip", "overdrive": 0.05, "state": 1, "decide_s": 1e-9,
                "cm_v": 0.0, "kick_v": 0.0},
               {"comparator": 7, "reference": "nominal", "overdrive": -0.05, "state": 0, "decide_s": 2e-9,
                "cm_v": 0.0, "kick_v": 0.0},
               {"comparator": 7, "reference": "trip", "overdrive": 0.25, "state": 1, "decide_s": 3e-9,
                "cm_v": 0.0, "kick_v": 0.0}]
    assert decide.summarise([records], {7: 0.0})["decide_ns"] == pytest.approx(1.0)


def test_kick_after_the_capture_left_out():
    steps, bench, tight, _ = runs(TRIPS, {2: {"kick": 3e-3, "late": 9e-3}})
    trips, settings = measure(steps, bench, tight)
    assert decide.summarise(settings, trips)["kickback_mv"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("slow", ["bench", "tight"])
def test_worst_decision_time_in_either_run(slow):
    changes = {1: {"decide": 2.6 * NS}}
    steps, bench, tight, _ = runs(TRIPS, changes if slow == "bench" else None, changes if slow == "tight" else None)
    trips, settings = measure(steps, bench, tight)
    assert decide.summarise(settings, trips)["decide_ns"] == pytest.approx(2.6 - 0.15, abs=0.01)
    assert decide.summarise(settings[::-1], trips)["decide_ns"] == pytest.approx(2.6 - 0.15, abs=0.01)


@pytest.mark.parametrize("far", [7, 14])
def test_larger_trip_error_of_either_comparator(far):
    true_trips = {7: 0.2 * LSB, 14: 7.2 * LSB}
    true_trips[far] -= 0.8 * LSB
    steps, bench, tight, _ = runs(true_trips)
    trips, settings = measure(steps, bench, tight)
    # -0.6 LSB falls in the bracket from -77/128 to -76/128 LSB
    assert decide.summarise(settings, trips)["trip_error_lsb"] == pytest.approx(76.5 / 128, abs=1e-9)


@pytest.mark.parametrize("order", [(2e6, -1e6), (-2e6, 1e6)])
def test_larger_common_mode_difference_of_either_sign(order):
    larger, smaller = order
    steps, bench, tight, _ = runs(TRIPS, {5: {"slope": larger}}, {9: {"slope": smaller}})
    trips, settings = measure(steps, bench, tight)
    expected = 2e6 * (1 * NS - TO_HALF) * 1e3
    assert decide.summarise(settings, trips)["cm_difference_mv"] == pytest.approx(expected, abs=0.02)
    assert decide.summarise(settings[::-1], trips)["cm_difference_mv"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("where", ["bench", "tight"])
def test_larger_kick_in_either_run(where):
    small, large = {2: {"kick": 2e-3}}, {12: {"kick": 5e-3}}
    steps, bench, tight, _ = runs(TRIPS, {**small, **large} if where == "bench" else small,
                           large if where == "tight" else None)
    trips, settings = measure(steps, bench, tight)
    assert decide.summarise(settings, trips)["kickback_mv"] == pytest.approx(5.0, abs=0.02)


def test_nominal_cases_judged_against_nominal():
    # Comparator 7 trips at +0.4 LSB, so it reads the +0.3 LSB case about nominal
    # (case 8) low in both runs, and the cases about its own trip point right.
    true_trips = {7: 0.4 * LSB, 14: 7 * LSB}
    steps, bench, tight, _ = runs(true_trips)
    trips, settings = measure(steps, bench, tight)
    assert [record["state"] for record in settings[0]][8] == 0
    assert decide.summarise(settings, trips)["wrong_decisions"] == 2


def test_wrong_sign_counted_in_both_runs():
    steps, bench, tight, _ = runs(TRIPS, {0: {"state": 0}, 13: {"state": 0}}, {15: {"state": 1}})
    trips, settings = measure(steps, bench, tight)
    assert decide.summarise(settings, trips)["wrong_decisions"] == 3


def test_undecided_case_is_wrong_and_fails_the_summary():
    steps, bench, tight, _ = runs(TRIPS, None, {12: {"state": None}})
    trips, settings = measure(steps, bench, tight)
    assert settings[1][12]["state"] is None
    assert decide.count_wrong(settings[1]) == 1
    with pytest.raises(ValueError, match="undecided"):
        decide.summarise(settings, trips)


def test_undecided_bisection_strobe_counts_as_above():
    # Comparator 7 trips at exactly its nominal threshold, where the first
    # bisection strobe falls, so every later strobe lies below it.
    steps, bench, tight, _ = runs({7: 0.0, 14: 7.2 * LSB})
    trips, settings = measure(steps, bench, tight)
    assert trips[7] == pytest.approx(-0.5 / 128 * LSB, abs=1e-12)
    assert decide.summarise(settings, trips)["wrong_decisions"] == 0


def test_trip_beyond_the_bracket_fails():
    steps, bench, tight, _ = runs({7: 1.2 * LSB, 14: 7 * LSB})
    with pytest.raises(ValueError, match="beyond"):
        measure(steps, bench, tight)


def test_bisection_input_off_its_midpoint_fails():
    steps, bench, tight, _ = runs(TRIPS)
    second = steps[1]
    time = second["time"]
    # Move comparator 7's input in the second step by 0.01 LSB
    strobe = (time > 50 * NS + 0.5 * PERIOD) & (time < 50 * NS + 1.5 * PERIOD)
    second["inp"] = second["inp"] + np.where(strobe, 0.005 * LSB, 0.0)
    second["inn"] = second["inn"] - np.where(strobe, 0.005 * LSB, 0.0)
    with pytest.raises(ValueError, match="call for"):
        measure(steps, bench, tight)


def test_bisection_steps_out_of_order_fail():
    steps, bench, tight, _ = runs(TRIPS)
    steps[2], steps[3] = steps[3], steps[2]
    with pytest.raises(ValueError, match="step 3 .* call for"):
        measure(steps, bench, tight)


def test_missing_last_bisection_step_fails():
    # Seven steps leave a bracket twice as wide, so the cases about the trip
    # points no longer match their inputs
    steps, bench, tight, _ = runs(TRIPS)
    with pytest.raises(ValueError, match="case asks"):
        measure(steps[:-1], bench, tight)


@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_case_input_of_wrong_size_or_sign_fails(factor):
    # Case 1 is comparator 14 at +0.05 LSB about its trip point
    steps, bench, tight, found = runs(TRIPS)
    u = found[14] + factor * 0.05 * LSB
    _, _, wrong, _ = runs(TRIPS, None, {1: {"u": u}})
    with pytest.raises(ValueError, match="case asks"):
        measure(steps, bench, wrong)


def test_missing_strobe_fails():
    steps, bench, tight, found = runs(TRIPS)
    with pytest.raises(ValueError, match="17 strobes in the run, expected 18"):
        decide.read_cases(tight, CASES + [(7, "nominal", 1.0)], 1, found)

    # A step run that ends after comparator 7's strobe
    short = bisection(7, TRIPS[7])[0][4]
    steps[4] = waveforms([WARM_UP, short])
    with pytest.raises(ValueError, match="step 5: 2 strobes in the run, expected 3"):
        decide.read_bisection(steps, COMPARATORS, 1)


def test_comparator_bisected_twice_fails():
    steps, _, _, _ = runs(TRIPS)
    with pytest.raises(ValueError, match="more than once"):
        decide.read_bisection(steps, (7, 7), 1)


def test_no_bisection_step_or_comparator_fails():
    steps, _, _, _ = runs(TRIPS)
    with pytest.raises(ValueError, match="no bisection runs"):
        decide.read_bisection([], COMPARATORS, 1)
    with pytest.raises(ValueError, match="no comparator"):
        decide.read_bisection(steps, (), 1)


def test_trip_case_needs_a_bisection():
    _, _, tight, found = runs(TRIPS)
    with pytest.raises(ValueError, match="comparator 7 has a case about its trip point but no bisection"):
        decide.read_cases(tight, CASES, 1, {14: found[14]})


@pytest.mark.parametrize("run", ["step", "tight"])
def test_missing_column_fails(run):
    steps, bench, tight, _ = runs(TRIPS)
    del (steps[6] if run == "step" else tight)["sp14"]
    with pytest.raises(ValueError, match="sp14"):
        measure(steps, bench, tight)


def test_garbled_column_fails():
    steps, bench, tight, _ = runs(TRIPS)
    bench["th7"] = bench["th7"].copy()
    bench["th7"][100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure(steps, bench, tight)


def test_case_text():
    assert decide.parse_case("14:trip:-0.05") == (14, "trip", -0.05)
    assert decide.parse_case("7:nominal:1") == (7, "nominal", 1.0)
    for text in ("14:-0.05", "15:trip:1", "7:trip:0", "a:trip:b", "7:ideal:1", "7:trip:nan"):
        with pytest.raises(ValueError):
            decide.parse_case(text)


NAMES = {"strobe": "v(strobe)", "capture": "v(capture)", "vdd": "v(vdd)", "inp": "v(inp)", "inn": "v(inn)",
         "yp": "v(yp)", "yn": "v(yn)", "c7": "v(c7)", "c14": "v(c14)", "sp7": "v(xflash.sp7)",
         "sp14": "v(xflash.sp14)", "th0": "v(xflash.th0)", "th7": "v(xflash.th7)", "th14": "v(xflash.th14)"}


def write_wrdata(path, columns):
    header = ["time"] + list(NAMES.values())
    table = np.column_stack([columns["time"]] + [columns[name] for name in NAMES])
    np.savetxt(path, table, header=" ".join(header), comments="", fmt="%.9e")


def post(tmp_path, steps, bench, tight, leave_out=None, tight_runs=1):
    paths = []
    for number, columns in enumerate(steps, start=1):
        paths.append(str(tmp_path / f"step{number}.dat"))
        if number != leave_out:
            write_wrdata(paths[-1], columns)
    write_wrdata(tmp_path / "bench.dat", bench)
    write_wrdata(tmp_path / "tight.dat", tight)
    tight_paths = [str(tmp_path / "tight.dat")] * tight_runs
    cases = [argument for case in CASES for argument in ("--case", ":".join(map(str, case)))]
    return subprocess.run([sys.executable, "-m", "ankora.post", "decide", "--bench", str(tmp_path / "bench.dat"),
                           "--tight", *tight_paths, "--steps", *paths, "--skip-strobes", "1",
                           "--bisect", "7", "--bisect", "14", *cases],
                          cwd=ROOT, capture_output=True, text=True)


def test_post_prints_known_figures(tmp_path):
    steps, bench, tight, _ = runs(TRIPS, None, {3: {"decide": 2.2 * NS}})
    result = post(tmp_path, steps, bench, tight)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"wrong_decisions", "decide_ns", "trip_error_lsb", "cm_difference_mv", "kickback_mv"}
    assert int(figures["wrong_decisions"]) == 0
    assert float(figures["decide_ns"]) == pytest.approx(2.05, abs=0.01)
    assert float(figures["trip_error_lsb"]) == pytest.approx(26.5 / 128, abs=1e-5)


def test_post_fails_on_undecided_case(tmp_path):
    steps, bench, tight, _ = runs(TRIPS, {6: {"state": None}})
    result = post(tmp_path, steps, bench, tight)
    assert result.returncode != 0
    assert "undecided" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_missing_step_file(tmp_path):
    steps, bench, tight, _ = runs(TRIPS)
    result = post(tmp_path, steps, bench, tight, leave_out=6)
    assert result.returncode != 0
    assert "step6.dat" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_garbled_file(tmp_path):
    path = tmp_path / "decide.dat"
    path.write_text("time v(strobe)\n0 0\n1e-9 zz\n")
    result = subprocess.run([sys.executable, "-m", "ankora.post", "decide", "--bench", str(path),
                             "--tight", str(path), "--steps", str(path), "--skip-strobes", "1",
                             "--bisect", "7", "--case", "7:trip:0.05"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not numeric" in result.stderr
    assert " = " not in result.stdout


def test_post_fails_on_unequal_runs_of_cases(tmp_path):
    steps, bench, tight, _ = runs(TRIPS)
    result = post(tmp_path, steps, bench, tight, tight_runs=2)
    assert result.returncode != 0
    assert "bench runs of cases against 2 tight ones" in result.stderr + result.stdout
