import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate

FREQUENCY = 2.44e9
FINGER = 2.25
REPLICA_FINGER = 4.5
CORE_WIDTH = 270
WIDTHS = [135, 180, 225, 270, 360, 450]
SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDE_SETS = [["2m", "4m", "6m", "8m", "10m"], ["4m", "8m", "12m", "16m", "20m"]]
NF_LIMIT = 4.0
MATCH_S11 = -20


def junctions(width, fingers, upper):
    """ad, as, pd, ps of one half of a dual-gate pair: 0.29 um contacted strips outside, 0.21 um uncontacted inside."""
    contacted = (round(0.29 * width, 4), round(0.58 * fingers + (0 if upper else 2 * width / fingers), 4))
    shared = (round(0.21 * width, 4), round(0.42 * fingers, 4))
    drain, source = (contacted, shared) if upper else (shared, contacted)
    return f"ad={drain[0]:g} as={source[0]:g} pd={drain[1]:g} ps={source[1]:g}"


def resize(text, old_width, new_width):
    """Rewrites both halves of the dual-gate pair of the given width; the half gated by cascode_bias is M2."""
    fingers = round(new_width / REPLICA_FINGER)

    def rewrite(match):
        line = match[0]
        upper = line.split()[2] == "cascode_bias"
        line = re.sub(r"\bw=\S+", f"w={new_width:g}", line, count=1)
        line = re.sub(r"\bnf=\S+", f"nf={fingers}", line, count=1)
        return re.sub(r"ad=\S+ as=\S+ pd=\S+ ps=\S+", junctions(new_width, fingers, upper), line)

    pattern = rf"^x\S+ .*sky130_fd_pr__nfet_01v8 (?=.*\bl=0\.15\b)(?=.*\bw={old_width:g}\b).*$"
    text, count = re.subn(pattern, rewrite, text, flags=re.M)
    if count != 2:
        raise RuntimeError(f"expected one dual-gate pair of width {old_width:g}, found {count} devices")
    return text


def stacks(text, width):
    """Rewrites the core's M1/M2 array as one dual-gate stack per finger of width FINGER."""
    lines = "".join(f"xstack{index} drain cascode_gate gate source vss annola_core_stack\n"
                    for index in range(1, round(width / FINGER) + 1))
    text, count = re.subn(r"^(xstack\d+ .*\n)+", lines, text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"expected one block of xstack instances, found {count}")
    return text


def variant(width, lg, ls):
    core = (simulate.ROOT / "spice/annola_core.spice").read_text()
    top = (simulate.ROOT / "spice/annola.spice").read_text()
    top = simulate.substitute(top, r"(coil_lg) l=\S+", rf"\1 l={lg:.5g}")
    top = simulate.substitute(top, r"(coil_ls) l=\S+", rf"\1 l={ls:.5g}")
    return {
        "spice/annola_core.spice": stacks(core, width),
        "spice/annola_mirror.spice": resize((simulate.ROOT / "spice/annola_mirror.spice").read_text(),
                                            CORE_WIDTH / 10, width / 10),
        "spice/annola.spice": top,
    }


def coil_alters(lg, ls):
    return (f"alter @l.xdut.xlg.l1[inductance] = {lg:.5g}\n"
            f"alter @r.xdut.xlg.r1[resistance] = {2 * math.pi * FREQUENCY * lg / 15:.5g}\n"
            f"alter @l.xdut.xls.l1[inductance] = {ls:.5g}\n"
            f"alter @r.xdut.xls.r1[resistance] = {2 * math.pi * FREQUENCY * ls / 10:.5g}\n"
            f"alter @c.xdut.xls.ca[capacitance] = {20e-15 * ls / 1e-9:.5g}\n"
            f"alter @c.xdut.xls.cb[capacitance] = {20e-15 * ls / 1e-9:.5g}\n")


def gate_capacitance(folder, width, lg, ls):
    """Cgs1 at the typical operating point, from the input admittance of M1's gate with its source on Ls.

    BSIM's cgs is the intrinsic part alone, so the gate is fed through a 0 V probe
    and the admittance it sees at 2.44 GHz gives the overlap and gate-bulk parts too.
    """
    sources = variant(width, lg, ls)
    sources["spice/annola_core.spice"], count = re.subn(
        r"^(xstack\d+ drain cascode_gate) gate ", r"\1 gate_probe ", sources["spice/annola_core.spice"], flags=re.M)
    if count != round(width / FINGER):
        raise RuntimeError(f"expected {round(width / FINGER)} stacks on the gate, found {count}")
    sources["spice/annola_core.spice"] = simulate.substitute(
        sources["spice/annola_core.spice"], r"^(\.ends annola_core)$", "vgate_probe gate gate_probe 0\n\\1")
    control = (".control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\nac lin 1 2.44g 2.44g\n"
               "let admittance = i(v.xdut.xcore.vgate_probe)/v(xdut.xcore.gate_probe)\n"
               "let cgs = imag(admittance)/(2*pi*2.44e9)\n"
               "echo \"cgs = $&cgs\"\n.endc")
    output = simulate.run(Path(folder) / "device", "ANNOLA input device", simulate.corners()["tt"],
                          simulate.circuit("ac") + control, sources)
    return simulate.figures(output)["cgs"]


def search(folder, sources, grid, step):
    """The grid point with the least Ls among those matched to MATCH_S11, or the least S11 if none is."""
    circuit = simulate.circuit("ac")
    control = ".control\nset num_threads=1\noptran 1 1 1 0 0 0\nop\n"
    for index, (lg, ls) in enumerate(grid):
        control += coil_alters(lg, ls)
        control += f"ac lin 1 2.44g 2.44g\nlet s11 = mag(2*v(rf_in) - 1)\necho \"match_{index} = $&s11\"\n"
    output = simulate.run(Path(folder) / f"match_{step}", "ANNOLA input match search", simulate.corners()["tt"],
                          circuit + control + ".endc", sources)
    figures = simulate.figures(output)
    reflection = [figures[f"match_{index}"] for index in range(len(grid))]
    matched = [index for index in range(len(grid)) if reflection[index] < 10 ** (MATCH_S11 / 20)]
    if matched:
        return grid[min(matched, key=lambda index: (grid[index][1], reflection[index]))]
    return grid[min(range(len(grid)), key=lambda index: reflection[index])]


def match(folder, sources):
    """Lg and Ls that match the input at 2.44 GHz with the least degeneration: a coarse grid, then four finer ones.

    The S11 minimum is flat, and the least-S11 point drifts toward a large Ls that
    degenerates gain and noise figure away, so the sweep takes the least Ls that
    still meets MATCH_S11 at tt. Ls is held to 2 nH, about the largest coil that fits beside the core.
    """
    coarse = [(4e-9 * 6 ** (i / 12), 0.3e-9 * (2 / 0.3) ** (j / 8)) for i in range(13) for j in range(9)]
    lg, ls = search(folder, sources, coarse, 0)
    spread = 0.15
    for step in range(1, 5):
        fine = [(lg * math.exp(spread * i / 3), min(ls * math.exp(spread * j / 3), 2e-9))
                for i in range(-3, 4) for j in range(-3, 4)]
        lg, ls = search(folder, sources, fine, step)
        spread /= 2.5
    return lg, ls


def corner_point(job):
    width, lg, ls, corner_name, folder = job
    corner = simulate.corners()[corner_name]
    sources = variant(width, lg, ls)
    noise = simulate.figures(simulate.run(Path(folder) / "noise", "ANNOLA noise", corner, simulate.bench_body("noise"), sources))
    ac = simulate.figures(simulate.run(Path(folder) / "ac", "ANNOLA ac", corner, simulate.bench_body("ac"), sources))
    row = {"width_um": width, "corner": corner_name, "lg_nh": round(lg * 1e9, 3), "ls_nh": round(ls * 1e9, 3),
           "nf_db": round(noise["nf_normal_db"], 3), "gain_db": round(ac["gain_normal_db"], 3),
           "s11_db": round(ac["s11_normal_db"], 2), "core_ma": round(ac["core_current_normal_ma"], 3),
           "iip3_dbm": "", "a3_phase_deg": "", "amplitudes_mv": "", "fit": ""}

    # the smallest sweep that passes the fit's own 0.3 dB test gives the small-signal figure
    for amplitudes in AMPLITUDE_SETS:
        tone_folder = Path(folder) / f"tone_{amplitudes[0]}"
        body = simulate.substitute(simulate.bench_body("single_tone"), r"^foreach amplitude .*$",
                                   "foreach amplitude " + " ".join(amplitudes))
        simulate.run(tone_folder, "ANNOLA single tone", corner, body, sources)
        arguments = [f"{float(name[:-1]) / 1000:g}={tone_folder / f'tone_{name}'}" for name in amplitudes]
        fit = subprocess.run([sys.executable, "-m", "measure.iip3", "--freq", str(FREQUENCY), "--periods", "40",
                              *arguments], cwd=simulate.ROOT, capture_output=True, text=True)
        if fit.returncode == 0:
            values = simulate.figures(fit.stdout)
            row.update(iip3_dbm=round(values["iip3_dbm"], 2), a3_phase_deg=round(values["a3_phase_deg"], 1),
                       amplitudes_mv=f"{amplitudes[0][:-1]} to {amplitudes[-1][:-1]}", fit="")
            break
        row["fit"] = fit.stderr.strip().splitlines()[-1].removeprefix("error: ")
    return row


