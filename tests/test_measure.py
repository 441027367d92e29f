# Ankora measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankora import measure  # noqa: E402

US = 1e-6
NS = 1e-9


def shaped_noise(length, sigma, seed):
    white = np.random.default_rng(seed).normal(0.0, sigma, length + 2)
    return white[2:] - 2 * white[1:-1] + white[:-2]


def tone(length, tone_bin, amplitude, phase=0.3):
    return amplitude * np.cos(2 * np.pi * tone_bin * np.arange(length) / length + phase)


def inband_shaped_power(sigma, osr):
    # Integrate sigma^2 |1 - exp(-j 2 pi f)|^4 = 16 sigma^2 sin^4(pi f) from -fb to fb
    x = np.pi / (2 * osr)
    integral = (3 * x / 8 - np.sin(2 * x) / 4 + np.sin(4 * x) / 32) / np.pi
    return 32 * sigma ** 2 * integral


def mean_noise_error_db(length, osr, tone_bin, records, amplitude=0.5, sigma=0.02):
    band = length // (2 * osr)
    noise = []
    for seed in range(records):
        codes = tone(length, tone_bin, amplitude, phase=seed) + 0.3 + shaped_noise(length, sigma, seed)
        noise.append(amplitude ** 2 / 2 / 10 ** (measure.sndr_db(codes, tone_bin, band) / 10))
    return 10 * np.log10(np.mean(noise) / inband_shaped_power(sigma, osr))


def pwl(points):
    times, values = zip(*points)
    return np.array(times), np.array(values, dtype=float)


def on_grid(grid, *waveforms):
    return [np.interp(grid, times, values) for times, values in waveforms]


def clock_points(periods, period, rise_at, fall_at, high=1.2, edge=1 * NS):
    points = [(0.0, 0.0)]
    for cycle in range(periods):
        for moment, before, after in ((rise_at, 0.0, high), (fall_at, high, 0.0)):
            centre = cycle * period + moment
            points += [(centre - edge / 2, before), (centre + edge / 2, after)]
    return points


# SNDR

def test_sndr_long_record_matches_analytic_noise():
    print("sndr: 16 records of 8192 at OSR 32 and 64")
    assert abs(mean_noise_error_db(8192, 32, 37, 16)) < 0.5
    assert abs(mean_noise_error_db(8192, 64, 17, 16)) < 0.5


def test_sndr_short_record_matches_analytic_noise():
    # A single 512-point record spreads by about 3 dB (one sigma) because only
    # a few bins near the band edge carry the shaped noise, so the mean is checked.
    print("sndr: 200 records of 512 at OSR 32")
    assert abs(mean_noise_error_db(512, 32, 2, 200)) < 1.0


@pytest.mark.parametrize("length, osr", [(256, 32), (512, 64)])
def test_sndr_record_lengths_in_use(length, osr):
    # Four in-band bins with the tone in bin 1, as tran_audio and tran_emg record.
    # The Hann window leaks about 1 dB of the shaped noise at the band edge into
    # band, so the mean lies within 1.5 dB, which still catches a factor of 2.
    print(f"sndr: 300 records of {length} at OSR {osr}, tone in bin 1")
    assert abs(mean_noise_error_db(length, osr, 1, 300)) < 1.5


def ideal_loop_codes(length, tone_bin, amplitude_lsb, phase=0.3):
    """Codes of the ideal loop: delaying integrators a1 = 1, a2 = 0.5, adder 1:2:2, 4-bit flash."""
    sample = np.arange(length)
    drive = amplitude_lsb * np.sin(2 * np.pi * tone_bin * sample / length + phase)
    thresholds = np.arange(15) - 7
    first = second = 0.0
    codes = np.empty(length, dtype=int)
    for index, u in enumerate(drive):
        codes[index] = np.count_nonzero(u + 2 * first + 2 * second > thresholds)
        first, second = first + u - (codes[index] - 7.5), second + 0.5 * first
    return codes


