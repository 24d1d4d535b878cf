import argparse
import math
import re

import simulate

# threshold mismatch coefficients of the kit's models_global.spice, in V um
THRESHOLD_SIGMA = {"nfet": 3.356e-3, "pfet": 5.856e-3}
CELL_FILES = {"xbias": "spice/annola_bias.spice", "xmirror": "spice/annola_mirror.spice"}
DEVICES = [
    ("xmirror", "xm1r"), ("xmirror", "xm2r"), ("xmirror", "xreplica_on"), ("xmirror", "xreplica_sw"),
    ("xmirror", "xcascode_diode"), ("xmirror", "xcascode_level"),
    ("xbias", "xpdiode"), ("xbias", "xpmirror"), ("xbias", "xnunit"), ("xbias", "xnwide"),
]


def device(instance, name):
    """Kind, width and length of one transistor, read from its cell's netlist."""
    text = (simulate.ROOT / CELL_FILES[instance]).read_text()
    match = re.search(rf"^{name} .* sky130_fd_pr__(nfet|pfet)_01v8 .*\bw=(\S+) l=(\S+)", text, re.M)
    if not match:
        match = re.search(rf"^{name} .* sky130_fd_pr__(nfet|pfet)_01v8 .*\bl=(\S+) w=(\S+)", text, re.M)
        if not match:
            raise RuntimeError(f"{name} is not a transistor of {CELL_FILES[instance]}")
        return match[1], float(match[3]), float(match[2])
    return match[1], float(match[2]), float(match[3])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", default="doc/mismatch_sensitivity.csv")
    arguments = parser.parse_args()

    # Each device's threshold moves by one sigma of the kit's mismatch model in
    # turn and is restored through a control variable, since a vector does not
    # outlive the next analysis's plot.
    control = ".control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\nlet base = i(l.xdut.xls.l1)\necho \"base = $&base\"\n"
    sigmas = {}
    for instance, name in DEVICES:
        kind, width, length = device(instance, name)
        sigmas[name] = THRESHOLD_SIGMA[kind] / math.sqrt(width * length)
        parameter = f"@m.xdut.{instance}.{name}.msky130_fd_pr__{kind}_01v8[delvto]"
        control += (f"let original = {parameter}\nset original_value = $&original\n"
                    f"let moved = original + {sigmas[name]:.6g}\nalter {parameter} = $&moved\nop\n"
                    f"let core = i(l.xdut.xls.l1)\necho \"{name} = $&core\"\nalter {parameter} = $original_value\n")
    output = simulate.run(simulate.ROOT / "build/mismatch_sensitivity", "ANNOLA mismatch sensitivity",
                          simulate.corners()[arguments.corner], simulate.circuit("ac") + control + ".endc")
    figures = simulate.figures(output)

    rows = [{"device": name, "threshold_sigma_mv": round(1000 * sigmas[name], 3),
             "core_change_pct": round(100 * (figures[name] / figures["base"] - 1), 3)} for _, name in DEVICES]
    simulate.write_rows(arguments.csv, rows)
    print(f"root sum square: {math.sqrt(sum(row['core_change_pct'] ** 2 for row in rows)):.2f} %")


if __name__ == "__main__":
    main()
