# Ankora model bench

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from ankora import measure, model, trips
from ankora.post import Table

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "model" / "ankora_model.sv", ROOT / "model" / "ankora_model_tb.sv"]

MODES = {"audio": {"audio": 1, "clock": 1048576.0, "osr": 32, "band_edge": 16384.0, "tone_bin": 53},
         "emg": {"audio": 0, "clock": 262144.0, "osr": 64, "band_edge": 2048.0, "tone_bin": 27}}
CYCLES = 16384
WARMUP = 512
AMPLITUDES_DBFS = (-12.0, -6.0, -3.0, -2.0, -1.0)
FULL_SCALE = 0.6
FLICKER_LOW = 4.0
INTEGRATOR2_GAIN = 0.5

# Flash runs at the audio clock
FLASH_PERIOD = 953.674e-9
ALPHA_CASES = ((0.2, 0.0, 0.0), (-0.2, 0.0, 0.0), (0.0, 0.035, 0.0), (0.0, -0.035, 0.0),
               (0.0, 0.0, 0.03), (0.0, 0.0, -0.03))
ROUNDS = 3

# Steps of int1_step.sp in LSB of u, one per integration window
STEP_LSB = (0, 0, -2, 2, -6, 6)


def progress(text):
    print(f"model: {text}".replace("=", ":"), flush=True)


def figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


class Runs:
    """ngspice and Icarus runs in the bench's folder, each in a folder of its own."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spice_cpu = 0.0
        self.model_cpu = 0.0

    def _child_cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def spice(self, deck, name, lines=()):
        """Run a deck of benches/model with lines added ahead of its .control block."""
        text = (DECKS / deck).read_text()
        if "\n.control" not in text:
            raise ValueError(f"{deck} has no .control block")
        text = text.replace("\n.control", "\n" + "".join(f"{line}\n" for line in lines) + ".control", 1)
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        (place / deck).write_text(text)
        before = self._child_cpu()
        done = subprocess.run(["ngspice", "-b", deck], cwd=place, capture_output=True, text=True)
        self.spice_cpu += self._child_cpu() - before
        log = done.stdout + done.stderr
        (place / "ngspice.log").write_text(log)
        failure = model.spice_failure(log)
        if done.returncode != 0 or failure:
            raise ValueError(f"ngspice run {name} failed ({failure or f'exit code {done.returncode}'}); "
                             f"see {place / 'ngspice.log'}")
        return place, log

    def compile(self):
        target = self.folder / "ankora_model.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise ValueError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
        return target

    def model(self, program, parameters, codes, tone_bin, amplitude):
        before = self._child_cpu()
        done = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+codes={codes}",
                               f"+cycles={CYCLES}", f"+warmup={WARMUP}", f"+tone_bin={tone_bin}",
                               f"+amplitude={amplitude:.9g}"], capture_output=True, text=True)
        self.model_cpu += self._child_cpu() - before
        output = done.stdout + done.stderr
        if done.returncode != 0 or "codes written" not in output or "FATAL" in output:
            raise ValueError(f"model run for {codes.name} failed: {output.strip()[:400]}")
        return model.read_codes(codes, CYCLES)


def measure_ota1(runs, mode):
    settings = MODES[mode]
    _, log = runs.spice("ota1.sp", f"ota1_{mode}", [f".param audio={settings['audio']}"])
    values = model.read_printed(log, ["dc_gain_db", "noise_thermal_v2", "noise_flicker_v2"])
    progress(f"OTA1 {mode}: gain {values['dc_gain_db']:.2f} dB, thermal {values['noise_thermal_v2']:.4g} "
             f"V^2, flicker {values['noise_flicker_v2']:.4g} V^2 in band (estimates from .noise)")
    return values


def measure_capacitors(runs):
    _, log = runs.spice("caps.sp", "caps")
    names = ["idle_p", "all_n", "ci1_p", "ci1_n"]
    names += [f"unit_p{index}" for index in range(model.UNITS)]
    names += [f"others_n{index}" for index in range(model.UNITS)]
    capacitors = model.dac_capacitors(model.read_printed(log, names))
    units = capacitors["units"]
    progress(f"DAC units {units.mean() * 1e15:.3f} fF mean, {model.mismatch_pct(units):.4f} % spread, "
             f"Ci1 {capacitors['integrating_cap'] * 1e12:.4f} pF")
    return capacitors


def measure_settling(runs, mode, a1):
    settings = MODES[mode]
    place, _ = runs.spice("int1_step.sp", f"int1_step_{mode}", [f".param audio={settings['audio']}"])
    table = Table(place / "int1_step.dat")
    expected = [a1 * lsb * model.LSB for lsb in STEP_LSB]
    summary, steps = model.settling(table.column("time"), table.column("v1"), table.column("phi1"),
                                    table.column("phi2"), table.column("phi2d"), expected)
    for step in steps:
        constant = step["time_constant"]
        shown = "none" if constant is None else f"{constant * 1e9:.2f} ns"
        progress(f"int1 {mode}: step {step['step'] * 1e3:+.1f} mV, feedthrough {step['feedthrough']:.3f}, "
                 f"slope {step['slew_rate'] * 1e-6:.3f} V/us, time constant {shown}, "
                 f"error {step['error_pct']:.4f} %")
    return summary


def flash_sources(levels):
    """PWL sources for the flash deck: one (u, v1, v2) level per cycle, each set a quarter period
    into the cycle's phi1 and held to the next."""
    sources = []
    for name, column, sign in (("up_s", 0, 1), ("un_s", 0, -1), ("a1p_s", 1, 1), ("a1n_s", 1, -1),
                               ("a2p_s", 2, 1), ("a2n_s", 2, -1)):
        points = [f"0 {0.6 + sign * levels[0][column] / 2:.9g}"]
        for cycle in range(1, len(levels)):
            moment = (cycle + 0.25) * FLASH_PERIOD
            before = 0.6 + sign * levels[cycle - 1][column] / 2
            after = 0.6 + sign * levels[cycle][column] / 2
            points.append(f"{moment:.9g} {before:.9g} {moment + 1e-9:.9g} {after:.9g}")
        sources.append(f"V{name} {name} 0 PWL({' '.join(points)})")
    return [f".param tper={FLASH_PERIOD:.9g} cycles={len(levels)}"] + sources