@pytest.mark.parametrize("length, osr", [(256, 32), (512, 64)])
def test_sndr_ideal_loop_short_windows(length, osr):
    # Cut one long record of a -6 dBFS tone (3.75 LSB) into windows of the record
    # length in use. The long record must read near the linear model of a 1 LSB
    # quantizer under (1 - z^-1)^2 shaping, and the windows' median near the long
    # record, which an edge-term error in the fit would pull down.
    print(f"sndr: ideal loop, windows of {length} at OSR {osr}")
    windows, amplitude = 64, 3.75
    codes = ideal_loop_codes(windows * length, windows, amplitude)
    whole = measure.sndr_db(codes, windows, windows * length // (2 * osr))
    parts = [measure.sndr_db(codes[start:start + length], 1, length // (2 * osr))
             for start in range(0, codes.size, length)]
    linear_db = 10 * np.log10(amplitude ** 2 / 2 / (np.pi ** 4 / (12 * 5 * osr ** 5)))
    print(f"sndr: long {whole:.1f} dB, linear model {linear_db:.1f} dB, median {np.median(parts):.1f} dB")
    assert abs(whole - linear_db) < 2.5
    assert abs(np.median(parts) - whole) < 2.5


def test_sndr_white_noise_normalisation():
    print("sndr: white noise gives sigma^2 / OSR in band")
    sigma, osr, amplitude = 0.01, 32, 0.5
    noise = []
    for seed in range(8):
        white = np.random.default_rng(100 + seed).normal(0.0, sigma, 8192)
        sndr = measure.sndr_db(tone(8192, 5, amplitude) + white, 5, 128)
        noise.append(amplitude ** 2 / 2 / 10 ** (sndr / 10))
    assert abs(10 * np.log10(np.mean(noise) / (sigma ** 2 / osr))) < 0.3


def test_sndr_follows_amplitude_and_noise_power():
    print("sndr: a factor of 2 in amplitude or noise power")
    noise = shaped_noise(512, 0.02, 3)
    reference = measure.sndr_db(tone(512, 3, 0.25) + noise, 3, 8)
    louder = measure.sndr_db(tone(512, 3, 0.5) + noise, 3, 8)
    noisier = measure.sndr_db(tone(512, 3, 0.25) + np.sqrt(2) * noise, 3, 8)
    assert louder - reference == pytest.approx(6.02, abs=0.05)
    assert noisier - reference == pytest.approx(-3.01, abs=0.05)


def test_sndr_ignores_offset():
    print("sndr: offset is not noise")
    record = tone(512, 2, 4.0) + 7.5 + shaped_noise(512, 0.3, 5)
    assert measure.sndr_db(record, 2, 8) == pytest.approx(measure.sndr_db(record - 7.5, 2, 8), abs=0.01)


def test_sndr_tone_bin_must_match():
    print("sndr: tone in the wrong bin counts as noise")
    record = tone(512, 3, 0.5) + shaped_noise(512, 0.02, 6)
    assert measure.sndr_db(record, 3, 8) > measure.sndr_db(record, 2, 8) + 40


@pytest.mark.parametrize("codes, tone_bin, band_bins", [
    (None, 1, 8),
    ([], 1, 8),
    (np.ones(32), 1, 4),
    (np.arange(100.0), 1, 4),
    (np.r_[np.arange(511.0), np.nan], 1, 8),
    (np.r_[np.arange(511.0), np.inf], 1, 8),
    (np.arange(512.0).reshape(2, 256), 1, 4),
    (np.ones(512), 1, 8),
    ("x" * 512, 1, 8),
])
def test_sndr_rejects_bad_record(codes, tone_bin, band_bins):
    with pytest.raises(ValueError):
        measure.sndr_db(codes, tone_bin, band_bins)


@pytest.mark.parametrize("tone_bin, band_bins", [(0, 8), (9, 8), (2.5, 8), (None, 8), (1, 0), (1, 256), (True, 8)])
def test_sndr_rejects_bad_bins(tone_bin, band_bins):
    with pytest.raises(ValueError):
        measure.sndr_db(tone(512, 1, 0.5) + shaped_noise(512, 0.02, 1), tone_bin, band_bins)


# Held samples and codes

def held_case():
    period = 1 * US
    clock = pwl(clock_points(10, period, 0.1 * US, 0.6 * US))

    # End phi1 at +0.1 k and phi2 at -0.1 k, with a glitch 1 ns before each falling edge
    points = [(0.0, 0.0)]
    for cycle in range(10):
        start = cycle * period
        points += [(start + 0.2 * US, 0.1 * cycle), (start + 0.6 * US - 1.5 * NS, 0.1 * cycle),
                   (start + 0.6 * US - 1.2 * NS, 9.0), (start + 0.6 * US + 20 * NS, 9.0),
                   (start + 0.7 * US, -0.1 * cycle), (start + 1.1 * US + 5 * NS, -0.1 * cycle)]
    grid = np.union1d(clock[0], pwl(points)[0])
    return grid, *on_grid(grid, clock, pwl(points))


def test_held_samples_falling_and_rising_differ():
    print("held samples: falling and rising edges")
    t, clk, v = held_case()
    falling = measure.held_samples(t, v, clk, "falling")
    rising = measure.held_samples(t, v, clk, "rising")
    assert falling == pytest.approx(0.1 * np.arange(10), abs=1e-9)
    assert rising == pytest.approx(np.r_[0.0, -0.1 * np.arange(9)], abs=1e-9)
    assert not np.allclose(falling[1:], rising[1:])


def test_held_samples_are_taken_before_the_edge():
    print("held samples: 2 ns ahead of the edge, not at it")
    t, clk, v = held_case()
    assert measure.held_samples(t, v, clk, "falling", before=0.0) == pytest.approx(np.full(10, 9.0), abs=1e-9)
    edges = measure.clock_edges(t, clk, "falling")
    assert edges == pytest.approx(np.arange(10) * US + 0.6 * US, abs=1e-12)
    assert measure.held_times(t, clk, "both") == pytest.approx(
        np.sort(np.r_[np.arange(10) * US + 0.1 * US, edges]) - 2 * NS, abs=1e-12)


def bits_case(change_after_rise=None):
    period = 1 * US
    codes = [8, 1, 2, 4, 8, 14, 7, 0, 15, 5]
    clock = pwl(clock_points(len(codes), period, 0.1 * US, 0.6 * US))
    bits = []
    for weight in range(4):
        points = [(0.0, 1.2 * ((8 >> weight) & 1))]
        for cycle, code in enumerate(codes[1:]):
            # Change DOUT 30 ns after CLK falls, or just after the next rising edge
            moment = cycle * period + (0.63 * US if change_after_rise is None else 1.1 * US + change_after_rise)
            points += [(moment, points[-1][1]), (moment + 2 * NS, 1.2 * ((code >> weight) & 1))]
        bits.append(pwl(points))
    grid = np.union1d(clock[0], np.concatenate([bit[0] for bit in bits]))
    clk, *levels = on_grid(grid, clock, *bits)
    return grid, clk, levels, codes


def test_codes_from_bits_lsb_first_at_rising_edge():
    print("codes: DOUT sampled at CLK rising, LSB first")
    t, clk, bits, codes = bits_case()
    assert list(measure.codes_from_bits(t, bits, clk)) == codes
    assert list(measure.codes_from_bits(t, bits[::-1], clk)) != codes


def test_codes_from_bits_ignore_change_after_the_edge():
    print("codes: a change 3 ns after the rising edge is not seen")
    t, clk, bits, codes = bits_case(change_after_rise=3 * NS)
    assert list(measure.codes_from_bits(t, bits, clk)) == [8, 8] + codes[1:-1]


def test_codes_from_bits_reject_mid_transition():
    print("codes: a bit crossing at the rising edge fails")
    t, clk, bits, codes = bits_case(change_after_rise=-1 * NS)
    with pytest.raises(ValueError):
        measure.codes_from_bits(t, bits, clk)


@pytest.mark.parametrize("fault", ["none", "nan", "short", "three", "flat_clock"])
def test_held_and_codes_reject_bad_input(fault):
    t, clk, bits, codes = bits_case()
    if fault == "none":
        bits = None
    elif fault == "nan":
        bits = [bit.copy() for bit in bits]
        bits[2][5] = np.nan
    elif fault == "short":
        bits = [bit[:-1] for bit in bits]
    elif fault == "three":
        bits = bits[:3]
    else:
        clk = np.zeros_like(clk)
    with pytest.raises(ValueError):
        measure.codes_from_bits(t, bits, clk)
    if fault in ("nan", "short"):
        with pytest.raises(ValueError):
            measure.held_samples(t, bits[2], clk)


def test_held_samples_reject_bad_input():
    t, clk, v = held_case()
    for args in [(None, v, clk), (t, None, clk), (t, v[:-1], clk), (t[::-1], v, clk), ([], [], [])]:
        with pytest.raises(ValueError):
            measure.held_samples(*args)
    with pytest.raises(ValueError):
        measure.held_samples(t, v, clk, edge="up")
    with pytest.raises(ValueError):
        measure.held_samples(t, v, clk, before=-1 * NS)


# Settling

def settle_case(feedthrough=0.0, step=0.16, tau=60 * NS):
    t = np.arange(0, 3 * US, 0.1 * NS)
    start = 0.5 * US
    after = np.clip(t - start, 0, None)
    v = 0.6 + np.where(t < start, 0.0, step * (1 - (1 + feedthrough) * np.exp(-after / tau)))
    return t, v, start


@pytest.mark.parametrize("step", [0.16, -0.16])
def test_settling_exponential(step):
    print(f"settling: exponential step of {step} V")
    t, v, start = settle_case(step=step)
    expected = 100 * (np.exp(-7) - np.exp(-2.4 / 0.06)) / (1 - np.exp(-2.4 / 0.06))
    error = measure.settling_error_pct(t, v, start - 10 * NS, start + 420 * NS, 2.9 * US)
    assert error == pytest.approx(expected, rel=1e-3)


def test_settling_wrong_way_feedthrough():
    print("settling: step that first moves 0.7 the wrong way")
    t, v, start = settle_case(feedthrough=0.7)
    error = measure.settling_error_pct(t, v, start - 10 * NS, start + 420 * NS, 2.9 * US)
    assert error == pytest.approx(100 * 1.7 * np.exp(-7), rel=1e-3)
    assert error > 0.1


@pytest.mark.parametrize("times", [
    (0.49 * US, 3.5 * US, 2.9 * US),
    (-1 * US, 0.92 * US, 2.9 * US),
    (0.49 * US, 0.92 * US, 3.1 * US),
    (0.92 * US, 0.49 * US, 2.9 * US),
    (0.49 * US, 0.92 * US, float("nan")),
    (None, 0.92 * US, 2.9 * US),
])
def test_settling_rejects_bad_times(times):
    t, v, start = settle_case()
    with pytest.raises(ValueError):
        measure.settling_error_pct(t, v, *times)


def test_settling_rejects_zero_step_and_bad_waveform():
    t, v, start = settle_case(step=0.0)
    with pytest.raises(ValueError):
        measure.settling_error_pct(t, v, 0.49 * US, 0.92 * US, 2.9 * US)
    t, v, start = settle_case()
    for args in [(t, v[:-1]), (t, np.where(t > US, np.nan, v)), (t, None), ([], [])]:
        with pytest.raises(ValueError):
            measure.settling_error_pct(*args, 0.49 * US, 0.92 * US, 2.9 * US)


# Wake

def wake_case(bias_tau=2 * US, release=25 * US, end=130 * US, bumps=()):
    # Raise EN at 5 us, end phases every 0.5 us, 2 ns ahead of the clock edges
    edges = [5 * US - 0.5 * NS, 5 * US + 0.5 * NS, release - 0.5 * NS, release + 0.5 * NS]
    t = np.union1d(np.arange(0, end, 10 * NS), edges)
    en = np.interp(t, edges[:2], [0.0, 1.2])
    ibias = 1e-6 * (1 - np.exp(-np.clip(t - 5 * US, 0, None) / bias_tau))
    reset = np.interp(t, edges[2:], [1.2, 0.0])
    modes = [np.full(t.size, 0.6), np.full(t.size, 0.6)]
    for index, start, stop, size in bumps:
        modes[index] = modes[index] + np.where((t >= start) & (t < stop), size, 0.0)
    phase_ends = np.arange(0.25 * US, end, 0.5 * US) - 2 * NS
    return t, en, ibias, modes, 0.6, reset, phase_ends


def test_wake_reports_late_common_mode_excursion():
    print("wake: late excursion on the second integrator")
    case = wake_case(bumps=[(1, 45.1 * US, 45.6 * US, 0.03), (0, 35.1 * US, 36.1 * US, -0.025),
                            (0, 60.0 * US, 70.0 * US, 0.015), (1, 10.0 * US, 20.0 * US, 0.3)])
    terms = measure.wake_components(*case)
    assert terms["cm_us"] == pytest.approx(45.248 - 5, abs=1e-6)
    assert terms["wake_us"] == pytest.approx(45.248 - 5, abs=1e-6)
    assert terms["release_us"] == pytest.approx(20, abs=0.01)
    assert terms["bias_us"] == pytest.approx(2 * np.log(100), abs=0.01)
    assert measure.wake_us(*case) == terms["wake_us"]


def test_wake_first_integrator_excursion_counts():
    print("wake: excursion below VCM on the first integrator")
    case = wake_case(bumps=[(0, 40.1 * US, 41.1 * US, -0.025), (1, 33.0 * US, 34.0 * US, 0.05)])
    assert measure.wake_us(*case) == pytest.approx(40.748 - 5, abs=1e-6)


def test_wake_release_latest():
    print("wake: reset release is latest")
    case = wake_case(bumps=[(0, 10.0 * US, 20.0 * US, 0.2)])
    terms = measure.wake_components(*case)
    assert terms["cm_us"] is None
    assert terms["wake_us"] == pytest.approx(20, abs=0.01)


def test_wake_bias_latest():
    print("wake: bias settling is latest")
    case = wake_case(bias_tau=6 * US, release=15 * US, bumps=[(0, 20.1 * US, 21.1 * US, 0.05)])
    terms = measure.wake_components(*case)
    assert terms["cm_us"] == pytest.approx(20.748 - 5, abs=1e-6)
    assert terms["wake_us"] == pytest.approx(6 * np.log(100), abs=0.01)
    assert terms["wake_us"] == terms["bias_us"]


def test_wake_tolerance_and_window_are_applied():
    print("wake: 1 % bias tolerance and 20 mV window")
    case = wake_case(bumps=[(0, 40.1 * US, 41.1 * US, 0.019)])
    assert measure.wake_us(*case) == pytest.approx(20, abs=0.01)
    assert measure.wake_us(*case, window=0.018) == pytest.approx(40.748 - 5, abs=1e-6)
    assert measure.wake_components(*case, tol=0.1)["bias_us"] == pytest.approx(2 * np.log(10), abs=0.01)


def test_wake_record_too_short_fails():
    print("wake: record ending before release plus 100 us fails")
    with pytest.raises(ValueError):
        measure.wake_us(*wake_case(release=25 * US, end=124 * US))


def test_wake_without_release_fails():
    t, en, ibias, modes, vcm, reset, phase_ends = wake_case()
    for bad_reset in (np.full(t.size, 1.2), np.where(t < 2 * US, 1.2, 0.0)):
        with pytest.raises(ValueError):
            measure.wake_us(t, en, ibias, modes, vcm, bad_reset, phase_ends)
    with pytest.raises(ValueError):
        measure.wake_us(t, en, ibias, modes, vcm, np.where(t < 60 * US, reset, 1.2), phase_ends)


def test_wake_rejects_bad_input():
    t, en, ibias, modes, vcm, reset, phase_ends = wake_case()
    cases = [
        (t, np.full(t.size, 1.2), ibias, modes, vcm, reset, phase_ends),
        (t, en, 1e-6 * t / t[-1], modes, vcm, reset, phase_ends),
        (t, en, np.zeros(t.size), modes, vcm, reset, phase_ends),
        (t, en, np.full(t.size, 1e-6), modes, vcm, reset, phase_ends),
        (t, en, ibias, [], vcm, reset, phase_ends),
        (t, en, ibias, None, vcm, reset, phase_ends),
        (t, en, ibias, [modes[0][:-1]], vcm, reset, phase_ends),
        (t, en, ibias, modes, float("nan"), reset, phase_ends),
        (t, en, ibias, modes, vcm, reset, []),
        (t, en, ibias, modes, vcm, reset, np.array([1 * US])),
        (t, en[:-1], ibias, modes, vcm, reset, phase_ends),
        (t, en, np.where(t > 50 * US, np.nan, ibias), modes, vcm, reset, phase_ends),
    ]
    for args in cases:
        with pytest.raises(ValueError):
            measure.wake_us(*args)


# Sleep current and peak

def test_sleep_opposite_currents_add():
    print("sleep: opposite pin currents add")
    t = np.linspace(0, 10 * US, 101)
    currents = {"i_vdd": np.full(t.size, 100e-9), "i_refp": np.full(t.size, -100e-9)}
    assert measure.sleep_current_na(currents, t, 2 * US, 8 * US) == pytest.approx(200, rel=1e-9)


def test_sleep_unequal_pins_in_both_orders():
    print("sleep: unequal pins in both orders")
    t = np.linspace(0, 10 * US, 101)
    first, second = np.full(t.size, 30e-9), np.full(t.size, -170e-9)
    for currents in ({"i_vdd": first, "i_vcm": second}, {"i_vcm": second, "i_vdd": first},
                     {"i_vdd": second, "i_vcm": first}):
        assert measure.sleep_current_na(currents, t, 1 * US, 9 * US) == pytest.approx(200, rel=1e-9)


def test_sleep_mean_is_over_time_inside_window():
    print("sleep: time-weighted mean inside the window")
    t = np.r_[np.linspace(0, 5 * US, 501), np.linspace(5.1 * US, 10 * US, 10)]
    current = np.where(t < 5 * US, 100e-9, 300e-9)
    current[t < 2 * US] = 5e-6
    assert measure.sleep_current_na({"i_vdd": current}, t, 3 * US, 7 * US) == pytest.approx(200.25, rel=1e-9)


def test_sleep_rejects_bad_input():
    t = np.linspace(0, 10 * US, 101)
    good = np.full(t.size, 1e-9)
    cases = [({}, t, 1 * US, 2 * US), (None, t, 1 * US, 2 * US),
             ({"i_vdd": good}, t, -1 * US, 2 * US), ({"i_vdd": good}, t, 1 * US, 11 * US),
             ({"i_vdd": good}, t, 2 * US, 1 * US), ({"i_vdd": good[:-1]}, t, 1 * US, 2 * US),
             ({"i_vdd": np.where(t > 5 * US, np.inf, good)}, t, 1 * US, 2 * US),
             ({"i_vdd": None}, t, 1 * US, 2 * US), ({"i_vdd": good}, None, 1 * US, 2 * US)]
    for args in cases:
        with pytest.raises(ValueError):
            measure.sleep_current_na(*args)


def test_peak_abs_sign_independent():
    print("peak: magnitude of either sign")
    assert measure.peak_abs([0.02, -0.083, 0.05]) == pytest.approx(0.083)
    assert measure.peak_abs([-0.02, 0.083, -0.05]) == pytest.approx(0.083)
    assert measure.peak_abs([0.083, -0.02]) == pytest.approx(0.083)
    for bad in (None, [], [0.1, np.nan], [[0.1, 0.2]]):
        with pytest.raises(ValueError):
            measure.peak_abs(bad)


# Command line

def write_wrdata(path, columns, garble=None):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in rows]
    if garble is not None:
        index, text = garble
        lines[index] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(*args):
    result = subprocess.run([sys.executable, "-m", "ankora.post", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result, figures


def tran_columns():
    # Release the reset at 3.7 us, so rising edges count from 4.05 us and 2 are skipped
    period, total, first, cycles = 1 * US, 72, 6, 64
    record = np.clip(np.round(7.5 + 6 * np.cos(2 * np.pi * np.arange(cycles) / cycles + 0.4)
                              + 40 * shaped_noise(cycles, 0.02, 9)), 0, 15).astype(int)
    codes = np.r_[np.full(first, 15), record, np.zeros(total - first - cycles, dtype=int)]
    held_first = np.r_[np.full(first, 0.4), 0.05 * np.sin(np.arange(cycles)), np.full(2, 0.4)]
    held_first[first + 17] = -0.083
    held_second = 0.004 + 0.002 * (-1) ** np.arange(total)
    clock = pwl(clock_points(total, period, 0.05 * US, 0.55 * US))

    # Hold each value through phi1, move in phi2 and settle before CLK rises
    bits = [[(0.0, 1.2 * ((codes[0] >> weight) & 1))] for weight in range(4)]
    first_points, second_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle in range(total):
        start = cycle * period
        for weight in range(4 if cycle else 0):
            bits[weight] += [(start - 0.42 * US, bits[weight][-1][1]),
                             (start - 0.418 * US, 1.2 * ((codes[cycle] >> weight) & 1))]
        first_points += [(start + 0.1 * US, held_first[cycle]), (start + 0.55 * US, held_first[cycle]),
                         (start + 0.6 * US, 0.19), (start + 0.9 * US, -0.12), (start + 1.04 * US, -0.12)]
        second_points += [(start + 0.1 * US, held_second[cycle]), (start + 0.55 * US, held_second[cycle]),
                          (start + 0.6 * US, -0.03), (start + 1.04 * US, -0.03)]
    bits = [pwl(points) for points in bits]
    reset = pwl([(0, 1.2), (3.7 * US - 0.5 * NS, 1.2), (3.7 * US + 0.5 * NS, 0.0), (total * US, 0.0)])
    waveforms = [clock, *bits, pwl(first_points), pwl(second_points), reset]
    grid = np.union1d(np.concatenate([times for times, _ in waveforms]), [total * period])
    grid = grid[grid >= 0]
    values = on_grid(grid, *waveforms)
    names = ["v(clk)", "dout0", "dout1", "dout2", "dout3", "v1", "v2", "rst"]
    return {"time": grid, **dict(zip(names, values))}, record, held_second[first:first + cycles]


RUSAGE = """Total iterations = 40123
Transient iterations = 40120
Transient timepoints = 7291
Accepted timepoints = 7200
Rejected timepoints = 91
Total analysis time (seconds) = 37.1
Transient analysis time = 36
Transient iterations for the last time point = 3
AC analysis time = 0
"""


def write_rusage(path, text=RUSAGE):
    path.write_text(text)
    return path


def test_post_tran(tmp_path):
    print("post tran: synthetic record")
    columns, record, held_second = tran_columns()
    data = write_wrdata(tmp_path / "tran.txt", columns)
    rusage = write_rusage(tmp_path / "rusage.txt")
    result, figures = run_post("tran", "--mode", "audio", "--cycles", 64, "--tone-bin", 1,
                               "--skip-cycles", 2, "--rusage", rusage, "--data", data)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"sndr_db", "v1_peak_mv", "v2_mean_mv", "cycles", "cpu_s_per_cycle",
                            "timepoints_per_cycle", "iterations_per_cycle"}

    # The record spans 72 clock cycles of 1 us
    assert figures["cpu_s_per_cycle"] == pytest.approx(36 / 72, rel=1e-3)
    assert figures["timepoints_per_cycle"] == pytest.approx(100, rel=1e-3)
    assert figures["iterations_per_cycle"] == pytest.approx(40120 / 72, rel=1e-3)
    assert figures["sndr_db"] == pytest.approx(measure.sndr_db(record, 1, 1), abs=1e-3)
    assert figures["v1_peak_mv"] == pytest.approx(83, abs=1e-3)
    assert figures["v2_mean_mv"] == pytest.approx(1e3 * np.mean(held_second), abs=1e-4)
    assert "cycles = 64" in result.stdout.splitlines()
    assert all(" = " in line or "=" not in line for line in result.stdout.splitlines())

    result, figures = run_post("tran", "--mode", "audio", "--cycles", 64, "--tone-bin", 1,
                               "--skip-cycles", 3, "--rusage", rusage, "--data", data)
    assert result.returncode == 0 and figures["v1_peak_mv"] > 300


@pytest.mark.parametrize("fault", ["missing", "no_time", "no_points", "no_iterations", "garbled", "zero"])
def test_post_tran_rejects_bad_rusage(tmp_path, fault):
    print(f"post tran: {fault} rusage fails")
    columns, record, held_second = tran_columns()
    data = write_wrdata(tmp_path / "tran.txt", columns)
    text = {"missing": None,
            "no_time": RUSAGE.replace("Transient analysis time", "Transient analysis"),
            "no_points": RUSAGE.replace("Accepted timepoints = 7200\n", ""),
            "no_iterations": RUSAGE.replace("Transient iterations = 40120\n", ""),
            "garbled": RUSAGE.replace("= 36", "= 3x6"),
            "zero": RUSAGE.replace("= 36", "= 0")}[fault]
    rusage = tmp_path / "rusage.txt"
    if text is not None:
        write_rusage(rusage, text)
    result, figures = run_post("tran", "--mode", "audio", "--cycles", 64, "--tone-bin", 1,
                               "--skip-cycles", 2, "--rusage", rusage, "--data", data)
    assert result.returncode != 0 and "error" in result.stderr and not figures


@pytest.mark.parametrize("options", [
    ["--mode", "audio", "--cycles", 128, "--tone-bin", 1, "--skip-cycles", 2],
    ["--mode", "audio", "--cycles", 64, "--tone-bin", 1, "--skip-cycles", 6],
    ["--mode", "emg", "--cycles", 64, "--tone-bin", 1, "--skip-cycles", 2],
    ["--mode", "audio", "--cycles", 64, "--tone-bin", 2, "--skip-cycles", 2],
])
def test_post_tran_rejects_short_record_and_bad_options(tmp_path, options):
    columns, record, held_second = tran_columns()
    data = write_wrdata(tmp_path / "tran.txt", columns)
    rusage = write_rusage(tmp_path / "rusage.txt")
    result, figures = run_post("tran", *options, "--rusage", rusage, "--data", data)
    assert result.returncode != 0 and result.stderr and not figures


@pytest.mark.parametrize("fault", ["missing", "garbled", "nan", "short_row", "empty"])
def test_post_rejects_bad_file(tmp_path, fault):
    print(f"post: {fault} input fails")
    columns, record, held_second = tran_columns()
    garble = None
    if fault == "missing":
        del columns["rst"]
    elif fault == "garbled":
        garble = (200, " 1.00000000e-07  1.2000e+00 x.5 0 0 0 0 0 0")
    elif fault == "nan":
        garble = (200, " 1.00000000e-07" + " nan" * 8)
    elif fault == "short_row":
        garble = (200, " 1.00000000e-07  1.2")
    data = write_wrdata(tmp_path / "tran.txt", columns, garble)
    if fault == "empty":
        data.write_text("")
    rusage = write_rusage(tmp_path / "rusage.txt")
    result, figures = run_post("tran", "--mode", "audio", "--cycles", 64, "--tone-bin", 1,
                               "--skip-cycles", 2, "--rusage", rusage, "--data", data)
    assert result.returncode != 0
    assert "error" in result.stderr and not figures
    if fault == "missing":
        assert "rst" in result.stderr


def test_read_wrdata_checks_every_value(tmp_path):
    from ankora.post import read_wrdata
    columns = {"time": np.arange(4.0), "spare": np.ones(4)}
    names, data = read_wrdata(write_wrdata(tmp_path / "good.txt", columns))
    assert names == ["time", "spare"] and data.shape == (4, 2)
    for line in (" 1.0 inf", " 1.0 -nan", " 1.0 1,5", " 1.0"):
        with pytest.raises(ValueError):
            read_wrdata(write_wrdata(tmp_path / "bad.txt", columns, garble=(2, line)))
    columns = {"index": np.arange(4.0), "spare": np.ones(4)}
    with pytest.raises(ValueError):
        read_wrdata(write_wrdata(tmp_path / "bad.txt", columns))


def test_post_missing_file_fails(tmp_path):
    result, figures = run_post("sleep", "--from-us", 1, "--to-us", 2, "--data", tmp_path / "none.txt")
    assert result.returncode != 0 and result.stderr and not figures


LSB = 0.08


def loop_columns(grid, release, inputs, codes=None, gain=1.0, periods=130, period=1 * US,
                 fall_at=0.75 * US, start=0.01, second=0.02):
    """Ideal first-integrator waveforms on a clock that falls at fall_at in each period.

    v1 is held from the end of phi2 to CLK falling, the input is sampled at CLK falling, and
    DOUT changes a tenth of a period after CLK falls, and every change lies far from the
    sampling instants, so a coarse grid holds them exactly. Without codes, a first-order
    quantizer of u + v1 picks them, which keeps v1 bounded. Returns the columns and held v1.
    """
    falls = np.arange(periods) * period + fall_at
    active = falls[falls > release]
    held, chosen = [start], []
    for index in range(active.size):
        level = inputs[index] if np.ndim(inputs) else inputs
        code = (codes[index % len(codes)] if codes is not None
                else int(np.clip(np.floor((level + held[-1]) / LSB + 8), 0, 15)))
        chosen.append(code)
        held.append(held[-1] + gain * (level - (code - 7.5) * LSB))
    edge = 0.5 * NS
    v1_points, u_points, bit_points = [(0.0, start)], [(0.0, 0.0)], [[(0.0, (8 >> bit) & 1)] for bit in range(4)]
    for index, moment in enumerate(active):
        change = moment + 0.25 * period
        level = inputs[index] if np.ndim(inputs) else inputs
        u_points += [(moment - 0.5 * period, u_points[-1][1]), (moment - 0.5 * period + 2 * edge, level)]
        v1_points += [(change - edge, held[index]), (change + edge, held[index + 1])]
        for bit in range(4):
            value = (chosen[index] >> bit) & 1
            bit_points[bit] += [(moment + 0.1 * period - edge, bit_points[bit][-1][1]),
                                (moment + 0.1 * period + edge, value)]
    stop = periods * period
    waves = [pwl(v1_points + [(stop, held[-1])]), pwl(u_points + [(stop, u_points[-1][1])])]
    waves += [pwl(points + [(stop, points[-1][1])]) for points in bit_points]
    values = on_grid(grid, *waves)
    columns = {"u": values[1], "v1": values[0], "v2": np.full(grid.size, second)}
    columns.update({f"dout{bit}": 1.2 * values[2 + bit] for bit in range(4)})
    return columns, np.array(held)


def test_post_wake(tmp_path):
    print("post wake: late excursion")
    clock = pwl(clock_points(130, 1 * US, 0.25 * US, 0.75 * US))
    bump = pwl([(0, 0.6), (45.1 * US, 0.6), (45.1 * US + NS, 0.63), (45.6 * US, 0.63),
                (45.6 * US + NS, 0.6), (130 * US, 0.6)])
    grid = np.union1d(np.union1d(clock[0], bump[0]), np.arange(0, 130 * US, 50 * NS))
    grid = np.union1d(grid, [5 * US - 0.5 * NS, 5 * US + 0.5 * NS, 25 * US - 0.5 * NS, 25 * US + 0.5 * NS])
    clk, v1cm = on_grid(grid, clock, bump)
    en = np.interp(grid, [5 * US - 0.5 * NS, 5 * US + 0.5 * NS], [0, 1.2])
    rst = np.interp(grid, [25 * US - 0.5 * NS, 25 * US + 0.5 * NS], [1.2, 0])
    ibias = 1e-6 * (1 - np.exp(-np.clip(grid - 5 * US, 0, None) / (2 * US)))
    loop, held = loop_columns(grid, 25 * US, 0.1)
    columns = {"time": grid, "en": en, "ibias": ibias, "v1cm": v1cm, "v2cm": np.full(grid.size, 0.6),
               "clk": clk, "rst": rst, **loop}
    data = write_wrdata(tmp_path / "wake.txt", columns)
    rusage = write_rusage(tmp_path / "rusage.txt")
    tail = ["--lsb", LSB, "--rusage", rusage, "--data", data]
    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 100, *tail)
    assert result.returncode == 0, result.stderr
    assert figures["wake_us"] == pytest.approx(40.248, abs=1e-4)
    assert figures["cm_us"] == pytest.approx(40.248, abs=1e-4)
    assert figures["release_us"] == pytest.approx(20, abs=1e-4)
    assert figures["bias_us"] == pytest.approx(2 * np.log(100), abs=0.01)
    assert figures["replay_error_lsb"] < 1e-6
    assert figures["v1_peak_lsb"] == pytest.approx(np.max(np.abs(held[:101])) / LSB, rel=1e-6)
    assert 0.2 < figures["v1_peak_lsb"] < 2
    assert figures["v2_peak_lsb"] == pytest.approx(0.25, rel=1e-6)
    assert figures["cpu_s_per_cycle"] == pytest.approx(36 / 130, rel=1e-3)
    assert figures["iterations_per_cycle"] == pytest.approx(40120 / 130, rel=1e-3)

    # The excursion ends 20.6 cycles after the release, so a 32-cycle window
    # sees it and a 16-cycle window does not.
    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 32, *tail)
    assert result.returncode == 0 and figures["cm_us"] == pytest.approx(40.248, abs=1e-4)
    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 16, *tail)
    assert result.returncode == 0 and "cm_us" not in figures
    assert figures["wake_us"] == pytest.approx(20, abs=1e-4)
    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 0, *tail)
    assert result.returncode != 0 and not figures

    columns["v1cm"] = np.full(grid.size, 0.6)
    write_wrdata(data, columns)
    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 100, *tail)
    assert result.returncode == 0 and "cm_us" not in figures
    assert figures["wake_us"] == pytest.approx(20, abs=1e-4)

    result, figures = run_post("wake", "--vcm", 0.6, "--after-cycles", 110, *tail)
    assert result.returncode != 0 and not figures


