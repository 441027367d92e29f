# Ankora real-number model tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankora import measure, model  # noqa: E402

SOURCES = [ROOT / "model" / "ankora_model.sv", ROOT / "model" / "ankora_model_tb.sv"]
LSB = 0.08
MODES = {"audio": {"osr": 32, "clock": 1048576.0, "band_edge": 16384.0, "tone_bin": 53},
         "emg": {"osr": 64, "clock": 262144.0, "band_edge": 2048.0, "tone_bin": 27}}


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "ankora_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return target


def ideal(mode="audio"):
    """An ideal loop: no noise, no mismatch, settling far faster than the window."""
    values = {"alpha": 0.17, "weight_v1": 2.0, "weight_v2": 2.0, "integrator2_gain": 0.5,
              "reference": 0.6, "integrating_cap": 15 * 133e-15, "ota1_gain": 1e12,
              "time_constant": 1e-12, "slew_rate": 1e12, "feedthrough": 0.0, "window": 420e-9,
              "ktc_variance": 0.0, "thermal_variance": 0.0, "flicker_power": 0.0, "flicker_low": 4.0,
              "band_edge": MODES[mode]["band_edge"], "clock": MODES[mode]["clock"], "seed": 1, "dwa": 1}
    values.update({f"threshold_{index}": (index - 7) * LSB for index in range(15)})
    values.update({f"unit_{index}": 133e-15 for index in range(15)})
    return values


def simulate(program, folder, values, dbfs, mode="audio", cycles=16384, dither=0.0, text=None):
    """Run one record and return (completed process, codes or None)."""
    parameters = folder / "parameters.txt"
    parameters.write_text(model.parameter_text(values) if text is None else text)
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}", f"+codes={codes}",
                           f"+cycles={cycles}", "+warmup=512", f"+tone_bin={MODES[mode]['tone_bin']}",
                           f"+amplitude={0.6 * 10 ** (dbfs / 20):.9g}", f"+dither={dither:.9g}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return done, None
    return done, model.read_codes(codes, cycles)


