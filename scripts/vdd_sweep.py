import csv
from pathlib import Path

import simulate

SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]


def main():
    corner = dict(simulate.corners()["tt"])
    rows = []
    for supply in SUPPLIES:
        corner["vdd"] = supply
        values = simulate.figures(simulate.run(Path("build/vdd_sweep") / f"vdd_{supply}", "ANNOLA core current",
                                               corner, simulate.bench_body("ac")))
        rows.append({"vdd_v": supply, "core_normal_ma": round(values["core_current_normal_ma"], 4),
                     "core_lowpower_ma": round(values["core_current_lowpower_ma"], 4),
                     "gain_normal_db": round(values["gain_normal_db"], 3)})
    with open(simulate.ROOT / "doc/core_current_vdd.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{key} = {value}" for key, value in row.items()))


if __name__ == "__main__":
    main()