def loop_wake_case(tmp_path, name, **loop):
    clock = pwl(clock_points(130, 1 * US, 0.25 * US, 0.75 * US))
    grid = np.union1d(clock[0], np.arange(0, 130 * US, 50 * NS))
    (clk,) = on_grid(grid, clock)
    en = np.interp(grid, [5 * US - 0.5 * NS, 5 * US + 0.5 * NS], [0, 1.2])
    rst = np.interp(grid, [25 * US - 0.5 * NS, 25 * US + 0.5 * NS], [1.2, 0])
    ibias = 1e-6 * (1 - np.exp(-np.clip(grid - 5 * US, 0, None) / (2 * US)))
    columns = {"time": grid, "en": en, "ibias": ibias, "v1cm": np.full(grid.size, 0.6),
               "v2cm": np.full(grid.size, 0.6), "clk": clk, "rst": rst,
               **loop_columns(grid, 25 * US, **loop)[0]}
    return columns, write_wrdata(tmp_path / f"{name}.txt", columns)


def run_wake_post(tmp_path, data, lsb=LSB):
    rusage = write_rusage(tmp_path / "rusage.txt")
    return run_post("wake", "--vcm", 0.6, "--after-cycles", 32, "--lsb", lsb, "--rusage", rusage,
                    "--data", data)


