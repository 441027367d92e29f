# Ankora bench post-processing

import argparse
import math
import sys

import numpy as np

from ankora import decide, measure, trips

OSR = {"audio": 32, "emg": 64}
HOLD_BEFORE = 2e-9


class Table:
    def __init__(self, path):
        self.path = path
        self.names, self.data = read_wrdata(path)

    def column(self, name):
        wanted = {name.lower(), f"v({name.lower()})"}
        found = [index for index, header in enumerate(self.names) if header.lower() in wanted]
        if not found:
            raise ValueError(f"column {name} missing from {self.path} "
                             f"(columns: {' '.join(self.names)})")
        if len(found) > 1:
            raise ValueError(f"column {name} appears more than once in {self.path}")
        return self.data[:, found[0]]


def read_wrdata(path):
    with open(path) as handle:
        lines = handle.read().splitlines()

    # Read the vector names
    if not lines or not lines[0].split():
        raise ValueError(f"{path} has no header line")
    names = lines[0].split()
    if names[0].lower() != "time":
        raise ValueError(f"{path} starts with column {names[0]}, not time")
    if len({name.lower() for name in names}) != len(names):
        raise ValueError(f"{path} repeats a column name")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, "
                             f"header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numeric: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number} holds a non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two rows of data")
    return names, np.array(rows)


def read_rusage(path):
    """Transient CPU seconds, accepted time points and Newton iterations from `rusage all`."""
    wanted = {"Transient analysis time": float, "Accepted timepoints": int,
              "Transient iterations": int}
    found = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition("=")
            name = name.strip()
            if name in wanted:
                try:
                    found[name] = wanted[name](value.strip())
                except ValueError:
                    raise ValueError(f"{path}: {name} is not a number: {value.strip()!r}") from None
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ValueError(f"{path} has no {' or '.join(missing)} line")
    if min(found.values()) <= 0:
        raise ValueError(f"{path} reports no transient analysis")
    return (found["Transient analysis time"], found["Accepted timepoints"],
            found["Transient iterations"])


def cost_figures(table, path):
    """CPU, time points and Newton iterations per clock cycle, over every simulated cycle."""
    time, clock = table.column("time"), table.column("clk")
    cpu, points, iterations = read_rusage(path)
    simulated = (time[-1] - time[0]) / measure.clock_period(time, clock)
    progress(f"{cpu:.6g} s of CPU, {points} time points and {iterations} Newton iterations "
             f"over {simulated:.1f} clock cycles")
    return [("cpu_s_per_cycle", cpu / simulated), ("timepoints_per_cycle", points / simulated),
            ("iterations_per_cycle", iterations / simulated)]


def progress(text):
    print(text.replace("=", ":"), flush=True)


