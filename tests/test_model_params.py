# Ankora model parameter extraction tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankora import model, model_bench  # noqa: E402

NS = 1e-9
LSB = 0.08


# ngspice logs

CLEAN_LOG = """
Warning: redefinition of .subckt sg13g2_inv_1, ignored
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vdd#branch                         -9.9211e-06
dc_gain_db = 4.2880669212e+01
noise_thermal_v2 = 8.5215190470e-10
noise_flicker_v2 = 5.2018103554e-10
"""


def test_clean_log_has_no_failure():
    print("model: ngspice log with harmless warnings")
    assert model.spice_failure(CLEAN_LOG) is None


@pytest.mark.parametrize("line", [
    "Error: no such vector v1",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-21: trouble with node vdd",
    "run simulation(s) aborted",
    "Warning from checkvalid: vector scale is not available or has zero length.",
    "Undefined parameter [period]",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_failing_lines_void_the_log(line):
    print(f"model: ngspice failure '{line[:30]}'")
    assert model.spice_failure(CLEAN_LOG + line + "\n") == line


def test_printed_values_are_read():
    print("model: print lines of the OTA1 run")
    values = model.read_printed(CLEAN_LOG, ["dc_gain_db", "noise_thermal_v2", "noise_flicker_v2"])
    assert values == {"dc_gain_db": 42.880669212, "noise_thermal_v2": 8.521519047e-10,
                      "noise_flicker_v2": 5.2018103554e-10}


@pytest.mark.parametrize("log, message", [
    (CLEAN_LOG.replace("noise_flicker_v2 = 5.2018103554e-10\n", ""), "no value printed for noise_flicker_v2"),
    (CLEAN_LOG + "dc_gain_db = 41\n", "more than once"),
    (CLEAN_LOG.replace("4.2880669212e+01", "abc"), "not a number"),
    (CLEAN_LOG.replace("4.2880669212e+01", "nan"), "not a number"),
    (CLEAN_LOG.replace("4.2880669212e+01", "1e999"), "not finite"),
    ("", "no value printed"),
])
def test_bad_printed_values_fail(log, message):
    print(f"model: print lines that must fail with '{message}'")
    with pytest.raises(ValueError, match=message):
        model.read_printed(log, ["dc_gain_db", "noise_thermal_v2", "noise_flicker_v2"])


# DAC and integrating capacitors

def capacitor_values(p_side, n_side, ci1=(2.01e-12, 2.0e-12), idle=1e-22):
    values = {"idle_p": idle, "all_n": float(np.sum(n_side)), "ci1_p": ci1[0], "ci1_n": ci1[1]}
    for index in range(15):
        values[f"unit_p{index}"] = p_side[index]
        values[f"others_n{index}"] = float(np.sum(n_side) - n_side[index])
    return values


def test_units_are_the_mean_of_both_sides():
    print("model: DAC units from one-hot AC runs")
    p_side = 133e-15 * (1 + 0.01 * np.arange(15))
    n_side = 133e-15 * (1 - 0.02 * np.arange(15) / 14)
    found = model.dac_capacitors(capacitor_values(p_side, n_side))
    assert np.allclose(found["p_side"], p_side, rtol=1e-9)
    assert np.allclose(found["n_side"], n_side, rtol=1e-9)
    assert np.allclose(found["units"], 0.5 * (p_side + n_side), rtol=1e-9)
    assert found["integrating_cap"] == pytest.approx(2.005e-12)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("unit_p7"), "lacks unit_p7"),
    (lambda values: values.update(idle_p=10e-15), "no unit selected"),
    (lambda values: values.update(others_n3=values["others_n3"] * 0.9), "do not add up"),
    (lambda values: values.update(ci1_n=-1e-12), "not positive"),
])
def test_bad_capacitor_runs_fail(change, message):
    print(f"model: capacitor run that must fail with '{message}'")
    values = capacitor_values(np.full(15, 133e-15), np.full(15, 133e-15))
    change(values)
    with pytest.raises(ValueError, match=message):
        model.dac_capacitors(values)


def test_mismatch_is_the_sample_deviation_over_the_mean():
    print("model: unit spread")
    assert model.mismatch_pct([1.0, 1.02]) == pytest.approx(100 * math.sqrt(2e-4) / 1.01)
    assert model.mismatch_pct([1.0] * 15) == 0
    with pytest.raises(ValueError):
        model.mismatch_pct([1.0])