def test_post_wake_replay_known_errors(tmp_path):
    print("post wake: replay of a short integrator, a late code, a sign and a wrong LSB")

    # A 0.9 integrator gain leaves 32 x 0.1 x (0.1 - 0.04) V, 2.4 LSB, after 32 cycles
    columns, data = loop_wake_case(tmp_path, "gain", inputs=0.1, codes=[8], gain=0.9)
    result, figures = run_wake_post(tmp_path, data)
    assert result.returncode == 0, result.stderr
    assert figures["replay_error_lsb"] == pytest.approx(2.4, rel=1e-4)

    # Codes 7 and 8 in turn keep v1 between two levels, and a code read one cycle late
    # would leave an error of 1 LSB
    columns, data = loop_wake_case(tmp_path, "alternate", inputs=0.0, codes=[7, 8])
    result, figures = run_wake_post(tmp_path, data)
    assert result.returncode == 0, result.stderr
    assert figures["replay_error_lsb"] < 1e-6
    assert figures["v1_peak_lsb"] == pytest.approx((0.01 + 0.04) / LSB, rel=1e-6)

    # An integrator of the wrong sign steps by -0.5 LSB where +0.5 is replayed, 1 LSB apart,
    # and a doubled LSB is seen as well
    columns["v1"] = -columns["v1"]
    result, figures = run_wake_post(tmp_path, write_wrdata(tmp_path / "sign.txt", columns))
    assert result.returncode == 0 and figures["replay_error_lsb"] == pytest.approx(1, rel=1e-4)
    columns, data = loop_wake_case(tmp_path, "constant", inputs=0.1, codes=[8])
    result, figures = run_wake_post(tmp_path, data)
    assert result.returncode == 0 and figures["replay_error_lsb"] < 1e-6
    result, figures = run_wake_post(tmp_path, data, lsb=2 * LSB)
    assert result.returncode == 0 and figures["replay_error_lsb"] == pytest.approx(8, rel=1e-4)


