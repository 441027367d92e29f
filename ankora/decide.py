# Ankora comparator decision measurements

import numpy as np

from ankora import measure

RAIL_FRACTION = 0.1


def parse_case(text):
    """Comparator index and overdrive in LSB from text such as 14:-0.05."""
    index, separator, overdrive = str(text).partition(":")
    if not separator:
        raise ValueError(f"case {text!r} is not COMPARATOR:OVERDRIVE")
    try:
        comparator, overdrive = int(index), float(overdrive)
    except ValueError:
        raise ValueError(f"case {text!r} is not COMPARATOR:OVERDRIVE") from None
    if not 0 <= comparator <= 14:
        raise ValueError(f"case {text!r} names comparator {comparator}, outside 0 to 14")
    if not np.isfinite(overdrive) or overdrive == 0:
        raise ValueError(f"case {text!r} needs a nonzero overdrive")
    return comparator, overdrive


def pulses(t, v, level, end_level=None, name="strobe"):
    """Rising crossing of level and the following falling crossing of end_level
    (level if not given), one pair per pulse."""
    time = measure._time(t)
    values = measure._waveform(name, v, time)
    rises = measure._crossings(time, values, level, "rising")
    falls = measure._crossings(time, values, level if end_level is None else end_level, "falling")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise ValueError(f"{name} rises at {rise:.6g} s and never falls")
        pairs.append((float(rise), float(later[0])))
    return pairs


def settle(t, v, start, stop, supply, name="comp"):
    """State at stop (1 high, 0 low) and the time from start after which v stays in that
    rail's band, within RAIL_FRACTION of the supply. The state is None where v ends
    between the bands."""
    time = measure._time(t)
    values = measure._waveform(name, v, time)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{name}: window {start:.6g} to {stop:.6g} s outside the record")
    if supply <= 0:
        raise ValueError(f"{name}: supply {supply} is not positive")
    high, low = (1 - RAIL_FRACTION) * supply, RAIL_FRACTION * supply

    # Take the window's samples with both ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    final = samples[-1]
    if final >= high:
        state, edge, held = 1, high, samples >= high
    elif final <= low:
        state, edge, held = 0, low, samples <= low
    else:
        return None, None

    # Find where v last enters the band
    outside = np.nonzero(~held)[0]
    if outside.size == 0:
        return state, 0.0
    last = outside[-1]
    fraction = (edge - samples[last]) / (samples[last + 1] - samples[last])
    entry = points[last] + fraction * (points[last + 1] - points[last])
    return state, float(entry - start)


def excursion(t, v, start, stop, name="node"):
    """Largest distance of v from its value at start, over start to stop."""
    time = measure._time(t)
    values = measure._waveform(name, v, time)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{name}: window {start:.6g} to {stop:.6g} s outside the record")
    inside = (time > start) & (time < stop)
    samples = np.concatenate((values[inside], [np.interp(stop, time, values)]))
    return float(np.max(np.abs(samples - np.interp(start, time, values))))


