import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import simulate as decks  # noqa: E402
from measure import iip3  # noqa: E402

# This file is a model.py as well, so the 2.4 GHz bench is loaded by its path rather than by name.
_spec = importlib.util.spec_from_file_location("annola_model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CARRIERS = {"0g915": 0.915e9, "0g403": 0.403e9}
MODES = bench.MODES
LEVELS = ["spice/coils.spice", "spice/annola_wideband.spice", "benches/fixtures.spice"]
# Each carrier steps on a fixed grid of about 27 ps and 50 ps, near the coarsest that agreed with
# finer grids (doc/failures.rst, "Wideband model bench cost").
POINTS_PER_PERIOD = {"0g915": 40, "0g403": 50}
# The bias behind M3w's gate and the DC block settles with 80 to 125 ns, so three windows of
# 10 ns are taken on the way and the first-order settling is extrapolated to its end. Low-power mode
# at 0.403 GHz settles as one first-order step only after about 70 ns at ss_hot, so its windows come
# last.
WINDOW_NS = 10
WINDOW_ENDS_NS = {("0g915", "normal"): [30, 55, 80], ("0g915", "lowpower"): [30, 55, 80],
                  ("0g403", "normal"): [55, 80, 105], ("0g403", "lowpower"): [70, 100, 130]}
AMPLITUDES_MV = {"normal": [4, 7, 10, 13, 16], "lowpower": [4, 7, 10, 13, 16]}
HALF_AMPLITUDES_MV = {mode: [amplitude // 2 for amplitude in amplitudes] for mode, amplitudes in AMPLITUDES_MV.items()}
EDGES_US = (0.2, 1.2, 2.2)
CORE = "@r.xdut.rwire_core_supply[i]"

SMALL_SIGNAL = """
.control
optran 1 1 1 0 0 0
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset

op
let core_ma = 1000*{core}
echo "core_current_ma = $&core_ma"
{carriers}
.endc
"""

# ngspice's lin sweep of two points gives one, so each carrier has runs of its own.
CARRIER_SMALL_SIGNAL = """
ac lin 1 {frequency:g} {frequency:g}
let gain = v(mixer)/0.5
let gain_re = real(gain)
let gain_im = imag(gain)
echo "ac_gain_re_{carrier} = $&gain_re"
echo "ac_gain_im_{carrier} = $&gain_im"

* the source sits at 290 K, so the noise factor is referred to the standard temperature
noise v(mixer) vsource lin 1 {frequency:g} {frequency:g} 1
setplot noise{index}
let factor = inoise_spectrum^2/(4*1.380649e-23*290*50)
echo "noise_factor_{carrier} = $&factor"
"""

# Both edges come well inside the 1 us that the mode row allows for settling, so each mode gets
# 1.3 us, against the 3 us of the mode bench.
MODE_EDGES = """
.control
optran 1 1 1 0 0 0
save {core}
tran 1n {stop}u 0 5n
let core = {core}

meas tran start_normal avg core from={before_down}u to={down}u
meas tran final_lowpower avg core from={before_up}u to={up}u
meas tran final_normal avg core from={before_stop}u to={stop}u

* time constant as the time to cover 1 - 1/e of each step
let level_down = final_lowpower + (start_normal - final_lowpower)*exp(-1)
let level_up = final_normal - (final_normal - final_lowpower)*exp(-1)
meas tran reached_down when core=level_down fall=1 from={down}u to={up}u
meas tran reached_up when core=level_up rise=1 from={up}u to={stop}u
let tau_down = reached_down - {down}u
let tau_up = reached_up - {up}u
echo "tau_to_lowpower = $&tau_down"
echo "tau_to_normal = $&tau_up"
.endc
"""

# A fixed grid of POINTS_PER_PERIOD points a period, held by the large trtol as in the 2.4 GHz
# bench. The run ends at the last window; nothing before the first window is kept.
TONE = """
.options klu
.control
optran 1 1 1 0 0 0
option reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1000
save mixer
tran {step:.6g}p {stop:g}n {start:g}n {step:.6g}p
linearize v(mixer)
wrdata tone v(mixer)
.endc
"""


def periods(carrier):
    """Whole periods of the carrier in one window."""
    return max(1, round(WINDOW_NS * 1e-9 * CARRIERS[carrier]))


def small_signal(folder, lowpower):
    carriers = "".join(CARRIER_SMALL_SIGNAL.format(frequency=frequency, carrier=carrier, index=index)
                       for index, (carrier, frequency) in enumerate(CARRIERS.items(), start=1))
    text = decks.substitute(decks.circuit("wideband/ac"), r"^\.param lowpower=0$", f".param lowpower={lowpower}")
    text += SMALL_SIGNAL.format(core=CORE, carriers=carriers)
    values = bench.simulate(folder, bench.deck("ANNOLA wideband model bench, gain and noise at both carriers", text,
                                               LEVELS))
    return bench.require(values, folder, ["core_current_ma"] + [f"{name}_{carrier}" for carrier in CARRIERS
                                                                for name in ("ac_gain_re", "ac_gain_im", "noise_factor")])


def mode_edges(folder):
    down, up, stop = EDGES_US
    text = decks.substitute(decks.circuit("wideband/mode"), r"^vmode mode_drive 0 pwl\(.*\)$",
                            f"vmode mode_drive 0 pwl(0 0 {down}u 0 {down + 0.001:g}u {{vdd}} {up}u {{vdd}} "
                            f"{up + 0.001:g}u 0)")
    text += MODE_EDGES.format(core=CORE, down=down, up=up, stop=stop, before_down=down - 0.2, before_up=up - 0.2,
                              before_stop=stop - 0.2)
    values = bench.simulate(folder, bench.deck("ANNOLA wideband model bench, mode edges", text, LEVELS))
    return bench.require(values, folder, ["tau_to_lowpower", "tau_to_normal"])


def tone(folder, carrier, lowpower, amplitude_mv):
    """The complex fundamental at the mixer input in each window, for one carrier, mode and amplitude."""
    frequency = CARRIERS[carrier]
    step_ps = 1e12 / (frequency * POINTS_PER_PERIOD[carrier])
    count = periods(carrier)
    ends = WINDOW_ENDS_NS[carrier, "lowpower" if lowpower else "normal"]
    start_ns = ends[0] - 1e9 * count / frequency - 1
    text = decks.substitute(decks.circuit("wideband/ac"), r"^\.param lowpower=0$",
                            f".param lowpower={lowpower} amplitude={amplitude_mv}m")
    text = decks.substitute(text, r"^vsource source 0 dc 0 ac 1$",
                            f"vsource source 0 dc 0 sin(0 {{2*amplitude}} {frequency:g})")
    text += TONE.format(step=step_ps, stop=ends[-1], start=max(0.0, start_ns))
    bench.simulate(folder, bench.deck(f"ANNOLA wideband model bench, {amplitude_mv} mV at {frequency / 1e9:g} GHz",
                                      text, LEVELS))
    time, voltage = iip3.read_waveform(folder / "tone")

    # the sine's envelope is -j A, turned by +90 degrees to the cosine reference of the .ac run
    windows = []
    for end in ends:
        keep = time <= end * 1e-9 * (1 + 1e-9)
        try:
            windows.append(1j * iip3.fundamental(time[keep], voltage[keep], frequency, count))
        except iip3.WaveformError as error:
            raise bench.BenchError(f"{folder}: window ending at {end} ns: {error}") from None
    return np.array(windows)


def tone_jobs(folder, amplitudes_mv, keys):
    return {(carrier, mode, amplitude): (tone, folder / carrier / f"{mode}_{amplitude}mv", carrier, MODES[mode],
                                         amplitude)
            for carrier, mode in keys for amplitude in amplitudes_mv[mode]}


def sweep(results, carrier, mode, amplitudes_mv):
    return {amplitude: results[carrier, mode, amplitude] for amplitude in amplitudes_mv[mode]}


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    keys = [(carrier, mode) for carrier in CARRIERS for mode in MODES]

    # transistor runs, longest first
    jobs = tone_jobs(folder, AMPLITUDES_MV, keys)
    jobs.update({(mode, "small"): (small_signal, folder / f"{mode}_small_signal", lowpower)
                 for mode, lowpower in MODES.items()})
    jobs["edges"] = (mode_edges, folder / "mode_edges")
    results = bench.run_all(jobs)

    # settling and fit
    outcomes, refusals = {}, {}
    for carrier, mode in keys:
        try:
            outcomes[carrier, mode] = bench.sweep_fit(f"{mode} at {carrier}", sweep(results, carrier, mode, AMPLITUDES_MV))
        except bench.BenchError as error:
            refusals[carrier, mode] = error

    # again at half the amplitudes, as in the 2.4 GHz bench, reusing those that were swept already
    if refusals:
        jobs = tone_jobs(folder, HALF_AMPLITUDES_MV, refusals)
        results.update(bench.run_all({key: job for key, job in jobs.items() if key not in results}))
        for (carrier, mode), error in refusals.items():
            try:
                outcomes[carrier, mode] = bench.sweep_fit(f"{mode} at {carrier}",
                                                          sweep(results, carrier, mode, HALF_AMPLITUDES_MV))
            except bench.BenchError as second:
                raise bench.BenchError(f"{error}; at half the amplitudes, {second}") from None

    # a parameter file and a model run per carrier
    models = {}
    for carrier, frequency in CARRIERS.items():
        small = {mode: {"noise_factor": results[mode, "small"][f"noise_factor_{carrier}"]} for mode in MODES}
        fits = {mode: outcomes[carrier, mode][2] for mode in MODES}
        place = folder / carrier
        place.mkdir(parents=True, exist_ok=True)
        (place / "annola_parameters.svh").write_text(
            bench.parameters(corner, fits, small, results["edges"],
                             source=f"benches/wideband/model.py at {frequency / 1e9:g} GHz"))
        models[carrier] = bench.run_model(place)

    # figures
    errors = []
    for mode in MODES:
        print(f"core_current_{mode}_ma = {results[mode, 'small']['core_current_ma']:.4f}")
    for carrier, mode in keys:
        small = results[mode, "small"]
        ratio, span, result = outcomes[carrier, mode]
        transistor_db = 20 * math.log10(abs(complex(small[f"ac_gain_re_{carrier}"], small[f"ac_gain_im_{carrier}"])))
        model_db = models[carrier][f"{mode}_gain_db"]
        errors.append(abs(model_db - transistor_db))
        name = f"{mode}_{carrier}"
        print(f"ac_gain_{name}_db = {transistor_db:.4f}")
        print(f"model_gain_{name}_db = {model_db:.4f}")
        print(f"model_iip3_{name}_dbm = {models[carrier][f'{mode}_iip3_dbm']:.3f}")
        print(f"fit_iip3_{name}_dbm = {result.iip3_dbm:.3f}")
        print(f"fit_slope_{name} = {result.deviation_slope:.3f}")
        print(f"fit_a3_phase_{name}_deg = {result.a3_phase_deg:.1f}")
        print(f"settling_ratio_{name} = {ratio:.4f}")
        print(f"fit_lowest_{name}_mv = {span[0]}")
        print(f"fit_highest_{name}_mv = {span[-1]}")
        print(f"noise_figure_{name}_db = {10 * math.log10(small[f'noise_factor_{carrier}']):.3f}")
    print(f"tau_to_lowpower_us = {1e6 * results['edges']['tau_to_lowpower']:.4f}")
    print(f"tau_to_normal_us = {1e6 * results['edges']['tau_to_normal']:.4f}")
    print(f"iip3_lowpower_dbm = {models['0g915']['lowpower_iip3_dbm']:.3f}")
    print(f"iip3_normal_dbm = {models['0g915']['normal_iip3_dbm']:.3f}")
    print(f"gain_error_db = {max(errors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, RuntimeError, iip3.WaveformError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