@pytest.mark.parametrize("column", ["u", "v1", "v2", "dout3"])
def test_post_wake_missing_loop_column_fails(tmp_path, column):
    print(f"post wake: no {column} column fails")
    columns, data = loop_wake_case(tmp_path, "full", inputs=0.1)
    del columns[column]
    result, figures = run_wake_post(tmp_path, write_wrdata(tmp_path / "missing.txt", columns))
    assert result.returncode != 0 and "error" in result.stderr and not figures


def test_replay_error_lsb_checks_its_input():
    print("replay: lengths, codes and LSB are checked")
    held = [0.0, 0.06, 0.12]
    assert measure.replay_error_lsb(held, [0.1, 0.1], np.array([8, 8])) == pytest.approx([0, 0, 0])
    for args in (([0.0, 0.06], [0.1, 0.1], np.array([8, 8])),
                 (held, [0.1, 0.1], np.array([8, 16])),
                 (held, [0.1, 0.1], np.array([8.0, 8.0])),
                 (held, [0.1, np.nan], np.array([8, 8])),
                 (held, [0.1, 0.1], None)):
        with pytest.raises(ValueError):
            measure.replay_error_lsb(*args)
    with pytest.raises(ValueError):
        measure.replay_error_lsb(held, [0.1, 0.1], np.array([8, 8]), lsb=0)


