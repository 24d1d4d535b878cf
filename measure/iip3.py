import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP_TOLERANCE = 1e-3
GATE_DB = 0.3


class WaveformError(ValueError):
    pass


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Iip3Result:
    iip3_dbm: float
    gain_db: float
    a3_phase_deg: float
    a3_sign: int
    a1: complex
    a3: complex
    a5: complex
    deviation_slope: float


def read_waveform(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    # parse time and value columns
    time, voltage = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise WaveformError(f"{path}: line {number} has a single column, need time and value")
        try:
            pair = [float(field) for field in fields[:2]]
        except ValueError:
            raise WaveformError(f"{path}: line {number} has a non-numeric field: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise WaveformError(f"{path}: line {number} has a non-finite value: {line.strip()!r}")
        time.append(pair[0])
        voltage.append(pair[1])
    if not time:
        raise WaveformError(f"{path}: file is empty")
    time = np.array(time)
    voltage = np.array(voltage)

    # time axis checks
    step = np.diff(time)
    if np.any(step <= 0):
        sample = int(np.argmax(step <= 0)) + 2
        raise WaveformError(f"{path}: time is not strictly increasing at sample {sample}")
    if step.size:
        mean = (time[-1] - time[0]) / step.size
        deviation = np.max(np.abs(step - mean)) / mean
        if deviation > STEP_TOLERANCE:
            raise WaveformError(
                f"{path}: uneven time step (deviation {deviation:.2g} of the mean step); "
                "run linearize before wrdata"
            )
    return time, voltage


def fundamental(time, voltage, freq, periods=20):
    if freq <= 0 or periods < 1:
        raise ValueError("frequency and number of periods must be positive")
    held = (time[-1] - time[0]) * freq
    count = round(periods * (time.size - 1) / held) if held > 0 else 0
    if not 0 < count <= time.size:
        raise WaveformError(
            f"holds {held:.2f} periods at {freq:g} Hz, {periods} whole periods requested (truncated file?)"
        )

    # project the last whole periods onto the fundamental
    time = time[-count:]
    voltage = voltage[-count:]
    return complex(2 / count * np.sum(voltage * np.exp(-2j * np.pi * freq * time)))


def file_fundamental(path, freq, periods=20):
    time, voltage = read_waveform(path)
    try:
        return fundamental(time, voltage, freq, periods)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None


def fit_sweep(amplitudes, fundamentals):
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)

    # Normalize the amplitudes before solving; the raw A^5 column is some
    # six decades below the A column and would spoil the conditioning.
    scale = amplitudes.max()
    normalized = amplitudes / scale
    basis = np.column_stack([normalized, 0.75 * normalized**3, 0.625 * normalized**5])
    solution = np.linalg.lstsq(basis, fundamentals, rcond=None)[0]
    a1, a3, a5 = solution / np.array([scale, scale**3, scale**5])
    return complex(a1), complex(a3), complex(a5)


def deviation_slope(amplitudes, fundamentals, a1):
    """Log-log slope of the fundamental's departure from a1 A; 3 where the third-order term rules."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    deviation = np.abs(np.asarray(fundamentals, dtype=complex) - a1 * amplitudes)
    if np.any(deviation == 0):
        raise SweepError("no departure from the linear term at some amplitude")
    return float(np.polyfit(np.log(amplitudes), np.log(deviation), 1)[0])


def _iip3_dbm(a1, a3, rs):
    if a3 == 0:
        raise SweepError("no third-order response, IIP3 is unbounded")
    amplitude = math.sqrt(4 / 3 * abs(a1) / abs(a3))
    return 10 * math.log10(amplitude**2 / (2 * rs) / 1e-3)


def intercept(amplitudes, fundamentals, rs=50.0):
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)

    # sweep checks
    if amplitudes.shape != fundamentals.shape or amplitudes.ndim != 1:
        raise SweepError("need one fundamental per amplitude")
    if amplitudes.size < 4:
        raise SweepError(f"need at least 4 amplitudes, got {amplitudes.size}")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise SweepError("amplitudes must be positive")
    if np.unique(amplitudes).size != amplitudes.size:
        raise SweepError("amplitudes must be distinct")
    if rs <= 0:
        raise SweepError("source resistance must be positive")

    a1, a3, a5 = fit_sweep(amplitudes, fundamentals)
    iip3_dbm = _iip3_dbm(a1, a3, rs)

    # robustness gate
    keep = amplitudes < amplitudes.max()
    refit = fit_sweep(amplitudes[keep], fundamentals[keep])
    shift = _iip3_dbm(refit[0], refit[1], rs) - iip3_dbm
    if abs(shift) > GATE_DB:
        raise SweepError(
            f"IIP3 moves by {shift:+.2f} dB without the largest amplitude "
            f"({amplitudes.max():g} V); the sweep reaches too far into compression "
            "for a fifth-order fit"
        )

    ratio = a3 / a1
    return Iip3Result(
        iip3_dbm=iip3_dbm,
        gain_db=20 * math.log10(abs(a1)),
        a3_phase_deg=math.degrees(np.angle(ratio)),
        a3_sign=1 if ratio.real >= 0 else -1,
        a1=a1,
        a3=a3,
        a5=a5,
        deviation_slope=deviation_slope(amplitudes, fundamentals, a1),
    )


def measure(files, freq, rs=50.0, periods=20):
    amplitudes = list(files)
    fundamentals = [file_fundamental(files[amplitude], freq, periods) for amplitude in amplitudes]
    return intercept(amplitudes, fundamentals, rs)


def _sweep_entry(text):
    amplitude, separator, path = text.partition("=")
    try:
        value = float(amplitude)
    except ValueError:
        value = None
    if not separator or not path or value is None:
        raise SweepError(f"expected AMPLITUDE=FILE with the amplitude in volts, got {text!r}")
    return value, path


class _Parser(argparse.ArgumentParser):
    # Exit 1 on usage errors too, so every failure has one exit code.
    def error(self, message):
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="python3 -m measure.iip3", description="IIP3 from a single-tone amplitude sweep")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--periods", type=int, default=20, help="whole periods to analyze")
    parser.add_argument("sweep", nargs="+", metavar="AMPLITUDE=FILE", help="amplitude in volts and wrdata file")
    arguments = parser.parse_args(argv)

    try:
        files = {}
        for entry in arguments.sweep:
            amplitude, path = _sweep_entry(entry)
            if amplitude in files:
                raise SweepError(f"amplitude {amplitude:g} V is given twice")
            files[amplitude] = path
        result = measure(files, arguments.freq, arguments.rs, arguments.periods)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"gain_db = {result.gain_db:.3f}")
    print(f"a3_phase_deg = {result.a3_phase_deg:.2f}")
    print(f"a3_sign = {result.a3_sign}")
    print(f"deviation_slope = {result.deviation_slope:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