def flash_run(runs, name, levels):
    """Held inputs, decisions and adder outputs at every strobe after the first, which is a warm-up."""
    place, _ = runs.spice("flash.sp", name, flash_sources(levels))
    table = Table(place / "flash.dat")
    time = table.column("time")
    comps = [table.column(f"comp{index}") for index in range(model.COMPARATORS)]
    spares = [table.column(f"sp{index}") for index in range(model.COMPARATORS)]
    rises, states = trips.decisions(time, table.column("vdd"), table.column("strobe"), comps, spares)
    if rises.size != len(levels):
        raise ValueError(f"flash run {name} holds {rises.size} strobes, expected {len(levels)}")
    held = trips.held_inputs(time, table.column("u"), table.column("phi1"), rises)
    outputs = measure.sample_at(time, table.column("y"), rises - 1e-9, "y")
    return held[1:], states[1:], outputs[1:]


def measure_flash(runs):
    search = model.TripSearch()

    # Adder cases and the staircase in one run
    staircase = search.staircase()
    levels = [(0.0, 0.0, 0.0), *ALPHA_CASES, *((level, 0.0, 0.0) for level in staircase)]
    held, states, outputs = flash_run(runs, "flash_staircase", levels)
    cases = len(ALPHA_CASES)
    applied = np.array(ALPHA_CASES)
    pairs = [[(applied[index, column], outputs[index]) for index in (2 * column, 2 * column + 1)]
             for column in range(3)]
    gains = model.adder_gains(*pairs)
    progress(f"adder: alpha {gains['alpha']:.5f}, v1 weight {gains['weight_v1']:.4f}, "
             f"v2 weight {gains['weight_v2']:.4f}")
    search.bracket(held[cases:], states[cases:])
    bubbles = model.bubbles(states[cases:])

    # Bisection rounds
    for number in range(1, ROUNDS + 1):
        levels = [(0.0, 0.0, 0.0), *((level, 0.0, 0.0) for level in search.midpoints())]
        held, states, _ = flash_run(runs, f"flash_round{number}", levels)
        search.record(held, states)
        bubbles += model.bubbles(states)
    found, resolution = search.trips()
    errors = (found - model.LSB * (np.arange(model.COMPARATORS) - 7)) / model.LSB
    progress("trip errors in LSB: " + " ".join(f"{error:+.3f}" for error in errors))
    for comparator in sorted(search.beyond):
        progress(f"comparator {comparator} decides the same way over the whole staircase, "
                 f"taken to trip at {search.beyond[comparator] / model.LSB:+g} LSB")
    return gains, found, errors, resolution, bubbles, len(search.beyond)