def measure_setting(columns, cases, skip=1, before=1e-9, span=(0.25, 1.5), report=None):
    """Decisions of one run. columns maps names to arrays: time, strobe, capture, vdd,
    yp, yn, lad<k>, c<k> and spare<k>. spare<k> is the inverted other latch node, so it
    rests opposite to c<k> and equals it once the latch has decided. Each case is
    strobed in turn after `skip` strobes. The overdrive applied at the comparator must
    lie within span times the case's own, which keeps its sign. Returns one record
    per case."""
    time = measure._time(columns.get("time"))
    supply = float(np.median(measure._waveform("vdd", columns.get("vdd"), time)))
    if supply <= 0:
        raise ValueError(f"supply {supply} V is not positive")
    # Hold the decision from the strobe's midpoint until it starts to fall
    strobes = pulses(time, columns.get("strobe"), 0.5 * supply, (1 - RAIL_FRACTION) * supply)
    if len(strobes) != skip + len(cases):
        raise ValueError(f"{len(strobes)} strobes in the run, expected {skip} and one "
                         f"for each of {len(cases)} cases")
    captures = measure._crossings(time, measure._waveform("capture", columns.get("capture"), time),
                                  0.5 * supply, "rising")
    difference = (measure._waveform("yp", columns.get("yp"), time)
                  - measure._waveform("yn", columns.get("yn"), time))
    top = measure._waveform("lad14", columns.get("lad14"), time)
    bottom = measure._waveform("lad0", columns.get("lad0"), time)

    records = []
    for (comparator, overdrive), (rise, fall) in zip(cases, strobes[skip:]):
        # Check the overdrive against the ladder threshold just before the strobe
        ahead = rise - before
        upper = measure._waveform(f"lad{comparator}", columns.get(f"lad{comparator}"), time)
        lower = measure._waveform(f"lad{14 - comparator}", columns.get(f"lad{14 - comparator}"), time)
        lsb = float(np.interp(ahead, time, top) - np.interp(ahead, time, bottom)) / 7
        if lsb <= 0:
            raise ValueError(f"ladder LSB {lsb:.4g} V at {ahead:.6g} s is not positive")
        threshold = float(np.interp(ahead, time, upper) - np.interp(ahead, time, lower))
        applied = (float(np.interp(ahead, time, difference)) - threshold) / lsb
        if not span[0] <= applied / overdrive <= span[1]:
            raise ValueError(f"comparator {comparator}: overdrive {applied:.4g} LSB applied "
                             f"at {rise:.6g} s, case asks for {overdrive:.4g}")

        # Read the decision on both outputs while the strobe is high
        later = captures[(captures > rise) & (captures < fall)]
        if later.size == 0:
            raise ValueError(f"no capture edge while the strobe is high at {rise:.6g} s")
        output, output_time = settle(time, columns.get(f"c{comparator}"), rise, fall, supply,
                                     f"c{comparator}")
        spare, spare_time = settle(time, columns.get(f"spare{comparator}"), rise, fall, supply,
                                   f"spare{comparator}")
        decided = output is not None and output == spare
        record = {
            "comparator": comparator,
            "overdrive": overdrive,
            "applied": applied,
            "state": output if decided else None,
            "decide_s": max(output_time, spare_time) if decided else None,
            "capture_s": float(later[0] - rise),
        }

        # Kickback from just before the strobe until the capture
        kicks = [excursion(time, columns.get(name), ahead, float(later[0]), name)
                 for name in ("yp", "yn", "lad0", "lad7", "lad14")]
        record["kick_v"] = max(kicks)
        record["supply_v"] = excursion(time, columns.get("vdd"), ahead, float(later[0]), "vdd")
        records.append(record)
        if report:
            state = "undecided" if record["state"] is None else str(record["state"])
            timing = "" if record["decide_s"] is None else f" in {record['decide_s'] * 1e9:.3f} ns"
            report(f"comparator {comparator}, overdrive {applied:+.4f} LSB: "
                   f"decided {state}{timing}, kickback {record['kick_v'] * 1e3:.2f} mV, "
                   f"supply step {record['supply_v'] * 1e3:.2f} mV")
    return records


def summarise(settings, small=0.05):
    """Wrong decisions over every setting, worst decision time at the small overdrives
    and largest kickback. An undecided case is wrong, and leaves no decision time."""
    if not settings or not all(settings):
        raise ValueError("no decisions to summarise")
    wrong = 0
    times = []
    kick = 0.0
    for records in settings:
        for record in records:
            expected = 1 if record["overdrive"] > 0 else 0
            if record["state"] != expected:
                wrong += 1
            if abs(abs(record["overdrive"]) - small) < 1e-9:
                if record["decide_s"] is None:
                    raise ValueError(f"comparator {record['comparator']} did not decide at "
                                     f"{record['overdrive']:+g} LSB, so no decision time")
                times.append(record["decide_s"])
            kick = max(kick, record["kick_v"])
    if not times:
        raise ValueError(f"no case with an overdrive of {small} LSB")
    return {"wrong_decisions": wrong, "decide_ns": max(times) * 1e9, "kickback_mv": kick * 1e3}