def sndr(program, folder, values, dbfs, mode="audio", cycles=16384, dither=0.0):
    done, codes = simulate(program, folder, values, dbfs, mode, cycles, dither)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.sndr_db(codes, MODES[mode]["tone_bin"], cycles // (2 * MODES[mode]["osr"]))


# Ideal loop against the reference figures

@pytest.mark.parametrize("mode, reference", [("audio", 80.3), ("emg", 88.4)])
def test_ideal_loop_gives_the_reference_sndr(program, tmp_path, mode, reference):
    # The reference is an ideal loop with a white dither of 1e-4 of full scale per sample,
    # a -6 dBFS tone and a long record.
    print(f"model: ideal loop, {mode}, 65536 cycles, -6 dBFS, dither 1e-4 of full scale")
    found = sndr(program, tmp_path, ideal(mode), -6, mode, cycles=65536, dither=0.6e-4)
    print(f"model: {found:.2f} dB against {reference} dB")
    assert found == pytest.approx(reference, abs=1.0)


def test_ideal_loop_has_second_order_shaping(program, tmp_path):
    print("model: ideal loop without dither, audio against EMG")
    audio = sndr(program, tmp_path, ideal("audio"), -6, "audio")
    emg = sndr(program, tmp_path, ideal("emg"), -6, "emg")
    # Doubling the OSR of a second-order loop gains 15 dB
    assert 11 < emg - audio < 19


# Impairments

def test_dwa_shapes_unit_mismatch(program, tmp_path):
    print("model: 2 % unit mismatch with and without DWA")
    values = ideal()
    errors = np.random.default_rng(1).standard_normal(15)
    values.update({f"unit_{index}": 133e-15 * (1 + 0.02 * error) for index, error in enumerate(errors)})
    reference = sndr(program, tmp_path, ideal(), -6)
    rotated = sndr(program, tmp_path, values, -6)
    values["dwa"] = 0
    fixed = sndr(program, tmp_path, values, -6)
    print(f"model: ideal {reference:.1f} dB, DWA {rotated:.1f} dB, fixed order {fixed:.1f} dB")
    assert reference - 4 < rotated <= reference + 1
    assert fixed < rotated - 10


def test_threshold_offsets_lower_sndr(program, tmp_path):
    print("model: thresholds 0.4 LSB off, alternating")
    values = ideal()
    values.update({f"threshold_{index}": (index - 7 + 0.4 * (-1) ** index) * LSB for index in range(15)})
    reference = sndr(program, tmp_path, ideal(), -6)
    offset = sndr(program, tmp_path, values, -6)
    print(f"model: {reference:.1f} dB ideal, {offset:.1f} dB with offsets")
    assert offset < reference - 2


def test_missing_top_threshold_overloads_at_full_scale(program, tmp_path):
    # A comparator that never trips takes the top DAC level away, so a tone near full scale
    # overloads the loop.
    print("model: comparator 14 beyond reach, -1 dBFS")
    values = ideal()
    values["threshold_14"] = 13 * LSB
    reference = sndr(program, tmp_path, ideal(), -1)
    missing = sndr(program, tmp_path, values, -1)
    print(f"model: {reference:.1f} dB ideal, {missing:.1f} dB without the top threshold")
    assert missing < reference - 10


@pytest.mark.parametrize("slew_rate, drop", [(5e6, None), (0.5e6, 15)])
def test_slewing_lowers_sndr_only_when_slow(program, tmp_path, slew_rate, drop):
    print(f"model: settling with {slew_rate * 1e-6:g} V/us, 30 ns, feedthrough 0.65")
    values = ideal()
    values.update({"slew_rate": slew_rate, "time_constant": 30e-9, "feedthrough": 0.65})
    reference = sndr(program, tmp_path, ideal(), -6)
    settled = sndr(program, tmp_path, values, -6)
    print(f"model: {reference:.1f} dB ideal, {settled:.1f} dB")
    if drop is None:
        assert settled == pytest.approx(reference, abs=1.0)
    else:
        assert settled < reference - drop


def test_long_time_constant_lowers_sndr(program, tmp_path):
    print("model: 200 ns time constant in a 420 ns window")
    values = ideal()
    values.update({"slew_rate": 1e9, "time_constant": 200e-9, "feedthrough": 0.65})
    reference = sndr(program, tmp_path, ideal(), -6)
    slow = sndr(program, tmp_path, values, -6)
    print(f"model: {reference:.1f} dB ideal, {slow:.1f} dB")
    assert slow < reference - 1


def test_finite_gain_leaks_the_integrator(program, tmp_path):
    print("model: OTA1 gain of 10")
    values = ideal()
    values["ota1_gain"] = 10.0
    reference = sndr(program, tmp_path, ideal(), -6)
    leaky = sndr(program, tmp_path, values, -6)
    print(f"model: {reference:.1f} dB ideal, {leaky:.1f} dB")
    assert leaky < reference - 2


# Noise against its in-band power

@pytest.mark.parametrize("name", ["thermal_variance", "ktc_variance"])
def test_white_noise_lands_in_band_divided_by_the_osr(program, tmp_path, name):
    print(f"model: {name} of 32e-8 V^2 a sample, 1e-8 V^2 in band at OSR 32")
    signal = (0.6 * 10 ** (-6 / 20)) ** 2 / 2
    quantization = signal / 10 ** (sndr(program, tmp_path, ideal(), -6) / 10)
    values = ideal()
    values[name] = 32e-8
    found = sndr(program, tmp_path, values, -6)
    expected = 10 * np.log10(signal / (1e-8 + quantization))
    print(f"model: {found:.2f} dB against {expected:.2f} dB")
    assert found == pytest.approx(expected, abs=1.0)


def test_flicker_noise_is_added_in_band_whole(program, tmp_path):
    # Part of the flicker power below the record's first bins goes into the fitted offset and
    # tone, so somewhat less than the whole is counted.
    print("model: flicker of 1e-8 V^2 from 16 Hz to the band edge")
    signal = (0.6 * 10 ** (-6 / 20)) ** 2 / 2
    quantization = signal / 10 ** (sndr(program, tmp_path, ideal(), -6) / 10)
    values = ideal()
    values["flicker_power"] = 1e-8
    found = sndr(program, tmp_path, values, -6)
    inband = signal / 10 ** (found / 10) - quantization
    print(f"model: {inband:.3g} V^2 counted in band")
    assert 0.6e-8 < inband < 1.25e-8


def test_seed_sets_the_noise(program, tmp_path):
    print("model: two seeds, same seed twice")
    values = ideal()
    values["thermal_variance"] = 32e-8
    _, first = simulate(program, tmp_path, values, -6)
    _, again = simulate(program, tmp_path, values, -6)
    values["seed"] = 2
    _, other = simulate(program, tmp_path, values, -6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# Parameter file

def test_parameter_file_round_trip_is_read_whole(program, tmp_path):
    print("model: parameter file in another order")
    text = model.parameter_text(ideal())
    lines = text.splitlines()
    done, codes = simulate(program, tmp_path, None, -6, text="\n".join(reversed(lines)) + "\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert codes.size == 16384


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("window ")], "lacks parameter window"),
    (lambda lines: [line for line in lines if not line.startswith("unit_9 ")], "lacks parameter unit_9"),
    (lambda lines: lines + ["window 4e-7"], "given twice"),
    (lambda lines: lines + ["windows 4e-7"], "unknown parameter"),
    (lambda lines: lines + ["unit_15 1e-13"], "unknown parameter"),
    (lambda lines: lines + ["unit_3x 1e-13"], "unknown parameter"),
    (lambda lines: [line.replace("alpha 0.17", "alpha abc") for line in lines], "not a name and a number"),
])
def test_bad_parameter_file_stops_the_run(program, tmp_path, change, message):
    print(f"model: parameter file that must fail with '{message}'")
    lines = change(model.parameter_text(ideal()).splitlines())
    done, codes = simulate(program, tmp_path, None, -6, text="\n".join(lines) + "\n")
    assert done.returncode != 0
    assert codes is None
    assert message in done.stdout + done.stderr


def test_missing_parameter_file_stops_the_run(program, tmp_path):
    print("model: no parameter file")
    done = subprocess.run(["vvp", "-n", str(program), f"+parameters={tmp_path / 'absent.txt'}",
                           f"+codes={tmp_path / 'codes.txt'}", "+cycles=1024", "+warmup=0",
                           "+tone_bin=5", "+amplitude=0.3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr
