# Ankora comparator decision measurements

import numpy as np

from ankora import measure

RAIL_FRACTION = 0.1
LSB = 0.08
BRACKET_LSB = 1.0
INPUT_TOLERANCE_LSB = 0.002
REFERENCES = ("trip", "nominal")


def parse_case(text):
    """Comparator, reference and overdrive in LSB from text such as 14:trip:-0.05."""
    parts = str(text).split(":")
    if len(parts) != 3:
        raise ValueError(f"case {text!r} is not COMPARATOR:REFERENCE:OVERDRIVE")
    index, reference, overdrive = parts
    try:
        comparator, overdrive = int(index), float(overdrive)
    except ValueError:
        raise ValueError(f"case {text!r} is not COMPARATOR:REFERENCE:OVERDRIVE") from None
    if not 0 <= comparator <= 14:
        raise ValueError(f"case {text!r} names comparator {comparator}, outside 0 to 14")
    if reference not in REFERENCES:
        raise ValueError(f"case {text!r} takes its overdrive about {reference!r}, "
                         f"not one of {', '.join(REFERENCES)}")
    if not np.isfinite(overdrive) or overdrive == 0:
        raise ValueError(f"case {text!r} needs a nonzero overdrive")
    return comparator, reference, overdrive


def nominal(comparator):
    """Nominal threshold of a comparator, in volts of the input u."""
    return (comparator - 7) * LSB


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


def decision(columns, comparator, start, stop, supply):
    """State (1 above, 0 below, None undecided), decision time from start and the
    moment of decision of one comparator over one strobe. comp<k> and sp<k> rest
    high, and sp<k> falls for an input above the threshold and comp<k> for one
    below. A decision needs one of them held at the high rail and the other at the
    low rail by stop. It takes as long as the later of the two needs to settle, and
    its moment is the last falling crossing of half the supply by the low one."""
    time = measure._time(columns.get("time"))
    outputs = {}
    for name in (f"c{comparator}", f"sp{comparator}"):
        outputs[name] = measure._waveform(name, columns.get(name), time)
    above = settle(time, outputs[f"c{comparator}"], start, stop, supply, f"c{comparator}")
    below = settle(time, outputs[f"sp{comparator}"], start, stop, supply, f"sp{comparator}")
    if (above[0], below[0]) == (1, 0):
        state, loser = 1, f"sp{comparator}"
    elif (above[0], below[0]) == (0, 1):
        state, loser = 0, f"c{comparator}"
    else:
        return None, None, None

    inside = (time >= start) & (time <= stop)
    falls = measure._crossings(time[inside], outputs[loser][inside], 0.5 * supply, "falling")
    if falls.size == 0:
        raise ValueError(f"{loser} ends low after the strobe at {start:.6g} s "
                         "without crossing half the supply")
    return state, max(above[1], below[1]), float(falls[-1])


def bisect(comparator, inputs, states, report=None):
    """Trip point of a comparator, in volts of u, from its bisection strobes in order.
    The bracket starts at the nominal threshold plus and minus BRACKET_LSB, and each
    input must be its midpoint. A strobe left undecided counts as above, because its
    input can only lie at the trip point within the latch's resolution."""
    low = nominal(comparator) - BRACKET_LSB * LSB
    high = nominal(comparator) + BRACKET_LSB * LSB
    sides = set()
    for number, (applied, state) in enumerate(zip(inputs, states), start=1):
        middle = 0.5 * (low + high)
        if abs(applied - middle) > INPUT_TOLERANCE_LSB * LSB:
            raise ValueError(f"comparator {comparator}: bisection step {number} has u of "
                             f"{applied:.6g} V where the decisions before it call for {middle:.6g} V")
        if state is None and report:
            report(f"comparator {comparator}: bisection step {number} at {applied:.6g} V "
                   "undecided, counted as above")
        if state == 0:
            low = middle
            sides.add("below")
        else:
            high = middle
            sides.add("above")
    if len(sides) < 2:
        side = sides.pop() if sides else "nothing"
        raise ValueError(f"comparator {comparator}: every bisection step decided {side}, so its "
                         f"trip point lies beyond {BRACKET_LSB:g} LSB from nominal")
    return 0.5 * (low + high)


def strobes_of(columns, expected, label):
    """Time, supply, strobe windows and input u of one run, which must hold exactly
    `expected` strobes. Each window runs from the strobe's midpoint until it starts
    to fall."""
    time = measure._time(columns.get("time"))
    supply = float(np.median(measure._waveform("vdd", columns.get("vdd"), time)))
    if supply <= 0:
        raise ValueError(f"{label}: supply {supply} V is not positive")
    strobes = pulses(time, columns.get("strobe"), 0.5 * supply, (1 - RAIL_FRACTION) * supply)
    if len(strobes) != expected:
        raise ValueError(f"{label}: {len(strobes)} strobes in the run, expected {expected}")
    difference = (measure._waveform("inp", columns.get("inp"), time)
                  - measure._waveform("inn", columns.get("inn"), time))
    return time, supply, strobes, difference