def test_post_sleep_and_settle(tmp_path):
    print("post sleep and settle")
    t = np.linspace(0, 10 * US, 201)
    columns = {"time": t, "i_vdd": np.full(t.size, 120e-9), "i_refp": np.full(t.size, -30e-9),
               "i_refn": np.full(t.size, 20e-9), "i_vcm": np.full(t.size, -10e-9)}
    data = write_wrdata(tmp_path / "sleep.txt", columns)
    result, figures = run_post("sleep", "--from-us", 2, "--to-us", 8, "--data", data)
    assert result.returncode == 0, result.stderr
    assert figures == {"idd_na": pytest.approx(180, rel=1e-6)}
    result, figures = run_post("sleep", "--from-us", 2, "--to-us", 12, "--data", data)
    assert result.returncode != 0 and not figures

    t, v, start = settle_case(feedthrough=0.7)
    data = write_wrdata(tmp_path / "settle.txt", {"time": t[::10], "v1": v[::10]})
    late = ["--window", start - 10 * NS, start + 420 * NS, 2.9 * US]
    early = ["--window", start - 10 * NS, start + 300 * NS, 2.9 * US]
    expected = 100 * 1.7 * np.exp(-300 / 60)
    for windows in (late + early, early + late):
        result, figures = run_post("settle", *windows, "--data", data)
        assert result.returncode == 0, result.stderr
        assert figures["error_pct"] == pytest.approx(expected, rel=1e-3)
    result, figures = run_post("settle", *late, "--data", data)
    assert figures["error_pct"] == pytest.approx(100 * 1.7 * np.exp(-7), rel=1e-3)
    result, figures = run_post("settle", "--window", start, start + 420 * NS, "--data", data)
    assert result.returncode != 0 and not figures


