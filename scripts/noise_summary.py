import argparse
import csv
import re
from collections import defaultdict
from pathlib import Path

import simulate

# Noise of the schematic at 2.44 GHz, summed by device. The stacks of M1/M2
# fold into one M1 and one M2, and a resistor's body and heads into one line.
CONTROL = """.control
set num_threads=1
optran 1 1 1 0 0 0
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset
op
noise v(mixer) vsource lin 1 2.44g 2.44g 1
print all
.endc
"""
PARTS = re.compile(r"\.(1overf|id|igb|igd|igs|rg|rd|rs|rbps|rbpd|rbpb|rbdb|rbsb)$|_thermal$")


def device(name):
    name = name.removeprefix("onoise_").removeprefix("onoise.").removeprefix("xdut.")
    name = re.sub(r"^[mr]\.xdut\.", "", name)
    name = re.sub(r"\.xstack\d+", "", name)
    name = re.sub(r"\.msky130_fd_pr__\w+$", "", name)
    name = re.sub(r"\.(rbody|rhead)$", "", name)
    return re.sub(r"^r\.", "", name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", default="doc/noise_contributions.csv")
    arguments = parser.parse_args()

    output = simulate.run(Path("build/noise_summary") / arguments.corner, "ANNOLA noise contributions",
                          simulate.corners()[arguments.corner], simulate.circuit("noise") + CONTROL)
    values = {}
    for match in re.finditer(r"^(onoise\S*) = (\S+)$", output, re.M):
        if not PARTS.search(match[1]):
            values[match[1]] = float(match[2]) ** 2
    total = values.pop("onoise_spectrum")
    shares = defaultdict(float)
    for name, power in values.items():
        shares[device(name)] += 100 * power / total
    rows = sorted(shares.items(), key=lambda item: -item[1])
    with open(simulate.ROOT / arguments.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "share_pct"])
        writer.writerows((name, f"{share:.2f}") for name, share in rows if share >= 0.1)
    for name, share in rows[:12]:
        print(f"{name} = {share:.2f}")


if __name__ == "__main__":
    main()