def plan(width, folder):
    lg, ls = match(folder, variant(width, 9e-9, 1e-9))
    cgs = gate_capacitance(folder, width, lg, ls)
    return width, lg, ls, 1 / (2 * math.pi * FREQUENCY * 50 * cgs), cgs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/qs_sweep")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--csv", default="doc/qs_sweep.csv")
    parser.add_argument("--plot", default="doc/figures/qs_sweep.png")
    parser.add_argument("--replot", action="store_true", help="draw the plot again from the CSV file without simulating")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()

    if arguments.replot:
        plot(read_rows(simulate.ROOT / arguments.csv), simulate.ROOT / arguments.plot)
        return

    with ProcessPoolExecutor(arguments.jobs) as pool:
        points = list(pool.map(plan, WIDTHS, [folder / f"w{width}" for width in WIDTHS]))
        jobs = [(width, lg, ls, corner, folder / f"w{width}" / corner)
                for width, lg, ls, _, _ in points for corner in SWEEP_CORNERS]
        rows = list(pool.map(corner_point, jobs))

    quality = {width: (qs, cgs) for width, _, _, qs, cgs in points}
    for row in rows:
        row["qs"] = round(quality[row["width_um"]][0], 2)
        row["cgs_ff"] = round(quality[row["width_um"]][1] * 1e15, 1)
        row["chosen"] = int(row["width_um"] == CORE_WIDTH)
    columns = ["width_um", "qs", "cgs_ff", "corner", "lg_nh", "ls_nh", "core_ma", "gain_db", "s11_db", "nf_db",
               "iip3_dbm", "a3_phase_deg", "amplitudes_mv", "fit", "chosen"]
    for path in (arguments.csv, arguments.plot):
        (simulate.ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    with open(simulate.ROOT / arguments.csv, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, simulate.ROOT / arguments.plot)


def read_rows(path):
    """The sweep's rows as written, with the plotted columns as numbers again."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        row.update(qs=float(row["qs"]), nf_db=float(row["nf_db"]), chosen=int(row["chosen"]),
                   iip3_dbm=float(row["iip3_dbm"]) if row["iip3_dbm"] else "")
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (noise_axis, iip3_axis) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 6))
    for corner, style in zip(SWEEP_CORNERS, ("o-", "s--", "^:")):
        points = sorted((row["qs"], row) for row in rows if row["corner"] == corner)
        qs = [value for value, _ in points]
        noise_axis.plot(qs, [row["nf_db"] for _, row in points], style, label=corner)
        fitted = [(value, row["iip3_dbm"]) for value, row in points if row["iip3_dbm"] != ""]
        iip3_axis.plot([value for value, _ in fitted], [value for _, value in fitted], style, label=corner)
    chosen = [row for row in rows if row["chosen"]]
    for axis, key in ((noise_axis, "nf_db"), (iip3_axis, "iip3_dbm")):
        marked = [row for row in chosen if row[key] != ""]
        axis.plot([row["qs"] for row in marked], [row[key] for row in marked], "r*", markersize=14, label="chosen")
        axis.grid(True, alpha=0.4)
    noise_axis.axhline(NF_LIMIT, color="gray", linewidth=0.8)
    iip3_axis.axhline(-12, color="gray", linewidth=0.8)
    noise_axis.set_ylabel("NF (dB)")
    iip3_axis.set_ylabel("IIP3 (dBm)")
    iip3_axis.set_xlabel("Qs = 1/(w0 Rs Cgs1), core current fixed by the mirror")
    noise_axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
