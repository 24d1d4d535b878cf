import fcntl
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import simulate as decks  # noqa: E402
from measure import iip3  # noqa: E402

FREQUENCY = 2.44e9
PERIODS = 40
AMPLITUDES_MV = {"normal": [8, 14, 20, 26, 32], "lowpower": [6, 10, 22, 26, 30]}
HALF_AMPLITUDES_MV = {mode: [amplitude // 2 for amplitude in amplitudes] for mode, amplitudes in AMPLITUDES_MV.items()}
LEAST_WINDOW = 4
SLOPE_LIMITS = (2.7, 3.3)
STEADY_DRIFT = 1e-4
WINDOW_ENDS_NS = [60, 85, 110]
SETTLING_RATIO = (0.3, 0.9)
MODES = {"normal": 0, "lowpower": 1}
# Every model bench on the machine takes a slot per ngspice run from one pool with a slot per
# core, so the corners together never outnumber the cores and a corner left alone at the end
# still gets all of them.
CORES = os.cpu_count() or 1
SLOTS = Path(tempfile.gettempdir()) / "annola_model_bench_slots"
SOURCE_OHM = 50.0
LEVELS = ["spice/coils.spice", "spice/annola.spice", "benches/fixtures.spice"]

SMALL_SIGNAL = """
.control
optran 1 1 1 0 0 0
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset

op
let core_ma = 1000*i(l.xdut.xls.l1)
echo "core_current_ma = $&core_ma"

ac lin 1 2.44g 2.44g
let gain = v(mixer)/0.5
let gain_re = real(gain)
let gain_im = imag(gain)
echo "ac_gain_re = $&gain_re"
echo "ac_gain_im = $&gain_im"

* the source sits at 290 K, so the noise factor is referred to the standard temperature
noise v(mixer) vsource lin 1 2.44g 2.44g 1
setplot noise1
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
echo "noise_factor = $&factor"
.endc
"""

MODE_EDGES = """
.control
optran 1 1 1 0 0 0
save l.xdut.xls.l1#branch
tran 1n 7u 0 5n
let core = i(l.xdut.xls.l1)

meas tran start_normal avg core from=0.8u to=1u
meas tran final_lowpower avg core from=3.8u to=4u
meas tran final_normal avg core from=6.8u to=7u

* time constant as the time to cover 1 - 1/e of each step
let level_down = final_lowpower + (start_normal - final_lowpower)*exp(-1)
let level_up = final_normal - (final_normal - final_lowpower)*exp(-1)
meas tran reached_down when core=level_down fall=1 from=1u to=4u
meas tran reached_up when core=level_up rise=1 from=4u to=7u
let tau_down = reached_down - 1u
let tau_up = reached_up - 4u
echo "tau_to_lowpower = $&tau_down"
echo "tau_to_normal = $&tau_up"
.endc
"""


# Every run steps on one fixed grid of 1/80 of the period. The large trtol keeps the truncation
# error control from cutting steps, which it did at different times for each amplitude and which
# moved the low-power intercept by 0.6 dB, while reltol keeps each point tightly converged. Half
# the step moved the intercept by less than 0.06 dB. The bias is still settling through RB and Cin
# (about 85 ns) when the run ends, so three windows are taken along the way and the first-order
# settling is extrapolated to its end. KLU gives the same tone to the printed digit in less time
# than the default solver. It stays out of the .noise runs, which it breaks.
TONE = """
.options klu
.control
optran 1 1 1 0 0 0
option reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1000
save mixer
tran 5.12295p 110n 40n 5.12295p
linearize v(mixer)
wrdata tone v(mixer)
.endc
"""


class BenchError(RuntimeError):
    pass


def deck(title, text, levels=LEVELS):
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]] + [str(ROOT / level) for level in levels]
    return f"{title}\n" + "".join(f".include {path}\n" for path in includes) + text + "\n.end\n"


