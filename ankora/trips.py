# Ankora flash trip points

import numpy as np

from ankora import decide, measure

COMPARATORS = 15
HOLD_BEFORE = 2e-9


def held_inputs(t, u, phi1, rises, before=HOLD_BEFORE):
    """u held at the end of phi1 ahead of each strobe, `before` seconds ahead of the edge."""
    time = measure._time(t)
    ends = measure.clock_edges(time, measure._waveform("phi1", phi1, time), "falling", "phi1")
    moments = []
    previous = -np.inf
    for rise in rises:
        inside = ends[(ends > previous) & (ends < rise)]
        if inside.size != 1:
            raise ValueError(f"the strobe at {rise:.6g} s follows {inside.size} ends of phi1 "
                             f"since the strobe before, not one")
        moments.append(inside[0] - before)
        previous = rise
    return measure.sample_at(time, measure._waveform("u", u, time), moments, "u")


def decisions(t, supply, strobe, comps, spares):
    """Strobe rising times and each comparator's decision at every strobe (strobes by
    comparators), read as the strobe starts to fall. comp within RAIL_FRACTION of the
    supply and sp within it of 0 V is a 1, the other way round a 0, anything else fails."""
    time = measure._time(t)
    vdd = measure._waveform("vdd", supply, time)
    level = float(np.median(vdd))
    if level <= 0:
        raise ValueError(f"supply {level:.4g} V is not positive")
    fraction = decide.RAIL_FRACTION
    pulses = decide.pulses(time, strobe, 0.5 * level, (1 - fraction) * level)
    if not pulses:
        raise ValueError("the strobe never rises")
    rises = np.array([rise for rise, _ in pulses])
    reads = np.array([fall for _, fall in pulses])
    rails = np.interp(reads, time, vdd)

    # Read both outputs of every comparator
    if len(comps) != COMPARATORS or len(spares) != COMPARATORS:
        raise ValueError(f"expected {COMPARATORS} comp and sp outputs, got {len(comps)} and {len(spares)}")
    states = np.empty((reads.size, COMPARATORS), dtype=int)
    for index in range(COMPARATORS):
        comp = np.interp(reads, time, measure._waveform(f"comp{index}", comps[index], time))
        spare = np.interp(reads, time, measure._waveform(f"sp{index}", spares[index], time))
        high = (comp >= (1 - fraction) * rails) & (spare <= fraction * rails)
        low = (comp <= fraction * rails) & (spare >= (1 - fraction) * rails)
        undecided = np.nonzero(~(high | low))[0]
        if undecided.size:
            first = undecided[0]
            raise ValueError(f"comparator {index} is undecided at the strobe at {rises[first]:.6g} s "
                             f"(comp {comp[first]:.3f} V, sp {spare[first]:.3f} V, "
                             f"vdd {rails[first]:.3f} V), {undecided.size} such strobes")
        states[:, index] = high
    return rises, states


def ramp_trip(states, rising, comparator, ramp, first=0):
    """Index of the first strobe decided 1 after 0s (rising) or 0 after 1s (falling),
    None where the comparator never changes on the ramp. first numbers the ramp's
    first strobe in messages."""
    changes = np.nonzero(np.diff(states))[0] + 1
    if changes.size > 1:
        raise ValueError(f"comparator {comparator} toggles {changes.size} times on the {ramp} ramp, "
                         f"at strobes {', '.join(str(first + index) for index in changes[:6])}")
    if changes.size == 0:
        return None
    index = int(changes[0])
    if states[index] != (1 if rising else 0):
        raise ValueError(f"comparator {comparator} goes from {states[index - 1]} to "
                         f"{states[index]} on the {ramp} ramp at strobe {first + index}")
    return index


def trip_points(held, states, lsb, report=None):
    """Trip errors in LSB of every comparator on the up and the down ramp. The ramps
    meet at the first strobe within a quarter step of the highest held input, which
    both share. Each trip is
    the midpoint of the inputs held at its strobe and at the strobe before, and
    comparator k's nominal threshold is (k - 7) lsb. Returns one record per trip
    found, and a list of the trips not found."""
    held = measure._array("held inputs", held, min_length=4)
    lsb = measure._scalar("lsb", lsb)
    if lsb <= 0:
        raise ValueError("lsb must be positive")
    states = np.asarray(states)
    if states.shape != (held.size, COMPARATORS):
        raise ValueError(f"decisions have shape {states.shape}, expected ({held.size}, {COMPARATORS})")

    # Split the record at its highest input
    # The ramp turns between strobes, so the two strobes about the turn can hold the
    # same input to within rounding. The first within a quarter step of the top is
    # taken, which keeps such a pair on the down ramp.
    steps = np.abs(np.diff(held))
    step = float(np.median(steps[steps > 0])) if np.any(steps > 0) else 0.0
    if step == 0:
        raise ValueError("the held input never moves")
    peak = int(np.nonzero(held >= held.max() - step / 4)[0][0])
    ramps = (("up", True, 0, peak + 1), ("down", False, peak, held.size))
    for name, rising, start, stop in ramps:
        if stop - start < 2:
            raise ValueError(f"the record has no {name} ramp: the held input peaks at strobe {peak} "
                             f"of {held.size}")

    trips, missing = [], []
    for comparator in range(COMPARATORS):
        for name, rising, start, stop in ramps:
            index = ramp_trip(states[start:stop, comparator], rising, comparator, name, start)
            if index is None:
                missing.append((comparator, name))
                if report:
                    report(f"comparator {comparator}: no trip on the {name} ramp, "
                           f"decided {states[start, comparator]} at every strobe")
                continue
            now, before = held[start + index], held[start + index - 1]
            if (now > before) != rising or now == before:
                raise ValueError(f"comparator {comparator} trips on the {name} ramp at strobe "
                                 f"{start + index}, where the held input moves from "
                                 f"{before:.6g} to {now:.6g} V")
            error = ((now + before) / 2 - (comparator - 7) * lsb) / lsb
            spacing = abs(now - before) / lsb
            trips.append({"comparator": comparator, "ramp": name, "strobe": start + index,
                          "error": error, "bound": abs(error) + spacing / 2})
            if report:
                report(f"comparator {comparator}, {name} ramp: trip {error:+.4f} LSB from nominal "
                       f"at strobe {start + index}, step {spacing:.4f} LSB")
    return trips, missing


def summarise(trips, missing):
    """Figures of the trip points and the worst trip, which is None unless every trip
    was found. The error bound of a trip adds half its strobe step to its error, the
    most that the midpoint can be off, and the worst bound is taken."""
    figures = [("trips_found", len(trips))]
    if missing or len(trips) != 2 * COMPARATORS:
        return figures, None
    worst = max(trips, key=lambda trip: trip["bound"])
    figures += [("trip_error_lsb", worst["bound"]),
                ("trip_offset_lsb", float(np.mean([trip["error"] for trip in trips]))),
                ("worst_comparator", worst["comparator"])]
    return figures, worst
