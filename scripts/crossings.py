import argparse
import csv
import itertools
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate

BENCHES = ["ac", "noise", "mode", "startup"]
VARIANTS = {
    "annola": {"configs": ["signoff/annola.limits.toml", "signoff/annola.toml"], "benches": "",
               "cells": simulate.CELLS, "drawn": simulate.CELLS},
    "annola_wideband": {"configs": ["signoff/annola_wideband.toml"], "benches": "wideband/",
                        "cells": ["annola_wideband_core", "annola_bias", "annola_wideband_mirror", "annola_buffer"],
                        "drawn": ["annola_bias", "annola_wideband_core", "annola_wideband_mirror", "annola_buffer"]},
}


def crossings():
    """Slow and fast transistors against both passive corners at the supply and temperature ends, and typical transistors against both."""
    points = [{"name": f"{process}_rc{rc}_{vdd:g}v_{temp}c", "process": process, "res": rc, "cap": rc, "vdd": vdd, "temp": temp}
              for process, rc, vdd, temp in itertools.product(["ss", "ff"], ["low", "high"], [1.62, 1.98], [-40, 85])]
    points += [{"name": f"tt_rc{rc}", "process": "tt", "res": rc, "cap": rc, "vdd": 1.8, "temp": 27} for rc in ["low", "high"]]
    return points


def rows(variant):
    """Every row on the crossing benches, locked or the project's own, except the mismatch copies."""
    specs = []
    for name in VARIANTS[variant]["configs"]:
        specs += tomllib.loads((simulate.ROOT / name).read_text()).get("spec", [])
    return [spec for spec in specs if spec["figure"].split(".")[0] in BENCHES and "samples" not in spec]


def run(variant, point, folder):
    setup = VARIANTS[variant]
    figures = {}
    sources = simulate.extracted(setup["drawn"])
    for bench in BENCHES:
        output = simulate.run(Path(folder) / variant / point["name"] / bench, f"{variant} {bench} at {point['name']}",
                              point, simulate.bench_body(setup["benches"] + bench), sources, setup["cells"], variant)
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
    jobs = [(variant, point) for variant in VARIANTS for point in points]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = dict(zip([(variant, point["name"]) for variant, point in jobs],
                           pool.map(run, *zip(*jobs), [folder] * len(jobs))))

    specs = {variant: rows(variant) for variant in VARIANTS}
    figures = sorted({spec["figure"] for variant in VARIANTS for spec in specs[variant]})
    with open(simulate.ROOT / arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["variant", "crossing", "process", "res_cap", "vdd_v", "temp_c", *figures])
        for variant, point in jobs:
            result = results[variant, point["name"]]
            writer.writerow([variant, point["name"], point["process"], point["res"], point["vdd"], point["temp"],
                             *(f"{result[figure]:.4g}" if figure in result else "" for figure in figures)])

    # least margin of each row
    for variant in VARIANTS:
        for spec in specs[variant]:
            worst = min(points, key=lambda point: margin(spec, results[variant, point["name"]][spec["figure"]]))
            value = results[variant, worst["name"]][spec["figure"]]
            print(f"{variant} {spec['name']}: {value:.4g} {spec.get('unit', '')} at {worst['name']}, "
                  f"margin {margin(spec, value):.3g}{' (stretch)' if spec.get('stretch') else ''}")


if __name__ == "__main__":
    main()
