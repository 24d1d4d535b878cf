import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.iip3 import SweepError, WaveformError, file_fundamental, intercept, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQ = 2.44e9
SAMPLES_PER_PERIOD = 32
JUNK_PERIODS = 5
PERIODS = 20
AMPLITUDES = [5e-3, 10e-3, 15e-3, 20e-3]
A1 = 8 * np.exp(0.4j)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def write_waveform(path, steady):
    time = np.arange((JUNK_PERIODS + PERIODS) * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * FREQ)
    voltage = steady(time)

    # start-up junk that would spoil the fundamental if it were kept
    junk = time < JUNK_PERIODS / FREQ
    voltage[junk] += 0.5 + 0.3 * np.sin(2 * np.pi * FREQ * time[junk] + 1.0)

    path.write_text("".join(f" {t:.9e}  {v:.9e} \n" for t, v in zip(time, voltage)))
    return path


def polynomial_sweep(directory, a1, a3, a5=0, amplitudes=AMPLITUDES):
    files = {}
    for amplitude in amplitudes:
        response = a1 * amplitude + 0.75 * a3 * amplitude**3 + 0.625 * a5 * amplitude**5

        def steady(time, response=response, amplitude=amplitude):
            phase = 2 * np.pi * FREQ * time
            return np.real(response * np.exp(1j * phase)) + 0.2 * amplitude**2 * np.cos(3 * phase) + 0.01

        files[amplitude] = write_waveform(directory / f"tone_{amplitude * 1e3:g}mV.txt", steady)
    return files


def tanh_sweep(directory, amplitudes, gain=10.0):
    files = {}
    for amplitude in amplitudes:

        def steady(time, amplitude=amplitude):
            return np.tanh(gain * amplitude * np.cos(2 * np.pi * FREQ * time))

        files[amplitude] = write_waveform(directory / f"tanh_{amplitude * 1e3:g}mV.txt", steady)
    return files


def run_cli(*arguments):
    command = [sys.executable, "-m", "measure.iip3", "--freq", str(FREQ), *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# fundamental extraction

def test_fundamental_discards_leading_junk(tmp_path):
    response = 0.3 * np.exp(-1.1j)
    path = write_waveform(tmp_path / "tone.txt", lambda time: np.real(response * np.exp(2j * np.pi * FREQ * time)))

    assert abs(file_fundamental(path, FREQ, PERIODS) - response) < 1e-6
    assert abs(file_fundamental(path, FREQ, PERIODS + JUNK_PERIODS) - response) > 0.03


def test_memoryless_tanh_matches_series(tmp_path):
    # tanh(g x) = g x - (g x)^3 / 3 + ..., so A_IIP3 = 2 / g = 0.2 V, 0.4 mW in 50 ohm
    result = measure(tanh_sweep(tmp_path, AMPLITUDES), FREQ)

    assert result.iip3_dbm == pytest.approx(-3.979, abs=0.02)
    assert result.gain_db == pytest.approx(20.0, abs=0.01)
    assert result.a3_sign == -1


# cubic fit

@pytest.mark.parametrize("ratio, sign, phase", [(-40, -1, 180), (40, 1, 0), (40j, 1, 90)])
def test_complex_cubic(tmp_path, ratio, sign, phase):
    # |a3/a1| = 40 / V^2 gives A_IIP3^2 = 1/30 V^2, 0.333 mW in 50 ohm
    result = measure(polynomial_sweep(tmp_path, A1, ratio * A1), FREQ)

    assert result.iip3_dbm == pytest.approx(-4.771, abs=0.05)
    assert result.gain_db == pytest.approx(18.062, abs=0.01)
    assert abs(result.a3_phase_deg) == pytest.approx(phase, abs=0.5)
    if phase != 90:
        assert result.a3_sign == sign


def test_fifth_order_does_not_bias_a3(tmp_path):
    amplitudes = [15e-3, 30e-3, 45e-3, 60e-3]
    files = polynomial_sweep(tmp_path, A1, 280 * A1, -3e4 * A1, amplitudes)

    result = measure(files, FREQ)

    assert result.iip3_dbm == pytest.approx(-13.222, abs=0.02)
    assert result.a3 / result.a1 == pytest.approx(280, rel=1e-3)
    assert result.a3_sign == 1


def test_cubic_departs_three_to_one(tmp_path):
    result = measure(polynomial_sweep(tmp_path, A1, -40 * A1), FREQ)

    assert result.deviation_slope == pytest.approx(3.0, abs=0.01)


def test_fifth_order_bends_the_departure(tmp_path):
    # with a5 against a3 the departure grows by 2.75 on a log-log scale, not 3
    amplitudes = [15e-3, 30e-3, 45e-3, 60e-3]
    result = measure(polynomial_sweep(tmp_path, A1, 280 * A1, -3e4 * A1, amplitudes), FREQ)

    assert result.deviation_slope == pytest.approx(2.75, abs=0.02)


def test_source_resistance_scales_power(tmp_path):
    files = polynomial_sweep(tmp_path, A1, -40 * A1)

    assert measure(files, FREQ, rs=25.0).iip3_dbm == pytest.approx(-4.771 + 3.010, abs=0.05)


def test_gate_rejects_deep_compression(tmp_path):
    files = tanh_sweep(tmp_path, [50e-3, 100e-3, 150e-3, 200e-3])

    with pytest.raises(SweepError, match="compression"):
        measure(files, FREQ)


@pytest.mark.parametrize(
    "amplitudes",
    [[1e-3, 2e-3, 3e-3], [1e-3, 2e-3, 2e-3, 3e-3], [-1e-3, 1e-3, 2e-3, 3e-3]],
    ids=["three", "repeated", "negative"],
)
def test_sweep_checks(amplitudes):
    with pytest.raises(SweepError):
        intercept(amplitudes, [complex(a) for a in amplitudes])


# garbled input files

GARBLED = [
    ("waveform_truncated.txt", "periods"),
    ("waveform_non_numeric.txt", "non-numeric"),
    ("waveform_uneven_step.txt", "uneven time step"),
    ("waveform_short_line.txt", "column"),
    ("waveform_time_not_increasing.txt", "not strictly increasing"),
    ("waveform_empty.txt", "empty"),
    ("waveform_missing.txt", "no such file"),
]


@pytest.mark.parametrize("name, fault", GARBLED)
def test_garbled_file_raises(name, fault):
    path = CASES / name
    assert path.exists() != (name == "waveform_missing.txt")

    with pytest.raises(WaveformError, match=fault) as error:
        file_fundamental(path, FREQ, PERIODS)
    assert name in str(error.value)


# command line

def test_cli_end_to_end(tmp_path):
    files = polynomial_sweep(tmp_path, A1, 40j * A1)

    completed = run_cli("--periods", PERIODS, *(f"{a}={path}" for a, path in files.items()))

    assert completed.returncode == 0, completed.stderr
    figures = dict(FIGURE.findall(completed.stdout))
    assert list(figures) == ["iip3_dbm", "gain_db", "a3_phase_deg", "a3_sign", "deviation_slope"]
    assert float(figures["iip3_dbm"]) == pytest.approx(-4.771, abs=0.05)
    assert float(figures["gain_db"]) == pytest.approx(18.062, abs=0.01)
    assert float(figures["a3_phase_deg"]) == pytest.approx(90, abs=0.5)
    assert float(figures["deviation_slope"]) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("name, fault", GARBLED)
def test_cli_garbled_file_fails(tmp_path, name, fault):
    files = polynomial_sweep(tmp_path, A1, -40 * A1)
    files[AMPLITUDES[-1]] = CASES / name

    completed = run_cli(*(f"{a}={path}" for a, path in files.items()))

    assert completed.returncode == 1
    assert not FIGURE.search(completed.stdout)
    assert name in completed.stderr and fault in completed.stderr


def test_cli_gate_fails(tmp_path):
    files = tanh_sweep(tmp_path, [50e-3, 100e-3, 150e-3, 200e-3])

    completed = run_cli(*(f"{a}={path}" for a, path in files.items()))

    assert completed.returncode == 1
    assert not FIGURE.search(completed.stdout)
    assert "compression" in completed.stderr