def test_post_power(tmp_path):
    print("post power: mean over whole cycles after the reset release")
    t = np.linspace(0, 20 * US, 401)
    columns = {"time": t, "clk": np.where(np.mod(t, 1 * US) < 0.5 * US - 1e-12, 1.2, 0.0),
               "rst": np.where(t <= 3.5 * US + 1e-12, 1.2, 0.0),
               "p_vdd": np.where(t < 5 * US, 100e-6, 30e-6), "p_refp": np.full(t.size, -2e-6),
               "p_refn": np.full(t.size, 1e-6), "p_vcm": np.full(t.size, 0.5e-6)}
    data = write_wrdata(tmp_path / "power.txt", columns)
    rusage = write_rusage(tmp_path / "rusage.txt")
    result, figures = run_post("power", "--skip-cycles", 2, "--cycles", 8, "--rusage", rusage, "--data", data)
    assert result.returncode == 0, result.stderr
    assert figures["power_uw"] == pytest.approx(33.5, rel=1e-6)
    assert figures["cpu_s_per_cycle"] == pytest.approx(36 / 20, rel=1e-2)

    # Check that the skipped cycles keep the wake out of the window
    result, figures = run_post("power", "--skip-cycles", 0, "--cycles", 8, "--rusage", rusage, "--data", data)
    assert result.returncode == 0, result.stderr
    assert figures["power_uw"] > 35

    # Check a window past the record, a reset inside the window and a missing pin
    result, figures = run_post("power", "--skip-cycles", 2, "--cycles", 20, "--rusage", rusage, "--data", data)
    assert result.returncode != 0 and not figures
    again = dict(columns, rst=np.where((t <= 3.5 * US + 1e-12) | (t >= 9 * US), 1.2, 0.0))
    data = write_wrdata(tmp_path / "again.txt", again)
    result, figures = run_post("power", "--skip-cycles", 2, "--cycles", 8, "--rusage", rusage, "--data", data)
    assert result.returncode != 0 and not figures
    missing = {name: values for name, values in columns.items() if name != "p_vcm"}
    data = write_wrdata(tmp_path / "missing.txt", missing)
    result, figures = run_post("power", "--skip-cycles", 2, "--cycles", 8, "--rusage", rusage, "--data", data)
    assert result.returncode != 0 and not figures


