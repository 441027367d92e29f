# Ankora model parameters from block runs

import math
import re

import numpy as np

from ankora import measure

UNITS = 15
COMPARATORS = 15
LSB = 0.08
REFERENCE = 0.6
BOLTZMANN = 1.380649e-23
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice lines that void a run; warnings of redefined subcircuits and gmin stepping are harmless
FAILURES = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                      r"no such command|is not a valid .* line|^\s*undefined parameter|"
                      r"unable to open|can't open|cannot open|^warning from checkvalid|"
                      r"too (?:few|many) parameters for subcircuit", re.IGNORECASE)


def spice_failure(text):
    """The first line of an ngspice log that voids its results, or None."""
    for line in str(text).splitlines():
        if FAILURES.search(line):
            return line.strip()
    return None


def read_printed(text, names):
    """Values of ngspice `print` lines "name = number" for every wanted name. A name
    that is missing, printed twice or not a finite number fails."""
    found = {}
    pattern = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
    for line in str(text).splitlines():
        match = pattern.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        if not re.fullmatch(NUMBER, match[2]):
            raise ValueError(f"{name} = {match[2]} is not a number")
        value = float(match[2])
        if not math.isfinite(value):
            raise ValueError(f"{name} = {match[2]} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found


def dac_capacitors(values):
    """DAC unit capacitances (mean of both sides), the first integrator's capacitor (mean of
    both sides) and the DAC's leak, from the printed values of the capacitor run. With one unit
    selected, its p side and every other unit's n side face REFP, so the n side of a unit is
    the whole n side less the others."""
    wanted = ["idle_p", "all_n", "ci1_p", "ci1_n"]
    wanted += [f"unit_p{index}" for index in range(UNITS)] + [f"others_n{index}" for index in range(UNITS)]
    printed = {name: values.get(name) for name in wanted}
    missing = [name for name, value in printed.items() if value is None]
    if missing:
        raise ValueError(f"capacitor run lacks {', '.join(missing)}")
    whole_n = printed["all_n"]
    p_side = np.array([printed[f"unit_p{index}"] for index in range(UNITS)])
    n_side = whole_n - np.array([printed[f"others_n{index}"] for index in range(UNITS)])
    units = 0.5 * (p_side + n_side)
    if np.any(units <= 0) or printed["ci1_p"] <= 0 or printed["ci1_n"] <= 0:
        raise ValueError("a capacitance is not positive")
    if abs(n_side.sum() - whole_n) > 1e-6 * whole_n:
        raise ValueError("the n sides of the units do not add up to the whole n side")
    if printed["idle_p"] > 0.01 * units.mean():
        raise ValueError(f"the p side reads {printed['idle_p']:.4g} F with no unit selected")
    return {"units": units, "p_side": p_side, "n_side": n_side,
            "integrating_cap": 0.5 * (printed["ci1_p"] + printed["ci1_n"])}


def mismatch_pct(units):
    """Standard deviation of the units about their mean, in percent."""
    units = measure._array("units", units, min_length=2)
    return float(100 * np.std(units, ddof=1) / np.mean(units))


def _slopes(time, values, start, stop, span):
    """Slope over `span` seconds on a uniform grid of span / 4 from start to stop."""
    grid = np.arange(start, stop - span, span / 4)
    if grid.size < 2:
        return grid, np.zeros(grid.size)
    return grid, (np.interp(grid + span, time, values) - np.interp(grid, time, values)) / span


def envelope_time_constant(time, error, step, floor):
    """Time constant of the envelope of |error| (the largest |error| from each point on), fitted
    where it lies between `floor` and a fifth of |step|. None where fewer than five points lie
    there."""
    envelope = np.maximum.accumulate(np.abs(error)[::-1])[::-1]
    inside = (envelope <= 0.2 * abs(step)) & (envelope >= floor)
    if np.count_nonzero(inside) < 5:
        return None
    slope = np.polyfit(time[inside], np.log(envelope[inside]), 1)[0]
    if slope >= 0:
        return math.inf
    return float(-1 / slope)


def settling_error(step, feedthrough, slew_rate, time_constant, window):
    """Error of v1 at the end of the window for a step, as the model takes it: it starts at
    (1 + feedthrough) times the step, falls at the slew rate while it exceeds slew rate times
    time constant, then decays with the time constant."""
    error = (1 + feedthrough) * step
    size, sign = abs(error), math.copysign(1.0, error)
    knee = slew_rate * time_constant
    if size <= knee:
        return error * math.exp(-window / time_constant)
    slewing = (size - knee) / slew_rate
    if slewing >= window:
        return sign * (size - slew_rate * window)
    return sign * knee * math.exp(-(window - slewing) / time_constant)


def settling(time, v1, phi1, phi2, phi2d, expected, tolerance=0.25, before=1e-9):
    """Settling parameters of the first integrator from its step run. Each integration window
    runs from phi2d rising to phi2 falling, and `expected` gives the step in volts that each
    window should make (0 for a window that is not measured). The step is taken from v1 at
    `before` phi2d rises to v1 held `before` the end of the next phi1, which the next stages sample."""
    time = measure._time(time)
    v1 = measure._waveform("v1", v1, time)
    starts = measure.clock_edges(time, measure._waveform("phi2d", phi2d, time), "rising", "phi2d")
    ends = measure.clock_edges(time, measure._waveform("phi2", phi2, time), "falling", "phi2")
    holds = measure.clock_edges(time, measure._waveform("phi1", phi1, time), "falling", "phi1")
    if starts.size != len(expected):
        raise ValueError(f"the run holds {starts.size} integration windows, expected {len(expected)}")

    steps = []
    for start, wanted in zip(starts, expected):
        if wanted == 0:
            continue
        end = ends[ends > start]
        if end.size == 0:
            raise ValueError(f"phi2 never falls after phi2d rises at {start:.6g} s")
        end = end[0]
        held = holds[holds > end]
        if held.size == 0:
            raise ValueError(f"the run ends before phi1 ends after the window at {start:.6g} s")
        initial = float(np.interp(start - before, time, v1))
        final = float(np.interp(held[0] - before, time, v1))
        step = final - initial
        if abs(step - wanted) > tolerance * abs(wanted):
            raise ValueError(f"the window at {start:.6g} s steps v1 by {step * 1e3:.2f} mV, "
                             f"expected {wanted * 1e3:.2f} mV")

        # Wrong-way excursion, then the fastest slope over 2 ns towards the final value
        grid = np.linspace(start, end - before, 2000)
        trace = np.interp(grid, time, v1)
        sign = math.copysign(1.0, step)
        turn = int(np.argmin(sign * trace))
        feedthrough = max(0.0, sign * (initial - trace[turn]) / abs(step))
        _, slopes = _slopes(time, v1, grid[turn], grid[-1], 2e-9)
        slew = float(np.max(sign * slopes)) if slopes.size else 0.0
        if slew <= 0:
            raise ValueError(f"v1 never moves towards its final value in the window at {start:.6g} s")

        # Envelope of the error after the turn
        # A window that ends with more than a fifth of its step left shows no decay, so its
        # time constant is the one whose knee (slew rate x time constant) is the error left.
        error = trace[turn:] - final
        floor = max(1e-4 * abs(step), 20e-6)
        constant = envelope_time_constant(grid[turn:], error, step, floor)
        fitted = constant is not None
        if not fitted and abs(error[-1]) > 0.2 * abs(step):
            constant = abs(error[-1]) / slew
        steps.append({"start": float(start), "window": float(end - start), "step": step,
                      "feedthrough": feedthrough, "slew_rate": slew, "time_constant": constant,
                      "fitted": fitted, "error_pct": float(100 * abs(trace[-1] - final) / abs(step))})

    if not steps:
        raise ValueError("no window is measured")
    largest = max(abs(item["step"]) for item in steps)
    # Fitted time constants describe the decay, and the longest is taken. Only where no window
    # decays far enough to fit does the shortest of the unsettled windows' values stand.
    fitted = [item["time_constant"] for item in steps if item["fitted"]]
    unsettled = [item["time_constant"] for item in steps if not item["fitted"] and item["time_constant"]]
    if not fitted and not unsettled:
        raise ValueError("v1 settles within the numerical floor in every window, so no time constant is seen")
    constant = max(fitted) if fitted else min(unsettled)
    small = [item for item in steps if abs(item["step"]) < 0.75 * largest] or steps
    summary = {"window": min(item["window"] for item in steps),
               "feedthrough": float(np.mean([item["feedthrough"] for item in steps])),
               "slew_rate": min(item["slew_rate"] for item in steps if abs(item["step"]) >= 0.75 * largest),
               "time_constant": constant,
               "error_pct": max(item["error_pct"] for item in small)}
    smallest = min(abs(item["step"]) for item in steps)
    summary["model_error_pct"] = 100 * abs(settling_error(
        smallest, summary["feedthrough"], summary["slew_rate"], summary["time_constant"],
        summary["window"])) / smallest
    return summary, steps


class TripSearch:
    """Trip points of all fifteen comparators. A staircase of inputs on the DAC levels, from
    12.5 LSB below the middle to 12.5 LSB above, brackets every trip within one LSB. Rounds of
    bisection follow, one strobe for each comparator a round, each at the middle of its bracket.
    A comparator that decides the same way over the whole staircase is taken to trip at
    BEYOND LSB on that side and is not bisected. Inputs are volts of u, held at the end of phi1."""

    TOLERANCE = 0.002 * LSB
    REACH = 12.5
    BEYOND = 13.0

    def __init__(self):
        self.low = None
        self.high = None
        self.beyond = {}

    @classmethod
    def staircase(cls):
        steps = int(2 * cls.REACH) + 1
        return [(level - cls.REACH) * LSB for level in range(steps)]

    def bracket(self, held, states):
        """Bracket every trip from the staircase: each comparator must go from 0 to 1 at most once."""
        held = measure._array("held inputs", held)
        states = np.asarray(states)
        self._check(held, states, self.staircase(), "staircase")
        low, high = [], []
        for comparator in range(COMPARATORS):
            column = states[:, comparator].astype(int)
            changes = np.nonzero(np.diff(column))[0]
            if changes.size > 1 or changes.size == 1 and column[changes[0] + 1] != 1:
                raise ValueError(f"comparator {comparator} decides {''.join(map(str, column))} "
                                 "over the rising staircase, not one step from 0 to 1")
            if changes.size == 0:
                side = -1 if column[0] else 1
                self.beyond[comparator] = side * self.BEYOND * LSB
                low.append(self.beyond[comparator])
                high.append(self.beyond[comparator])
            else:
                low.append(held[changes[0]])
                high.append(held[changes[0] + 1])
        self.low, self.high = np.array(low), np.array(high)

    def midpoints(self):
        """The input each comparator is tried at next; 0 V for one that is not bisected."""
        if self.low is None:
            raise ValueError("the staircase has not bracketed the trips yet")
        points = 0.5 * (self.low + self.high)
        points[list(self.beyond)] = 0.0
        return list(points)

    def record(self, held, states):
        """Take one round: strobe k tries comparator k at the middle of its bracket."""
        held = measure._array("held inputs", held)
        states = np.asarray(states)
        self._check(held, states, self.midpoints(), "bisection round")
        for comparator in range(COMPARATORS):
            if comparator in self.beyond:
                continue
            if states[comparator, comparator]:
                self.high[comparator] = held[comparator]
            else:
                self.low[comparator] = held[comparator]

    def trips(self):
        """Trip points, the middle of each bracket, and the half width of the widest bracket."""
        if self.low is None:
            raise ValueError("the staircase has not bracketed the trips yet")
        return 0.5 * (self.low + self.high), float(np.max(self.high - self.low) / 2)

    def _check(self, held, states, wanted, label):
        if held.size != len(wanted) or states.shape != (len(wanted), COMPARATORS):
            raise ValueError(f"the {label} needs {len(wanted)} strobes of {COMPARATORS} decisions, "
                             f"got {held.size} inputs and decisions of shape {states.shape}")
        off = np.abs(held - np.array(wanted))
        if np.any(off > self.TOLERANCE):
            strobe = int(np.argmax(off))
            raise ValueError(f"the {label} holds {held[strobe]:.6g} V at strobe {strobe}, "
                             f"where {wanted[strobe]:.6g} V was asked for")


def bubbles(states):
    """Strobes whose decisions are not a thermometer code."""
    states = np.asarray(states).astype(int)
    return int(np.count_nonzero(np.any(np.diff(states, axis=1) > 0, axis=1)))


def adder_gains(u_cases, v1_cases, v2_cases):
    """Attenuation alpha and the weights of v1 and v2 from pairs of (input, adder output):
    each argument holds two pairs of opposite input."""
    slopes = []
    for name, cases in (("u", u_cases), ("v1", v1_cases), ("v2", v2_cases)):
        (first_in, first_out), (second_in, second_out) = cases
        if first_in == second_in:
            raise ValueError(f"the two {name} cases have the same input")
        slopes.append((first_out - second_out) / (first_in - second_in))
    alpha = slopes[0]
    if not alpha > 0:
        raise ValueError(f"the adder's attenuation reads {alpha:.4g}")
    return {"alpha": alpha, "weight_v1": slopes[1] / alpha, "weight_v2": slopes[2] / alpha}


def ktc_variance(sampling_cap, temperature_c):
    """kT/C noise of the sampling and DAC capacitors per sample, both sides and both phases."""
    if sampling_cap <= 0:
        raise ValueError("the sampling capacitance is not positive")
    return 4 * BOLTZMANN * (temperature_c + 273.15) / sampling_cap


SCALARS = ("alpha", "weight_v1", "weight_v2", "integrator2_gain", "reference", "integrating_cap",
           "ota1_gain", "time_constant", "slew_rate", "feedthrough", "window", "ktc_variance",
           "thermal_variance", "flicker_power", "flicker_low", "band_edge", "clock", "seed", "dwa")
NAMES = SCALARS + tuple(f"threshold_{index}" for index in range(COMPARATORS)) \
    + tuple(f"unit_{index}" for index in range(UNITS))


def parameter_text(values):
    """The model's parameter file: one "name value" line for each of NAMES, in that order."""
    missing = [name for name in NAMES if name not in values]
    extra = [name for name in values if name not in NAMES]
    if missing or extra:
        raise ValueError(f"parameters missing: {', '.join(missing) or 'none'}; "
                         f"unknown: {', '.join(extra) or 'none'}")
    lines = []
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.10g}")
    return "\n".join(lines) + "\n"


def read_codes(path, count):
    """Codes 0 to 15, one a line, exactly `count` of them."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not re.fullmatch(r"\d+", text) or int(text) > 15:
                raise ValueError(f"{path} line {number} is not a code from 0 to 15: {text[:40]!r}")
            codes.append(int(text))
    if len(codes) != count:
        raise ValueError(f"{path} holds {len(codes)} codes, expected {count}")
    return np.array(codes)