@contextmanager
def core_slot():
    SLOTS.mkdir(exist_ok=True)
    while True:
        for index in range(CORES):
            handle = open(SLOTS / f"core_{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(0.5)


def simulate(folder, text):
    """Runs one deck with one thread in a folder of its own and returns its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text(text)
    with core_slot():
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Segmentation|failed", output, re.M):
        raise BenchError(f"ngspice failed in {folder}; see run.log")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M):
        value = float(match[2])
        if not math.isfinite(value):
            raise BenchError(f"{folder}: {match[1]} is not finite")
        values[match[1]] = value
    return values


def small_signal(folder, lowpower):
    text = decks.substitute(decks.circuit("ac"), r"^\.param lowpower=0$", f".param lowpower={lowpower}") + SMALL_SIGNAL
    values = simulate(folder, deck("ANNOLA model bench, gain and noise at 2.44 GHz", text))
    return require(values, folder, ["core_current_ma", "ac_gain_re", "ac_gain_im", "noise_factor"])


def mode_edges(folder):
    values = simulate(folder, deck("ANNOLA model bench, mode edges", decks.circuit("mode") + MODE_EDGES))
    return require(values, folder, ["tau_to_lowpower", "tau_to_normal"])


def tone(folder, lowpower, amplitude_mv):
    """The complex fundamental at the mixer input in each window, for one amplitude."""
    text = decks.substitute(decks.circuit("single_tone"), r"^\.param lowpower=0 amplitude=5m$",
                      f".param lowpower={lowpower} amplitude={amplitude_mv}m") + TONE
    simulate(folder, deck(f"ANNOLA model bench, single tone {amplitude_mv} mV", text))
    time, voltage = iip3.read_waveform(folder / "tone")

    # The source is a sine, whose envelope is -j A, so the fundamental is turned by +90 degrees
    # to give the gain against a cosine reference, as the .ac run has it.
    windows = []
    for end in WINDOW_ENDS_NS:
        keep = time <= end * 1e-9 * (1 + 1e-9)
        try:
            windows.append(1j * iip3.fundamental(time[keep], voltage[keep], FREQUENCY, PERIODS))
        except iip3.WaveformError as error:
            raise BenchError(f"{folder}: window ending at {end} ns: {error}") from None
    return np.array(windows)


def settled(mode, sweeps):
    """Fundamentals at the end of the bias settling, with its ratio from the largest amplitude."""
    # Equal spacing of the windows makes the first-order settling a geometric series. Where the
    # largest amplitude has drifted less than STEADY_DRIFT, its ratio is noise and the last window
    # stands. A fast step that has stopped drifting by the last window stands as well.
    first, second, third = sweeps[max(sweeps)]
    steady = {amplitude: fundamentals[-1] for amplitude, fundamentals in sweeps.items()}
    if abs(third - first) < STEADY_DRIFT * abs(third):
        return 0.0, steady
    ratio = ((third - second) / (second - first)).real
    if ratio <= SETTLING_RATIO[0] and abs(third - second) < STEADY_DRIFT * abs(third):
        return 0.0, steady
    if not SETTLING_RATIO[0] < ratio < SETTLING_RATIO[1]:
        raise BenchError(f"{mode}: the fundamental does not settle as a first-order step "
                         f"(ratio {ratio:.3f} between windows)")
    return ratio, {amplitude: third + (third - second) * ratio / (1 - ratio) for amplitude, (_, second, third) in sweeps.items()}


def require(values, folder, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{folder}: no {', '.join(missing)} in run.log")
    return values


def windows(amplitudes_mv):
    """Runs of neighbouring amplitudes, the longest first and the lowest first among equals."""
    for size in range(len(amplitudes_mv), LEAST_WINDOW - 1, -1):
        for start in range(len(amplitudes_mv) - size + 1):
            yield amplitudes_mv[start:start + size]


def fit(mode, fundamentals):
    """a1 and a3 of one mode from the fifth-order fit over the first window in the third-order region.

    A window counts when the fit's own 0.3 dB test passes and the departure from a1 A rises with
    a slope within SLOPE_LIMITS. No window that counts fails the bench.
    """
    refusals = []
    for window in windows(sorted(fundamentals)):
        amplitudes = np.array(window) / 1000
        try:
            result = iip3.intercept(amplitudes, np.array([fundamentals[amplitude] for amplitude in window]), SOURCE_OHM)
        except iip3.SweepError as error:
            refusals.append(f"{window[0]} to {window[-1]} mV: {error}")
            continue
        if SLOPE_LIMITS[0] <= result.deviation_slope <= SLOPE_LIMITS[1]:
            return window, result
        refusals.append(f"{window[0]} to {window[-1]} mV: slope {result.deviation_slope:.2f}")
    raise BenchError(f"{mode} fit: no window of at least {LEAST_WINDOW} amplitudes lies in the third-order region; "
                     + "; ".join(refusals))


def parameters(corner, fits, small, taus, source="benches/model.py"):
    lines = [f"// Written by {source} from the transistors at corner {corner}.",
             f'localparam string CORNER = "{corner}";']
    for mode, result in fits.items():
        name = mode.upper()
        lines += [f"localparam real {name}_A1_RE = {result.a1.real:.9e};",
                  f"localparam real {name}_A1_IM = {result.a1.imag:.9e};",
                  f"localparam real {name}_A3_RE = {result.a3.real:.9e};",
                  f"localparam real {name}_A3_IM = {result.a3.imag:.9e};",
                  f"localparam real {name}_NOISE_FIGURE_DB = {10 * math.log10(small[mode]['noise_factor']):.6f};"]
    lines += [f"localparam real TAU_TO_LOWPOWER = {taus['tau_to_lowpower']:.6e};",
              f"localparam real TAU_TO_NORMAL = {taus['tau_to_normal']:.6e};",
              "localparam integer NOISE_SEED = 1;"]
    return "\n".join(lines) + "\n"


def run_model(folder):
    """Compiles and runs the model's testbench on the parameter file in folder."""
    # Icarus looks for an include in its working folder before the -I folders, so it runs in this one.
    binary = folder / "annola_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                                  str(ROOT / "model/annola.sv"), str(ROOT / "model/annola_tb.sv")],
                                 capture_output=True, text=True, cwd=folder)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+sweep={folder / 'model_two_tone.csv'}"],
                            capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (folder / "model.log").write_text(output)
    lines = output.strip().splitlines()
    if result.returncode != 0 or not lines or lines[-1].strip() != "MODEL PASS":
        raise BenchError(f"the model's testbench failed; see {folder / 'model.log'}")
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def run_all(jobs):
    with ThreadPoolExecutor(CORES) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def tone_jobs(folder, amplitudes_mv):
    return {(mode, amplitude): (tone, folder / f"{mode}_{amplitude}mv", MODES[mode], amplitude)
            for mode, amplitudes in amplitudes_mv.items() for amplitude in amplitudes}