# Settling

def test_settling_error_known_answers():
    print("model: settling error in its three regions")
    # Linear: 10 mV with feedthrough 0.5 starts at 15 mV, under the 30 mV knee
    assert model.settling_error(0.01, 0.5, 1e6, 30 * NS, 300 * NS) == pytest.approx(0.015 * math.exp(-10))
    # Slewing for 70 ns down to the knee, then 230 ns of decay
    assert model.settling_error(-0.1, 0.0, 1e6, 30 * NS, 300 * NS) == pytest.approx(
        -0.03 * math.exp(-230 / 30))
    # Still slewing at the end of the window
    assert model.settling_error(0.5, 0.0, 1e6, 30 * NS, 300 * NS) == pytest.approx(0.2)


def step_record(steps, feedthrough=0.6, slew=(5e6, 5e6), constant=(30 * NS, 30 * NS), period=1000 * NS,
                window=420 * NS, ring=0.0):
    """A step run as int1_step.sp writes it: each cycle starts in phi1, phi2 runs from half a
    period to the end, phi2d from `window` before the end. v1 jumps the wrong way by
    `feedthrough` of the step at phi2d, slews, then settles with a time constant (ringing at
    `ring` of the decay rate), and holds after phi2 falls. slew and constant are given for
    falling and rising steps."""
    time = np.arange(0, (len(steps) + 0.505) * period, 0.25 * NS)
    phase = time % period
    v1 = np.zeros(time.size)
    level = 0.0
    for cycle, step in enumerate(steps):
        start = cycle * period + period - window
        target = level + step
        rate, tau = (slew[1], constant[1]) if step > 0 else (slew[0], constant[0])
        inside = (time >= start) & (time < (cycle + 1) * period)
        elapsed = time[inside] - start
        error0 = (1 + feedthrough) * step
        knee = rate * tau
        if abs(error0) > knee:
            slewing = (abs(error0) - knee) / rate
            after = elapsed - slewing
            size = np.where(elapsed < slewing, abs(error0) - rate * elapsed,
                            knee * np.exp(-after / tau) * np.cos(ring * after / tau))
        else:
            size = abs(error0) * np.exp(-elapsed / tau) * np.cos(ring * elapsed / tau)
        v1[inside] = target - math.copysign(1.0, step) * size
        v1[time >= (cycle + 1) * period] = target
        level = target
    phi1 = 1.2 * (phase < 0.5 * period)
    phi2 = 1.2 * (phase >= 0.5 * period)
    phi2d = 1.2 * (phase >= period - window)
    return time, v1, phi1, phi2, phi2d


def test_settling_parameters_are_found():
    print("model: step run with known feedthrough, slew rate and time constant")
    steps = [0.0, -0.16, 0.16, -0.48, 0.48]
    record = step_record(steps, feedthrough=0.6, slew=(5e6, 5e6), constant=(30 * NS, 30 * NS))
    summary, found = model.settling(*record, steps)
    assert len(found) == 4
    assert summary["window"] == pytest.approx(420 * NS, rel=1e-3)
    assert summary["feedthrough"] == pytest.approx(0.6, abs=0.01)
    assert summary["slew_rate"] == pytest.approx(5e6, rel=0.02)
    assert summary["time_constant"] == pytest.approx(30 * NS, rel=0.05)
    assert summary["error_pct"] < 1e-3


@pytest.mark.parametrize("falling, rising", [((3e6, 40 * NS), (5e6, 25 * NS)),
                                             ((5e6, 25 * NS), (3e6, 40 * NS))])
def test_settling_takes_the_slower_side(falling, rising):
    print("model: slower slew and longer time constant on one side, both orders")
    steps = [0.0, -0.16, 0.16, -0.48, 0.48]
    record = step_record(steps, slew=(falling[0], rising[0]), constant=(falling[1], rising[1]))
    summary, _ = model.settling(*record, steps)
    assert summary["slew_rate"] == pytest.approx(3e6, rel=0.02)
    assert summary["time_constant"] == pytest.approx(40 * NS, rel=0.05)


def test_ringing_is_fitted_by_its_envelope():
    print("model: ringing settle")
    steps = [0.0, -0.16, 0.16, -0.48, 0.48]
    record = step_record(steps, constant=(30 * NS, 30 * NS), ring=2.0)
    summary, _ = model.settling(*record, steps)
    assert summary["time_constant"] == pytest.approx(30 * NS, rel=0.1)