def read_bisection(steps, comparators, skip, before=1e-9, report=None):
    """Trip points from the bisection runs, one per step in order. Each run strobes
    `skip` times, then once for each of `comparators` in turn, and each input, read
    `before` its strobe, must be the midpoint of that comparator's bracket."""
    if not comparators:
        raise ValueError("no comparator to bisect")
    if len(set(comparators)) != len(comparators):
        raise ValueError(f"comparators {list(comparators)} name one more than once")
    if not steps:
        raise ValueError("no bisection runs")

    # Read each step's inputs and decisions
    found = {comparator: ([], []) for comparator in comparators}
    for number, columns in enumerate(steps, start=1):
        label = f"bisection step {number}"
        time, supply, strobes, difference = strobes_of(columns, skip + len(comparators), label)
        for comparator, (rise, fall) in zip(comparators, strobes[skip:]):
            state = decision(columns, comparator, rise, fall, supply)[0]
            found[comparator][0].append(float(np.interp(rise - before, time, difference)))
            found[comparator][1].append(state)

    # Replay each comparator's bisection
    trips = {comparator: bisect(comparator, *found[comparator], report=report)
             for comparator in comparators}
    if report:
        for comparator, trip in trips.items():
            report(f"comparator {comparator}: trip point {trip:.6g} V, "
                   f"{(trip - nominal(comparator)) / LSB:+.4f} LSB from nominal")
    return trips


def read_cases(columns, cases, skip, trips, before=1e-9, label="cases", report=None):
    """Case records of one run, which strobes `skip` times and then once for each
    case in turn. columns maps names to arrays: time, strobe, capture, vdd, inp, inn,
    yp, yn, c<k> and sp<k> of every tested comparator, and th<k> of its taps. Each
    case's input, read `before` the strobe, must be its overdrive about its
    reference, the trip point in trips or the nominal threshold."""
    time, supply, strobes, difference = strobes_of(columns, skip + len(cases), label)
    captures = measure._crossings(time, measure._waveform("capture", columns.get("capture"), time),
                                  0.5 * supply, "rising")

    records = []
    for (comparator, reference, overdrive), (rise, fall) in zip(cases, strobes[skip:]):
        # Check the input against the case
        if reference == "trip":
            if comparator not in trips:
                raise ValueError(f"comparator {comparator} has a case about its trip point "
                                 "but no bisection")
            base = trips[comparator]
        else:
            base = nominal(comparator)
        ahead = rise - before
        applied = float(np.interp(ahead, time, difference))
        if abs(applied - base - overdrive * LSB) > INPUT_TOLERANCE_LSB * LSB:
            raise ValueError(f"{label}: comparator {comparator}: u of {applied:.6g} V at the strobe "
                             f"at {rise:.6g} s, case asks for {overdrive:+g} LSB about the "
                             f"{reference} threshold, {base + overdrive * LSB:.6g} V")

        # Read the decision while the strobe is high
        later = captures[(captures > rise) & (captures < fall)]
        if later.size == 0:
            raise ValueError(f"{label}: no capture edge while the strobe is high at {rise:.6g} s")
        state, decide_s, moment = decision(columns, comparator, rise, fall, supply)
        taps = [f"th{14 - comparator}", f"th{comparator}"]
        record = {
            "comparator": comparator,
            "reference": reference,
            "overdrive": overdrive,
            "state": state,
            "decide_s": decide_s,
            "cm_v": None,
        }
        if moment is not None:
            waves = {name: np.interp(moment, time, measure._waveform(name, columns.get(name), time))
                     for name in ["yp", "yn", *taps]}
            record["cm_v"] = float(0.5 * (waves["yp"] + waves["yn"])
                                   - 0.5 * (waves[taps[0]] + waves[taps[1]]))

        # Kickback from just before the strobe until the capture
        record["kick_v"] = max(excursion(time, columns.get(name), ahead, float(later[0]), name)
                               for name in ["yp", "yn", *taps])
        records.append(record)
        if report:
            if state is None:
                outcome = "undecided"
            else:
                outcome = (f"{'above' if state else 'below'} in {decide_s * 1e9:.3f} ns, "
                           f"common-mode difference {record['cm_v'] * 1e3:+.2f} mV")
            report(f"comparator {comparator}, {overdrive:+g} LSB about the {reference} threshold: "
                   f"{outcome}, kickback {record['kick_v'] * 1e3:.2f} mV")
    return records


def count_wrong(records):
    """Decisions against the sign of the overdrive. An undecided case is wrong."""
    return sum(record["state"] != (1 if record["overdrive"] > 0 else 0) for record in records)


def summarise(settings, trips, small=0.05):
    """Figures over every setting's records: wrong decisions, the worst decision time at
    the small overdrives about the trip point, the largest trip error, and the largest
    common-mode difference at the moment of decision and kickback. A case left
    undecided has no decision time or moment, so it fails the summary."""
    records = [record for setting in settings for record in setting]
    if not settings or not all(settings):
        raise ValueError("no decisions to summarise")
    if not trips:
        raise ValueError("no trip points to summarise")
    undecided = [record for record in records if record["state"] is None]
    if undecided:
        first = undecided[0]
        raise ValueError(f"{len(undecided)} cases undecided, first comparator {first['comparator']} "
                         f"at {first['overdrive']:+g} LSB about the {first['reference']} threshold, "
                         "so they have no decision time or moment")
    times = [record["decide_s"] for record in records
             if record["reference"] == "trip" and abs(abs(record["overdrive"]) - small) < 1e-9]
    if not times:
        raise ValueError(f"no case at {small} LSB about a trip point")
    return {
        "wrong_decisions": count_wrong(records),
        "decide_ns": max(times) * 1e9,
        "trip_error_lsb": max(abs(trip - nominal(comparator)) / LSB for comparator, trip in trips.items()),
        "cm_difference_mv": max(abs(record["cm_v"]) for record in records) * 1e3,
        "kickback_mv": max(record["kick_v"] for record in records) * 1e3,
    }