def figure_line(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def run_tran(table, args):
    osr = OSR[args.mode]
    if args.cycles < 64 or args.cycles % (2 * osr):
        raise ValueError(f"--cycles {args.cycles} must be at least 64 and a multiple of {2 * osr}")
    if args.skip_cycles < 0:
        raise ValueError("--skip-cycles must not be negative")
    time = table.column("time")
    clock = table.column("clk")
    bits = [table.column(f"dout{index}") for index in range(4)]
    first, second, reset = table.column("v1"), table.column("v2"), table.column("rst")

    # Find the reset release
    release = measure.clock_edges(time, reset, "falling", "rst")[0]

    # Pick the record after the skipped cycles
    rises = measure.clock_edges(time, clock, "rising")
    rises = rises[rises > release]
    available = max(rises.size - args.skip_cycles, 0)
    if available < args.cycles:
        raise ValueError(f"record holds {available} cycles after the reset and "
                         f"{args.skip_cycles} skipped, fewer than {args.cycles}")
    record = rises[args.skip_cycles:args.skip_cycles + args.cycles]

    # Find the end of phi1 in every recorded cycle
    ends = measure.clock_edges(time, clock, "falling")
    ends = ends[ends > record[0]][:args.cycles]
    if ends.size < args.cycles:
        raise ValueError("record ends before phi1 of its last cycle ends")
    if np.any(ends[:-1] >= record[1:]):
        raise ValueError("clk edges do not alternate inside the record")
    again = measure.clock_edges(time, reset, "both", "rst")
    if np.any((again > release) & (again <= ends[-1])):
        raise ValueError("rst is asserted again inside the record")
    progress(f"record of {args.cycles} cycles from {record[0]:.6g} s to {ends[-1]:.6g} s, "
             f"reset released at {release:.6g} s")

    # Measure the codes and held integrator outputs
    codes = measure.codes_from_bits(time, bits, clock, edges=record)
    held_first = measure.sample_at(time, first, ends - HOLD_BEFORE, "v1")
    held_second = measure.sample_at(time, second, ends - HOLD_BEFORE, "v2")
    figures = [("sndr_db", measure.sndr_db(codes, args.tone_bin, args.cycles // (2 * osr))),
               ("v1_peak_mv", measure.peak_abs(held_first) * 1e3),
               ("v2_mean_mv", float(np.mean(held_second)) * 1e3),
               ("cycles", int(codes.size))]

    # Divide the run's cost by every clock cycle it simulated, sleep and wake included
    return figures + cost_figures(table, args.rusage)


def wake_terms(table, args, enable):
    time, clock = table.column("time"), table.column("clk")
    phase_ends = measure.held_times(time, clock, "both", HOLD_BEFORE)
    after = args.after_cycles * measure.clock_period(time, clock)
    return measure.wake_components(
        time, table.column(enable), table.column("ibias"),
        [table.column("v1cm"), table.column("v2cm")], args.vcm, table.column("rst"),
        phase_ends, after=after)


def loop_figures(table, args):
    """Replay error and held peaks of v1 and v2 over the cycles checked after the reset release."""
    time, clock, reset = table.column("time"), table.column("clk"), table.column("rst")
    cycles = args.after_cycles
    release = measure.clock_edges(time, reset, "falling", "rst")[0]

    # Take the end of phi1 in each cycle after the release, and the code sampled after it
    ends = measure.clock_edges(time, clock, "falling")
    ends = ends[ends > release][:cycles + 1]
    if ends.size < cycles + 1:
        raise ValueError(f"record holds {ends.size} ends of phi1 after the reset release, "
                         f"fewer than {cycles + 1}")
    rises = measure.clock_edges(time, clock, "rising")
    following = np.searchsorted(rises, ends[:-1])
    if np.any(following >= rises.size) or np.any(rises[np.minimum(following, rises.size - 1)] >= ends[1:]):
        raise ValueError("clk edges do not alternate after the reset release")
    again = measure.clock_edges(time, reset, "both", "rst")
    if np.any((again > release) & (again <= ends[-1])):
        raise ValueError("rst is asserted again inside the checked cycles")
    codes = measure.codes_from_bits(time, [table.column(f"dout{index}") for index in range(4)],
                                    clock, edges=rises[following])
    held = ends - HOLD_BEFORE
    first = measure.sample_at(time, table.column("v1"), held, "v1")
    second = measure.sample_at(time, table.column("v2"), held, "v2")
    sampled = measure.sample_at(time, table.column("u"), held[:-1], "u")

    # Compare v1 with the ideal integrator replayed on the run's own input and codes
    error = measure.replay_error_lsb(first, sampled, codes, args.lsb)
    progress(f"{cycles} cycles checked from {ends[0]:.6g} s, codes {codes.min()} to {codes.max()}")
    return [("replay_error_lsb", measure.peak_abs(error)),
            ("v1_peak_lsb", measure.peak_abs(first) / args.lsb),
            ("v2_peak_lsb", measure.peak_abs(second) / args.lsb)]


def run_wake(table, args):
    terms = wake_terms(table, args, "en")
    figures = [(name, terms[name]) for name in ("wake_us", "bias_us", "release_us")]
    if terms["cm_us"] is None:
        progress("no common-mode excursion after the reset release")
    else:
        figures.append(("cm_us", terms["cm_us"]))
    return figures + loop_figures(table, args) + cost_figures(table, args.rusage)


def run_sleep(table, args):
    pins = ("i_vdd", "i_refp", "i_refn", "i_vcm")
    currents = {pin: table.column(pin) for pin in pins}
    return [("idd_na", measure.sleep_current_na(currents, table.column("time"),
                                                args.from_us * 1e-6, args.to_us * 1e-6))]


def run_power(table, args):
    time, reset = table.column("time"), table.column("rst")
    if args.skip_cycles < 0 or args.cycles < 1:
        raise ValueError("--skip-cycles must not be negative and --cycles must be positive")

    # Average over whole cycles after the reset release
    release = measure.clock_edges(time, reset, "falling", "rst")[0]
    period = measure.clock_period(time, table.column("clk"))
    start = release + args.skip_cycles * period
    stop = start + args.cycles * period
    again = measure.clock_edges(time, reset, "both", "rst")
    if np.any((again > release) & (again <= stop)):
        raise ValueError("rst is asserted again inside the window")
    progress(f"window {start:.6g} to {stop:.6g} s, reset released at {release:.6g} s")
    powers = {pin: table.column(pin) for pin in ("p_vdd", "p_refp", "p_refn", "p_vcm")}
    return ([("power_uw", measure.pin_mean_sum(powers, time, start, stop, "power") * 1e6)]
            + cost_figures(table, args.rusage))


def run_start(table, args):
    time, supply = table.column("time"), table.column("vdd")
    terms = wake_terms(table, args, "vdd")

    # Count from the start of the ramp, not from its midpoint
    midpoint = measure.clock_edges(time, supply, "rising", "vdd")[0]
    return ([("settle_us", terms["wake_us"] + (midpoint - time[0]) * 1e6),
             ("ramp_midpoint_us", (midpoint - time[0]) * 1e6)]
            + loop_figures(table, args) + cost_figures(table, args.rusage))


def run_settle(table, args):
    time, output = table.column("time"), table.column("v1")
    errors = [measure.settling_error_pct(time, output, *window) for window in args.window]
    for number, error in enumerate(errors, start=1):
        progress(f"window {number}: error {error:.4g} %")
    return [("error_pct", max(errors))]


def decide_columns(table, comparators):
    columns = {name: table.column(name) for name in ("time", "strobe", "capture", "vdd", "inp", "inn", "yp", "yn")}
    for comparator in comparators:
        columns[f"c{comparator}"] = table.column(f"c{comparator}")
        columns[f"sp{comparator}"] = table.column(f"xflash.sp{comparator}")
        for tap in (comparator, 14 - comparator):
            columns[f"th{tap}"] = table.column(f"xflash.th{tap}")
    return columns


def run_decide(tables, args):
    cases = [decide.parse_case(text) for text in args.case]
    if args.skip_strobes < 0:
        raise ValueError("--skip-strobes must not be negative")
    if len(args.bench) != len(args.tight):
        raise ValueError(f"{len(args.bench)} bench runs of cases against {len(args.tight)} tight ones")
    if len(cases) % len(args.bench):
        raise ValueError(f"{len(cases)} cases do not split evenly over {len(args.bench)} runs")
    comparators = sorted({case[0] for case in cases} | set(args.bisect))
    bench = tables[:len(args.bench)]
    tight = tables[len(args.bench):2 * len(args.bench)]
    steps = tables[2 * len(args.bench):]

    # Replay the bisection, then read the same cases at the bench and tight options
    progress(f"decide: bisection over {len(steps)} runs")
    trips = decide.read_bisection([decide_columns(table, comparators) for table in steps], args.bisect,
                                  args.skip_strobes, report=progress)
    share = len(cases) // len(bench)
    settings = []
    for runs in (bench, tight):
        records = []
        for number, table in enumerate(runs):
            progress(f"decide: cases in {table.path}")
            records += decide.read_cases(decide_columns(table, comparators),
                                         cases[number * share:(number + 1) * share], args.skip_strobes,
                                         trips, label=table.path, report=progress)
        settings.append(records)
    return list(decide.summarise(settings, trips).items())


def run_flash_dc(table, args):
    if args.strobes < 4:
        raise ValueError("--strobes must be at least 4")
    time, u, phi1, strobe, supply = (table.column(name) for name in ("time", "u", "phi1", "strobe", "vdd"))
    comps = [table.column(f"comp{index}") for index in range(trips.COMPARATORS)]
    spares = [table.column(f"sp{index}") for index in range(trips.COMPARATORS)]

    # Read every decision and the input held ahead of it
    rises, states = trips.decisions(time, supply, strobe, comps, spares)
    if rises.size != args.strobes:
        raise ValueError(f"record holds {rises.size} strobes, expected {args.strobes}")
    held = trips.held_inputs(time, u, phi1, rises)
    progress(f"{rises.size} strobes, held input from {held.min():.4f} to {held.max():.4f} V")

    # Find the trips on both ramps
    found, missing = trips.trip_points(held, states, args.lsb, report=progress)
    figures, worst = trips.summarise(found, missing)
    if worst is None:
        progress(f"{len(missing)} trips not found, so no trip error is given")
    else:
        progress(f"worst trip: comparator {worst['comparator']} on the {worst['ramp']} ramp, "
                 f"{worst['error']:+.4f} LSB from nominal")
    return figures


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--data", required=True, help="ngspice wrdata file")
    top = argparse.ArgumentParser(prog="python3 -m ankora.post")
    kinds = top.add_subparsers(dest="kind", required=True)

    tran = kinds.add_parser("tran", parents=[common])
    tran.add_argument("--mode", required=True, choices=sorted(OSR))
    tran.add_argument("--cycles", required=True, type=int)
    tran.add_argument("--tone-bin", required=True, type=int)
    tran.add_argument("--skip-cycles", required=True, type=int)
    tran.add_argument("--rusage", required=True, help="ngspice `rusage all` output of the same run")
    tran.set_defaults(run=run_tran)

    for name, run in (("wake", run_wake), ("start", run_start)):
        wake = kinds.add_parser(name, parents=[common])
        wake.add_argument("--vcm", required=True, type=float)
        wake.add_argument("--after-cycles", required=True, type=int,
                          help="clock cycles after the reset release in which the common mode is checked")
        wake.add_argument("--lsb", required=True, type=float,
                          help="DAC LSB in volts, differential at the input")
        wake.add_argument("--rusage", required=True, help="ngspice `rusage all` output of the same run")
        wake.set_defaults(run=run)

    power = kinds.add_parser("power", parents=[common])
    power.add_argument("--skip-cycles", required=True, type=int, help="cycles after the reset release")
    power.add_argument("--cycles", required=True, type=int, help="cycles averaged")
    power.add_argument("--rusage", required=True, help="ngspice `rusage all` output of the same run")
    power.set_defaults(run=run_power)

    sleep = kinds.add_parser("sleep", parents=[common])
    sleep.add_argument("--from-us", required=True, type=float)
    sleep.add_argument("--to-us", required=True, type=float)
    sleep.set_defaults(run=run_sleep)

    settle = kinds.add_parser("settle", parents=[common])
    settle.add_argument("--window", required=True, type=float, nargs=3, action="append",
                        metavar=("START", "END", "FINAL"), help="seconds; the worst window is printed")
    settle.set_defaults(run=run_settle)

    flash = kinds.add_parser("decide")
    flash.add_argument("--bench", required=True, nargs="+",
                       help="wrdata file of each run of cases at the bench options, in case order")
    flash.add_argument("--tight", required=True, nargs="+",
                       help="wrdata file of each run of the same cases at the tight options")
    flash.add_argument("--steps", required=True, nargs="+",
                       help="wrdata file of each bisection run, in step order")
    flash.add_argument("--bisect", required=True, type=int, action="append",
                       help="comparator bisected in each step run, in strobe order")
    flash.add_argument("--case", required=True, action="append",
                       help="COMPARATOR:trip|nominal:OVERDRIVE_LSB, in strobe order")
    flash.add_argument("--skip-strobes", required=True, type=int, help="strobes before the first of each run")
    flash.set_defaults(run=run_decide)

    dc = kinds.add_parser("flash_dc", parents=[common])
    dc.add_argument("--strobes", required=True, type=int, help="strobes in the record, both ramps")
    dc.add_argument("--lsb", required=True, type=float, help="input LSB in volts")
    dc.set_defaults(run=run_flash_dc)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.kind == "decide":
            paths = [*args.bench, *args.tight, *args.steps]
        else:
            paths = [args.data]
        tables = [Table(path) for path in paths]
        for table in tables:
            progress(f"{args.kind}: read {table.data.shape[0]} rows of {len(table.names)} columns "
                     f"from {table.path}")
        subject = tables if args.kind == "decide" else tables[0]
        lines = [figure_line(name, value) for name, value in args.run(subject, args)]
    except (OSError, ValueError) as error:
        print(f"ankora.post {args.kind}: error: {error}", file=sys.stderr)
        return 1

    # Print figures only once every one is measured
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