def parameters(mode, gains, found, capacitors, ota1, settled, temperature, seed):
    settings = MODES[mode]
    units = capacitors["units"]
    values = {"alpha": gains["alpha"], "weight_v1": gains["weight_v1"], "weight_v2": gains["weight_v2"],
              "integrator2_gain": INTEGRATOR2_GAIN, "reference": model.REFERENCE,
              "integrating_cap": capacitors["integrating_cap"],
              "ota1_gain": 10 ** (ota1["dc_gain_db"] / 20),
              "time_constant": settled["time_constant"], "slew_rate": settled["slew_rate"],
              "feedthrough": settled["feedthrough"], "window": settled["window"],
              "ktc_variance": model.ktc_variance(units.sum(), temperature),
              "thermal_variance": ota1["noise_thermal_v2"] * settings["osr"],
              "flicker_power": ota1["noise_flicker_v2"], "flicker_low": FLICKER_LOW,
              "band_edge": settings["band_edge"], "clock": settings["clock"], "seed": seed, "dwa": 1}
    values.update({f"threshold_{index}": trip for index, trip in enumerate(found)})
    values.update({f"unit_{index}": unit for index, unit in enumerate(units)})
    return values


def sweep(runs, program, mode, values):
    settings = MODES[mode]
    path = runs.folder / f"model_{mode}.txt"
    path.write_text(model.parameter_text(values))
    results = []
    for level in AMPLITUDES_DBFS:
        amplitude = FULL_SCALE * 10 ** (level / 20)
        codes = runs.model(program, path, runs.folder / f"codes_{mode}_{-level:g}dbfs.txt",
                           settings["tone_bin"], amplitude)
        sndr = measure.sndr_db(codes, settings["tone_bin"], CYCLES // (2 * settings["osr"]))
        progress(f"{mode} at {level:g} dBFS: SNDR {sndr:.2f} dB")
        results.append((level, sndr))
    return max(results, key=lambda result: result[1])


def environment():
    wanted = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in wanted if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set: run the bench through signoff")
    seed = os.environ.get("SIGNOFF_SEED", "") or "0"
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]), int(seed)


def run():
    folder, temperature, sample = environment()
    runs = Runs(folder)
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, sample {sample or 'none'}, in {folder}")

    # Block runs
    capacitors = measure_capacitors(runs)
    a1 = capacitors["units"].sum() / capacitors["integrating_cap"]
    ota1 = {mode: measure_ota1(runs, mode) for mode in MODES}
    settled = {mode: measure_settling(runs, mode, a1) for mode in MODES}
    gains, found, errors, resolution, bubbles, beyond = measure_flash(runs)
    progress(f"block runs took {runs.spice_cpu:.1f} s of CPU")

    # Model sweeps
    program = runs.compile()
    peaks = {}
    for number, mode in enumerate(MODES, start=1):
        values = parameters(mode, gains, found, capacitors, ota1[mode], settled[mode], temperature,
                            (sample % 100000) * 10 + number)
        peaks[mode] = sweep(runs, program, mode, values)

    units = capacitors["units"]
    lines = [figure("sndr_audio_db", peaks["audio"][1]), figure("sndr_emg_db", peaks["emg"][1]),
             figure("peak_audio_dbfs", peaks["audio"][0]), figure("peak_emg_dbfs", peaks["emg"][0]),
             figure("alpha", gains["alpha"]), figure("weight_v1", gains["weight_v1"]),
             figure("weight_v2", gains["weight_v2"]),
             figure("trip_error_lsb", float(np.max(np.abs(errors)))),
             figure("trip_offset_lsb", float(np.mean(errors))),
             figure("trip_resolution_lsb", resolution / model.LSB), figure("trips_beyond", beyond),
             figure("flash_bubbles", bubbles),
             figure("dac_unit_ff", float(units.mean()) * 1e15),
             figure("dac_mismatch_pct", model.mismatch_pct(units)), figure("a1", a1)]
    for mode in MODES:
        osr = MODES[mode]["osr"]
        lines += [figure(f"ota1_gain_{mode}_db", ota1[mode]["dc_gain_db"]),
                  figure(f"tau_{mode}_ns", settled[mode]["time_constant"] * 1e9),
                  figure(f"slew_{mode}_v_per_us", settled[mode]["slew_rate"] * 1e-6),
                  figure(f"feedthrough_{mode}", settled[mode]["feedthrough"]),
                  figure(f"window_{mode}_ns", settled[mode]["window"] * 1e9),
                  figure(f"settle_{mode}_pct", settled[mode]["error_pct"]),
                  figure(f"settle_model_{mode}_pct", settled[mode]["model_error_pct"]),
                  figure(f"noise_ktc_{mode}_v2", model.ktc_variance(units.sum(), temperature) / osr),
                  figure(f"noise_thermal_{mode}_v2", ota1[mode]["noise_thermal_v2"]),
                  figure(f"noise_flicker_{mode}_v2", ota1[mode]["noise_flicker_v2"])]
    lines += [figure("spice_cpu_s", runs.spice_cpu), figure("model_cpu_s", runs.model_cpu)]
    return lines


def main():
    try:
        lines = run()
    except (OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"ankora.model_bench: {error}", file=sys.stderr)
        return 1

    # Print figures only once every one is measured
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
