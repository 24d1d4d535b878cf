"""Gathers the model's two-tone record against input level from a run of the model bench.

The model bench writes model_two_tone.csv beside each corner's parameter file. This script joins
them into one generated file with a corner column, for the datasheet.
"""
import csv
import sys
from pathlib import Path


def main():
    run, output = Path(sys.argv[1]), Path(sys.argv[2])
    corners = sorted((run / "spec/model").glob("*/model_two_tone.csv"))
    if not corners:
        sys.exit(f"no model_two_tone.csv under {run / 'spec/model'}; did the model bench run?")

    rows = []
    for path in corners:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
        if not records or list(records[0]) != ["mode", "input_dbm", "fundamental_dbm", "im3_dbm"]:
            sys.exit(f"{path}: not a two-tone record of the model")
        rows += [{"corner": path.parent.name, **record} for record in records]

    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {output}: {len(rows)} levels from {', '.join(path.parent.name for path in corners)}")


if __name__ == "__main__":
    main()
