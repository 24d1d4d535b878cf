import argparse
import csv
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

import simulate
from measure import iip3

FREQUENCY = 2.44e9
PERIODS = 40
AMPLITUDES_MV = [2, 4, 6, 8, 10, 12, 14, 16, 18, 20]
WINDOWS_MV = [[2, 4, 6, 8, 10], [4, 8, 12, 16, 20], [8, 10, 12, 14, 16, 18, 20], [2, 4, 6, 8, 10, 12, 14, 16, 18, 20]]


def tone(job):
    """The fundamental at the mixer input for one amplitude, on the drawn blocks' extractions."""
    corner_name, amplitude_mv, folder = job
    body = simulate.substitute(simulate.bench_body("single_tone"), r"^foreach amplitude .*$",
                               f"foreach amplitude {amplitude_mv}m")
    simulate.run(folder, f"ANNOLA single tone {amplitude_mv} mV at {corner_name}", simulate.corners()[corner_name],
                 body, simulate.extracted())
    return iip3.file_fundamental(Path(folder) / f"tone_{amplitude_mv}m", FREQUENCY, PERIODS)


def window_fit(amplitudes_mv, fundamentals):
    """The fifth-order fit over one window, with the fit's own 0.3 dB test, kept even where that test refuses."""
    amplitudes = np.array(amplitudes_mv) / 1000
    a1, a3, _ = iip3.fit_sweep(amplitudes, fundamentals)
    row = {"amplitudes_mv": f"{amplitudes_mv[0]} to {amplitudes_mv[-1]}", "points": len(amplitudes_mv),
           "iip3_dbm": round(10 * math.log10(4 / 3 * abs(a1 / a3) / (2 * 50) / 1e-3), 2),
           "deviation_slope": round(iip3.deviation_slope(amplitudes, fundamentals, a1), 2),
           "a3_phase_deg": round(math.degrees(np.angle(a3 / a1)), 1), "test": "passed"}
    try:
        iip3.intercept(amplitudes, fundamentals)
    except iip3.SweepError as error:
        row["test"] = str(error).split(";")[0]
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--folder", default="build/single_tone")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--csv", default="doc/single_tone.csv")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    corners = arguments.corners.split(",")

    jobs = [(corner, amplitude, folder / corner / f"{amplitude}mv") for corner in corners for amplitude in AMPLITUDES_MV]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        fundamentals = dict(zip([(corner, amplitude) for corner, amplitude, _ in jobs], pool.map(tone, jobs)))

    rows = [{"corner": corner, **window_fit(window, np.array([fundamentals[corner, a] for a in window]))}
            for corner in corners for window in WINDOWS_MV]
    with open(simulate.ROOT / arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "amplitude_mv", "gain_db", "phase_deg"])
        for (corner, amplitude), value in fundamentals.items():
            writer.writerow([corner, amplitude, f"{20 * math.log10(abs(value) / (amplitude / 1000)):.5f}",
                             f"{math.degrees(np.angle(value)):.3f}"])
    simulate.write_rows(arguments.csv.replace(".csv", "_fits.csv"), rows)


if __name__ == "__main__":
    main()