def test_unsettled_window_reads_its_error():
    print("model: slew too slow for the window")
    steps = [0.0, -0.16, 0.16, -0.48, 0.48]
    record = step_record(steps, slew=(0.5e6, 0.5e6))
    summary, _ = model.settling(*record, steps)
    # A 2 LSB step with 0.6 of feedthrough still has 0.256 - 0.21 V to go after 420 ns
    assert summary["error_pct"] == pytest.approx(100 * (0.256 - 0.21) / 0.16, rel=0.05)
    assert summary["model_error_pct"] == pytest.approx(summary["error_pct"], rel=0.05)


@pytest.mark.parametrize("expected, message", [
    ([0.0, 0.16, 0.16, -0.48, 0.48], "expected 160.00 mV"),
    ([0.0, -0.08, 0.16, -0.48, 0.48], "expected -80.00 mV"),
    ([0.0, -0.16, 0.16, -0.48], "expected 4"),
])
def test_settling_run_that_disagrees_fails(expected, message):
    print(f"model: step run that must fail with '{message}'")
    record = step_record([0.0, -0.16, 0.16, -0.48, 0.48])
    with pytest.raises(ValueError, match=message):
        model.settling(*record, expected)


def test_settling_needs_phi1_after_the_last_window():
    print("model: step run cut before the last hold")
    time, v1, phi1, phi2, phi2d = step_record([0.0, -0.16])
    keep = time < 2.4e-6
    with pytest.raises(ValueError, match="ends before phi1 ends"):
        model.settling(time[keep], v1[keep], phi1[keep], phi2[keep], phi2d[keep], [0.0, -0.16])


def test_envelope_time_constant_known_answer():
    print("model: envelope of a damped cosine")
    time = np.arange(0, 400 * NS, 0.5 * NS)
    error = 0.1 * np.exp(-time / (25 * NS)) * np.cos(2 * np.pi * time / (60 * NS))
    assert model.envelope_time_constant(time, error, 0.1, 1e-5) == pytest.approx(25 * NS, rel=0.05)
    assert model.envelope_time_constant(time, np.zeros(time.size), 0.1, 1e-5) is None


# Flash trip points

def decide(inputs, trips):
    """Ideal comparators: 1 where the input lies above the trip."""
    return (np.asarray(inputs)[:, None] > np.asarray(trips)[None, :]).astype(int)


def search_trips(trips, rounds=3):
    search = model.TripSearch()
    staircase = search.staircase()
    search.bracket(staircase, decide(staircase, trips))
    for _ in range(rounds):
        points = search.midpoints()
        search.record(points, decide(points, trips))
    return search


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_search_finds_known_trips(sign):
    print(f"model: trip search, offsets of sign {sign:+d}")
    offsets = sign * np.array([0.03, -0.2, 0.6, -1.3, 0.0, 0.49, -0.51, 2.2, -0.07, 1.0,
                               -2.7, 0.33, 0.01, -0.9, 3.4])
    trips = (np.arange(15) - 7 + offsets) * LSB
    search = search_trips(trips)
    found, resolution = search.trips()
    assert resolution == pytest.approx(LSB / 16)
    assert np.all(np.abs(found - trips) <= LSB / 16 + 1e-12)
    assert search.beyond == {}


def test_trip_beyond_the_staircase_is_taken_at_the_end():
    print("model: comparators 0 and 14 out of reach")
    trips = (np.arange(15) - 7.0) * LSB
    trips[0] = -14 * LSB
    trips[14] = 20 * LSB
    search = search_trips(trips)
    found, _ = search.trips()
    assert search.beyond == {0: pytest.approx(-13 * LSB), 14: pytest.approx(13 * LSB)}
    assert found[0] == pytest.approx(-13 * LSB)
    assert found[14] == pytest.approx(13 * LSB)
    assert search.midpoints()[0] == 0.0
    assert np.all(np.abs(found[1:14] - trips[1:14]) <= LSB / 16 + 1e-12)


def test_comparator_that_toggles_fails():
    print("model: comparator deciding 0 1 0 on the staircase")
    search = model.TripSearch()
    staircase = search.staircase()
    states = decide(staircase, (np.arange(15) - 7.0) * LSB)
    states[20, 4] = 0
    with pytest.raises(ValueError, match="comparator 4 decides"):
        search.bracket(staircase, states)