def test_post_start(tmp_path):
    print("post start: supply ramp with EN tied high")
    clock = pwl(clock_points(130, 1 * US, 0.25 * US, 0.75 * US))
    grid = np.union1d(clock[0], np.arange(0, 130 * US, 50 * NS))
    grid = np.union1d(grid, [25 * US - 0.5 * NS, 25 * US + 0.5 * NS])
    (clk,) = on_grid(grid, clock)
    vdd = np.interp(grid, [0, 10 * US], [0, 1.2])
    rst = np.interp(grid, [25 * US - 0.5 * NS, 25 * US + 0.5 * NS], [1.2, 0])
    ibias = 1e-6 * (1 - np.exp(-np.clip(grid - 4 * US, 0, None) / (2 * US)))
    loop, held = loop_columns(grid, 25 * US, 0.0, codes=[7, 8], gain=0.99)
    columns = {"time": grid, "vdd": vdd, "ibias": ibias, "v1cm": np.full(grid.size, 0.6),
               "v2cm": np.full(grid.size, 0.6), "clk": clk, "rst": rst, **loop}
    data = write_wrdata(tmp_path / "start.txt", columns)
    rusage = write_rusage(tmp_path / "rusage.txt")
    tail = ["--lsb", LSB, "--rusage", rusage, "--data", data]
    result, figures = run_post("start", "--vcm", 0.6, "--after-cycles", 100, *tail)
    assert result.returncode == 0, result.stderr
    assert figures["ramp_midpoint_us"] == pytest.approx(5, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(25, abs=1e-3)

    # A 0.99 gain on steps of +0.5 and -0.5 LSB in turn leaves 0.005 LSB, reached at the
    # first, third and every odd cycle
    assert figures["replay_error_lsb"] == pytest.approx(0.005, rel=1e-3)
    del columns["vdd"]
    write_wrdata(data, columns)
    result, figures = run_post("start", "--vcm", 0.6, "--after-cycles", 100, *tail)
    assert result.returncode != 0 and not figures
