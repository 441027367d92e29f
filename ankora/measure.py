# Ankora waveform measurements

import numbers

import numpy as np


def _array(name, values, min_length=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < min_length:
        raise ValueError(f"{name} has {array.size} points, needs at least {min_length}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value (NaN or inf)")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _integer(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def _time(t):
    time = _array("t", t, min_length=2)
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not monotonic")
    if time[-1] <= time[0]:
        raise ValueError("t spans no time")
    return time


def _waveform(name, values, time):
    array = _array(name, values)
    if array.size != time.size:
        raise ValueError(f"{name} has {array.size} points but t has {time.size}")
    return array


def _midway(name, values):
    low, high = float(np.min(values)), float(np.max(values))
    if high <= low:
        raise ValueError(f"{name} never changes, so it has no edges")
    return 0.5 * (low + high)


def _crossings(time, values, level, direction):
    before, after = values[:-1], values[1:]
    if direction == "rising":
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def sndr_db(codes, tone_bin, band_bins):
    """SNDR in dB of a coherent record with the tone at tone_bin cycles per record."""
    record = _array("codes", codes)
    length = record.size
    if length < 64 or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two of at least 64")
    band_bins = _integer("band_bins", band_bins)
    tone_bin = _integer("tone_bin", tone_bin)
    if not 1 <= band_bins < length // 2:
        raise ValueError(f"band_bins {band_bins} outside 1..{length // 2 - 1}")
    if not 1 <= tone_bin <= band_bins:
        raise ValueError(f"tone_bin {tone_bin} outside 1..{band_bins}")
    if np.ptp(record) == 0:
        raise ValueError("codes are constant, so the record holds no tone")

    # Fit tone and offset
    # Weight the fit by the window, because an unweighted fit picks up the
    # record-edge terms of the shaped noise (out-of-band noise over N), which
    # would land in band and overstate the noise by 10 to 20 dB at N = 512.
    sample = np.arange(length)
    phase = 2 * np.pi * tone_bin * sample / length
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(length)))
    window = 0.5 - 0.5 * np.cos(2 * np.pi * sample / length)
    coefficients = np.linalg.lstsq(basis * window[:, None], record * window, rcond=None)[0]
    signal = 0.5 * (coefficients[0] ** 2 + coefficients[1] ** 2)
    residual = record - basis @ coefficients

    # Sum in-band residual power
    # Bins 1 to band_bins - 1 count twice (both signs of frequency). Bin 0 is its
    # own image and counts once, and the band-edge bin counts once, half of its
    # one-sided power, because the band ends at its centre.
    spectrum = np.abs(np.fft.fft(residual * window)) ** 2 / (length * np.sum(window ** 2))
    noise = spectrum[0] + 2 * np.sum(spectrum[1:band_bins]) + spectrum[band_bins]
    if signal <= 0 or noise <= 0:
        raise ValueError("record gives no tone or no in-band noise")
    return float(10 * np.log10(signal / noise))


def clock_edges(t, clk, edge="rising", name="clk"):
    """Times at which a signal crosses midway between its minimum and maximum."""
    time = _time(t)
    clock = _waveform(name, clk, time)
    if edge not in ("rising", "falling", "both"):
        raise ValueError(f"edge must be rising, falling or both, got {edge!r}")
    level = _midway(name, clock)
    if edge == "both":
        edges = np.sort(np.concatenate((_crossings(time, clock, level, "rising"),
                                        _crossings(time, clock, level, "falling"))))
    else:
        edges = _crossings(time, clock, level, edge)
    if edges.size == 0:
        raise ValueError(f"{name} has no {edge} edge")
    return edges


def clock_period(t, clk, name="clk"):
    """Median spacing of the rising edges of a clock."""
    edges = clock_edges(t, clk, "rising", name)
    if edges.size < 2:
        raise ValueError(f"{name} has fewer than two rising edges, so no period")
    return float(np.median(np.diff(edges)))