def test_input_off_the_asked_level_fails():
    print("model: round held away from its midpoint")
    trips = (np.arange(15) - 7.0) * LSB
    search = search_trips(trips, rounds=0)
    points = search.midpoints()
    points[6] += 0.01 * LSB
    with pytest.raises(ValueError, match="strobe 6"):
        search.record(points, decide(points, trips))


def test_bubbles_are_counted():
    print("model: strobes with bubbles")
    states = decide([0.0, 0.1, 0.2], (np.arange(15) - 7.0) * LSB)
    assert model.bubbles(states) == 0
    states[1, 3] = 0
    states[2, 12] = 1
    assert model.bubbles(states) == 2


# Adder, noise, files

def test_adder_gains_known_answer():
    print("model: adder attenuation and weights")
    gains = model.adder_gains([(0.2, 0.034), (-0.2, -0.034)], [(0.035, 0.0119), (-0.035, -0.0119)],
                              [(0.03, 0.0105), (-0.03, -0.0099)])
    assert gains["alpha"] == pytest.approx(0.17)
    assert gains["weight_v1"] == pytest.approx(2.0)
    assert gains["weight_v2"] == pytest.approx(0.0204 / 0.06 / 0.17)
    with pytest.raises(ValueError, match="same input"):
        model.adder_gains([(0.2, 0.034), (0.2, 0.034)], [(1, 1), (0, 0)], [(1, 1), (0, 0)])
    with pytest.raises(ValueError, match="attenuation"):
        model.adder_gains([(0.2, -0.034), (-0.2, 0.034)], [(1, 1), (0, 0)], [(1, 1), (0, 0)])


def test_ktc_known_answer():
    print("model: kT/C of 2 pF at 70 C against the 3.0e-10 V^2 budget at OSR 32")
    assert model.ktc_variance(2e-12, 70) / 32 == pytest.approx(2.96e-10, rel=0.01)
    with pytest.raises(ValueError):
        model.ktc_variance(0.0, 27)


def full_parameters():
    values = {name: 1.0 for name in model.NAMES}
    values["window"] = 4.2e-7
    return values


def test_parameter_text_lists_every_name_once():
    print("model: parameter file text")
    text = model.parameter_text(full_parameters())
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == list(model.NAMES)
    assert "window 4.2e-07" in lines
    assert len(model.NAMES) == 19 + 15 + 15


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("alpha"), "missing: alpha"),
    (lambda values: values.update(gain=1.0), "unknown: gain"),
    (lambda values: values.update(window=math.nan), "window is not finite"),
])
def test_bad_parameters_fail(change, message):
    print(f"model: parameters that must fail with '{message}'")
    values = full_parameters()
    change(values)
    with pytest.raises(ValueError, match=message):
        model.parameter_text(values)


def test_codes_are_read(tmp_path):
    print("model: codes file")
    path = tmp_path / "codes.txt"
    path.write_text("0\n15\n7\n8\n")
    assert list(model.read_codes(path, 4)) == [0, 15, 7, 8]


@pytest.mark.parametrize("text, message", [
    ("0\n16\n7\n8\n", "line 2"),
    ("0\n-1\n7\n8\n", "line 2"),
    ("0\n1\nx\n8\n", "line 3"),
    ("0\n1\n7\n", "holds 3 codes"),
    ("", "holds 0 codes"),
])
def test_bad_codes_fail(tmp_path, text, message):
    print(f"model: codes file that must fail with '{message}'")
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        model.read_codes(path, 4)


def test_flash_sources_hold_one_level_a_cycle():
    print("model: flash input sources")
    lines = model_bench.flash_sources([(0.0, 0.0, 0.0), (0.2, 0.035, -0.03)])
    assert lines[0] == f".param tper={model_bench.FLASH_PERIOD:.9g} cycles=2"
    period = model_bench.FLASH_PERIOD
    moment = 1.25 * period
    assert lines[1] == f"Vup_s up_s 0 PWL(0 0.6 {moment:.9g} 0.6 {moment + 1e-9:.9g} 0.7)"
    assert lines[2] == f"Vun_s un_s 0 PWL(0 0.6 {moment:.9g} 0.6 {moment + 1e-9:.9g} 0.5)"
    assert lines[3].endswith(" 0.6175)")
    assert lines[6].endswith(" 0.615)")