def sweep_fit(mode, sweeps):
    ratio, fundamentals = settled(mode, sweeps)
    span, result = fit(mode, fundamentals)
    return ratio, span, result


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # transistor runs, longest first
    jobs = tone_jobs(folder, AMPLITUDES_MV)
    jobs.update({(mode, "small"): (small_signal, folder / f"{mode}_small_signal", lowpower)
                 for mode, lowpower in MODES.items()})
    jobs["edges"] = (mode_edges, folder / "mode_edges")
    results = run_all(jobs)

    # settling and fit
    outcomes, refusals = {}, {}
    for mode in MODES:
        try:
            outcomes[mode] = sweep_fit(mode, {amplitude: results[mode, amplitude] for amplitude in AMPLITUDES_MV[mode]})
        except BenchError as error:
            refusals[mode] = error

    # A circuit that compresses sooner than the sweep allows is swept again at half the
    # amplitudes, which holds the third-order region for an intercept about 6 dB lower.
    if refusals:
        results.update(run_all(tone_jobs(folder, {mode: HALF_AMPLITUDES_MV[mode] for mode in refusals})))
        for mode, error in refusals.items():
            try:
                outcomes[mode] = sweep_fit(mode, {amplitude: results[mode, amplitude] for amplitude in HALF_AMPLITUDES_MV[mode]})
            except BenchError as second:
                raise BenchError(f"{error}; at half the amplitudes, {second}") from None

    # parameters and model
    small = {mode: results[mode, "small"] for mode in MODES}
    ratios = {mode: outcomes[mode][0] for mode in MODES}
    spans = {mode: outcomes[mode][1] for mode in MODES}
    fits = {mode: outcomes[mode][2] for mode in MODES}
    (folder / "annola_parameters.svh").write_text(parameters(corner, fits, small, results["edges"]))
    model = run_model(folder)

    # figures
    errors = []
    for mode in MODES:
        transistor_db = 20 * math.log10(abs(complex(small[mode]["ac_gain_re"], small[mode]["ac_gain_im"])))
        errors.append(abs(model[f"{mode}_gain_db"] - transistor_db))
        result = fits[mode]
        print(f"core_current_{mode}_ma = {small[mode]['core_current_ma']:.4f}")
        print(f"ac_gain_{mode}_db = {transistor_db:.4f}")
        print(f"model_gain_{mode}_db = {model[f'{mode}_gain_db']:.4f}")
        print(f"fit_iip3_{mode}_dbm = {result.iip3_dbm:.3f}")
        print(f"fit_slope_{mode} = {result.deviation_slope:.3f}")
        print(f"fit_a3_phase_{mode}_deg = {result.a3_phase_deg:.1f}")
        print(f"settling_ratio_{mode} = {ratios[mode]:.4f}")
        print(f"fit_lowest_{mode}_mv = {spans[mode][0]}")
        print(f"fit_highest_{mode}_mv = {spans[mode][-1]}")
        print(f"noise_figure_{mode}_db = {10 * math.log10(small[mode]['noise_factor']):.3f}")
    print(f"iip3_lowpower_dbm = {model['lowpower_iip3_dbm']:.3f}")
    print(f"tau_to_lowpower_us = {1e6 * results['edges']['tau_to_lowpower']:.4f}")
    print(f"tau_to_normal_us = {1e6 * results['edges']['tau_to_normal']:.4f}")
    print(f"iip3_normal_dbm = {model['normal_iip3_dbm']:.3f}")
    print(f"gain_error_db = {max(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, iip3.WaveformError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