def sample_at(t, v, times, name="v"):
    """Linear interpolation of v at times, all of which must lie in the record."""
    time = _time(t)
    values = _waveform(name, v, time)
    points = _array("times", times)
    if points.min() < time[0] or points.max() > time[-1]:
        raise ValueError(f"sample time outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    return np.interp(points, time, values)


def held_times(t, clk, edge="falling", before=2e-9):
    """Sample times used by held_samples, edges closer than before to the record start dropped."""
    before = _scalar("before", before)
    if before < 0:
        raise ValueError("before must not be negative")
    times = clock_edges(t, clk, edge) - before
    times = times[times >= float(np.asarray(t, dtype=float)[0])]
    if times.size == 0:
        raise ValueError(f"no {edge} clk edge lies {before:.3g} s after the record start")
    return times


def held_samples(t, v, clk, edge="falling", before=2e-9):
    """Value of v at `before` seconds ahead of each clk edge of the given kind."""
    time = _time(t)
    values = _waveform("v", v, time)
    return sample_at(time, values, held_times(time, clk, edge, before))


def codes_from_bits(t, bits, clk, edges=None):
    """Codes 0..15 from four DOUT bits (LSB first), sampled at CLK rising edges."""
    time = _time(t)
    clock = _waveform("clk", clk, time)
    if bits is None:
        raise ValueError("bits are missing")
    if len(bits) != 4:
        raise ValueError(f"expected 4 DOUT bits, got {len(bits)}")
    if edges is None:
        edges = clock_edges(time, clock, "rising")
    level = _midway("clk", clock)
    guard = 0.25 * (np.max(clock) - np.min(clock))

    # Sample each bit at the edge itself
    codes = np.zeros(np.size(edges), dtype=np.int64)
    for weight, bit in enumerate(bits):
        values = sample_at(time, _waveform(f"bit {weight}", bit, time), edges, f"bit {weight}")
        unsettled = np.nonzero(np.abs(values - level) < guard)[0]
        if unsettled.size:
            raise ValueError(f"DOUT bit {weight} is mid-transition at the CLK rising edge "
                             f"at {edges[unsettled[0]]:.6g} s")
        codes += (values > level).astype(np.int64) << weight
    return codes


def settling_error_pct(t, v, t_start, t_end, t_final):
    """Error at t_end in percent of the step from t_start to the settled value at t_final."""
    time = _time(t)
    values = _waveform("v", v, time)
    start = _scalar("t_start", t_start)
    end = _scalar("t_end", t_end)
    final = _scalar("t_final", t_final)
    for name, moment in (("t_start", start), ("t_end", end), ("t_final", final)):
        if not time[0] <= moment <= time[-1]:
            raise ValueError(f"{name} {moment:.6g} s outside the record {time[0]:.6g} to {time[-1]:.6g} s")
    if not start < end <= final:
        raise ValueError("times must satisfy t_start < t_end <= t_final")

    initial, reached, settled = np.interp((start, end, final), time, values)
    step = settled - initial
    if step == 0 or abs(step) <= 1e-9 * max(abs(initial), abs(settled)):
        raise ValueError("the step from t_start to t_final is zero")
    return float(100 * abs(reached - settled) / abs(step))


def wake_components(t, en, ibias, cm_list, vcm, reset, phase_ends, tol=0.01, window=0.02,
                    after=100e-6):
    """Wake terms in microseconds from EN rising, cm_us is None when no excursion exists."""
    time = _time(t)
    enable = _waveform("en", en, time)
    bias = _waveform("ibias", ibias, time)
    reset = _waveform("reset", reset, time)
    if cm_list is None or len(cm_list) == 0:
        raise ValueError("cm_list is missing or empty")
    modes = [_waveform(f"cm_list[{index}]", cm, time) for index, cm in enumerate(cm_list)]
    ends = _array("phase_ends", phase_ends)
    vcm = _scalar("vcm", vcm)
    tol, window, after = (_scalar("tol", tol), _scalar("window", window),
                          _scalar("after", after))
    if tol <= 0 or window <= 0 or after <= 0:
        raise ValueError("tol, window and after must be positive")

    # Find EN rising
    level = _midway("en", enable)
    rises = _crossings(time, enable, level, "rising")
    if rises.size != 1 or _crossings(time, enable, level, "falling").size:
        raise ValueError(f"en must rise once and stay high, it rises {rises.size} times")
    start = rises[0]

    # Find bias settling
    final = _time_mean(time, bias, time[-1] - 0.05 * (time[-1] - time[0]), time[-1])
    if final == 0:
        raise ValueError("ibias ends at zero")
    limit = tol * abs(final)
    deviation = np.abs(bias - final)
    outside = np.nonzero(deviation > limit)[0]
    if outside.size == 0:
        raise ValueError("ibias is settled over the whole record, so no start-up is recorded")
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("ibias never settles within tolerance")
    fraction = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
    bias_time = time[last] + fraction * (time[last + 1] - time[last])
    if bias_time <= start:
        raise ValueError("ibias settled before EN rose, so no start-up is recorded")

    # Find reset release
    level = _midway("reset", reset)
    falls = _crossings(time, reset, level, "falling")
    falls = falls[falls > start]
    if falls.size == 0:
        raise ValueError("the integrator reset never releases after EN rises")
    release = falls[0]
    stop = release + after
    if time[-1] < stop:
        raise ValueError(f"record ends at {time[-1]:.6g} s, before reset release plus "
                         f"{after:.6g} s ({stop:.6g} s)")
    rises = _crossings(time, reset, level, "rising")
    if np.any((rises > release) & (rises <= stop)):
        raise ValueError("the integrator reset is asserted again after its release")

    # Find the last common-mode excursion
    chosen = ends[(ends >= release) & (ends <= stop)]
    if chosen.size == 0:
        raise ValueError("no phase end lies in the common-mode window after the reset release")
    away = np.zeros(chosen.size, dtype=bool)
    for mode in modes:
        away |= np.abs(np.interp(chosen, time, mode) - vcm) > window
    cm_time = chosen[away].max() if away.any() else None

    terms = {"bias_us": (bias_time - start) * 1e6, "release_us": (release - start) * 1e6,
             "cm_us": None if cm_time is None else (cm_time - start) * 1e6}
    terms["wake_us"] = max(value for value in terms.values() if value is not None)
    return terms


def wake_us(t, en, ibias, cm_list, vcm, reset, phase_ends, tol=0.01, window=0.02, after=100e-6):
    """Wake time in microseconds from EN rising, the latest of the terms of wake_components."""
    return wake_components(t, en, ibias, cm_list, vcm, reset, phase_ends, tol, window,
                           after)["wake_us"]


def pin_mean_sum(waves, t, t_from, t_to, quantity="current"):
    """Sum over pins of the magnitude of each pin's time-weighted mean over the window."""
    time = _time(t)
    if not waves:
        raise ValueError(f"no pin {quantity}s given")
    start, stop = _scalar("t_from", t_from), _scalar("t_to", t_to)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s or empty")
    total = 0.0
    for pin, wave in waves.items():
        total += abs(_time_mean(time, _waveform(f"{quantity} of {pin}", wave, time), start, stop))
    return total


def sleep_current_na(currents, t, t_from, t_to):
    """Sum over pins of the magnitude of each pin's mean current over the window, in nA."""
    return pin_mean_sum(currents, t, t_from, t_to, "current") * 1e9


def peak_abs(values):
    """Largest magnitude in values."""
    return float(np.max(np.abs(_array("values", values))))


def replay_error_lsb(held_v1, sampled_u, codes, lsb=0.08):
    """Held v1 less an ideal delaying first integrator replayed on the sampled input and codes.

    held_v1 has one more value than sampled_u and codes: value k + 1 is held after the
    integration of input k against the DAC level of code k, (code - 7.5) LSB. The replay
    starts from the first held value, so quantization error cancels and what is left is the
    loop's own error (settling, gain and charge errors), in LSB.
    """
    held = _array("held_v1", held_v1, min_length=2)
    inputs = _array("sampled_u", sampled_u)
    lsb = _scalar("lsb", lsb)
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    if isinstance(codes, (str, bytes)) or codes is None:
        raise ValueError("codes are missing")
    levels = np.asarray(codes)
    if levels.ndim != 1 or not np.issubdtype(levels.dtype, np.integer):
        raise ValueError("codes must be a one-dimensional array of integers")
    if levels.size != inputs.size or held.size != inputs.size + 1:
        raise ValueError(f"held_v1 needs one value more than sampled_u and codes, got "
                         f"{held.size}, {inputs.size} and {levels.size}")
    if levels.min() < 0 or levels.max() > 15:
        raise ValueError("codes must lie in 0..15")

    # Integrate the input less the DAC level of each cycle's code
    steps = inputs - (levels - 7.5) * lsb
    ideal = held[0] + np.concatenate(([0.0], np.cumsum(steps)))
    return (held - ideal) / lsb
