import argparse
import csv
import itertools
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate

BENCHES = ["ac", "noise", "mode", "startup"]


def crossings():
    """Slow and fast transistors against both passive corners at the supply and temperature ends, and typical transistors against both."""
    points = [{"name": f"{process}_rc{rc}_{vdd:g}v_{temp}c", "process": process, "res": rc, "cap": rc, "vdd": vdd, "temp": temp}
              for process, rc, vdd, temp in itertools.product(["ss", "ff"], ["low", "high"], [1.62, 1.98], [-40, 85])]
    points += [{"name": f"tt_rc{rc}", "process": "tt", "res": rc, "cap": rc, "vdd": 1.8, "temp": 27} for rc in ["low", "high"]]
    return points


def rows():
    """Every row on the crossing benches, locked or the project's own, except the mismatch copies."""
    specs = []
    for name in ("signoff/annola.limits.toml", "signoff/annola.toml"):
        specs += tomllib.loads((simulate.ROOT / name).read_text()).get("spec", [])
    return [spec for spec in specs if spec["figure"].split(".")[0] in BENCHES and "samples" not in spec]


def run(point, folder):
    figures = {}
    sources = simulate.extracted()
    for bench in BENCHES:
        output = simulate.run(Path(folder) / point["name"] / bench, f"ANNOLA {bench} at {point['name']}", point,
                              simulate.bench_body(bench), sources)
        figures.update({f"{bench}.{key}": value for key, value in simulate.figures(output).items()})
    return figures


def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--csv", default="doc/crossings.csv")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()

    points = crossings()
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run, points, [folder] * len(points)))

    specs = rows()
    figures = sorted({spec["figure"] for spec in specs})
    with open(simulate.ROOT / arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "res_cap", "vdd_v", "temp_c", *figures])
        for point, result in zip(points, results):
            writer.writerow([point["name"], point["process"], point["res"], point["vdd"], point["temp"],
                             *(f"{result[figure]:.4g}" for figure in figures)])

    # least margin of each row
    for spec in specs:
        worst = min(zip(points, results), key=lambda pair: margin(spec, pair[1][spec["figure"]]))
        value = worst[1][spec["figure"]]
        print(f"{spec['name']}: {value:.4g} {spec.get('unit', '')} at {worst[0]['name']}, "
              f"margin {margin(spec, value):.3g}{' (stretch)' if spec.get('stretch') else ''}")


if __name__ == "__main__":
    main()
