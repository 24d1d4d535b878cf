"""Sweeps of the drawn blocks' extractions for the datasheet.

Writes doc/ac_sweep.csv, doc/noise_sweep.csv, doc/mode_edges.csv and doc/startup_ramp.csv, which
scripts/datasheet.py plots. The corners beside tt are read from the last signoff run of signoff/annola.toml.
With --variant annola_wideband it writes doc/wideband_ac_sweep.csv and doc/wideband_noise_sweep.csv
instead, from the variant's last run, with each cell that has a layout key in signoff/annola_wideband.toml
extracted and the others as schematics; both files name which.
"""

import argparse
import csv
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate

VALUES = "build/signoff/annola/spec/values.csv"
SWEEP = "lin 201 1.5g 3.5g"
BAND_MHZ = (2400, 2480)
MODES = ["normal", "lowpower"]
START_RETURN = "@r.xdut.rwire_start_return[resistance]"

WIDEBAND = "annola_wideband"
WIDEBAND_CONFIG = "signoff/annola_wideband.toml"
WIDEBAND_VALUES = "build/signoff/annola_wideband/spec/values.csv"
WIDEBAND_AC_SWEEP = "lin 191 0.1g 2g"
WIDEBAND_NOISE_SWEEP = "lin 57 0.40g 0.96g"

AC_TEMPLATE = """
.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

ac {sweep}
let gain_db = db(v(mixer)/0.5)
let s11_db = db(2*v(rf_in) - 1)
wrdata ac_normal.txt gain_db s11_db

alterparam lowpower=1
reset
ac {sweep}
let gain_db = db(v(mixer)/0.5)
let s11_db = db(2*v(rf_in) - 1)
wrdata ac_lowpower.txt gain_db s11_db
.endc
"""
AC_CONTROL = AC_TEMPLATE.format(sweep=SWEEP)

NOISE_CONTROL = """
.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* source resistor at 290 K at every corner, the reference temperature of F
alter rsource dtemp = {offset}

noise v(mixer) vsource {sweep} 1
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata noise.txt nf_db
.endc
"""

MODE_CONTROL = """
.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

tran 10n 7u 0 10n
let core_ma = 1000*i(l.xdut.xls.l1)
let low_power_v = v(low_power)
linearize core_ma low_power_v
wrdata mode.txt core_ma low_power_v
.endc
"""

STARTUP_CONTROL = f"""
.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* operating point with the start-up leg disabled, as the startup bench takes it
let start_ohm = {START_RETURN}
alter {START_RETURN} = 1e12
op
let reference_ma = 1000*i(l.xdut.xls.l1)
echo "reference_ma = $&reference_ma"

save l.xdut.xls.l1#branch xdut.pbias vdd
alter {START_RETURN} = $&start_ohm
tran 100n 20u 0 50n
let core_ma = 1000*i(l.xdut.xls.l1)
let supply_v = v(vdd)
let pbias_v = v(xdut.pbias)
linearize core_ma supply_v pbias_v
wrdata startup_on.txt core_ma supply_v pbias_v

alter {START_RETURN} = 1e12
tran 100n 20u 0 50n
let core_ma = 1000*i(l.xdut.xls.l1)
let supply_v = v(vdd)
let pbias_v = v(xdut.pbias)
linearize core_ma supply_v pbias_v
wrdata startup_off.txt core_ma supply_v pbias_v
.endc
"""


def signoff_values(values=VALUES, config="signoff/annola.toml"):
    path = simulate.ROOT / values
    if not path.is_file():
        raise RuntimeError(f"{path} is missing; run signoff run {config}")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def row_values(values, row):
    """One row's values by corner, which must cover every corner."""
    found = {entry["where"]: float(entry["value"]) for entry in values if entry["row"] == row}
    missing = set(simulate.corners()) - set(found)
    if missing:
        raise RuntimeError(f"the sign-off values have no {row} at {', '.join(sorted(missing))}")
    return found


def worst_corners(values):
    """The corner of least gain_normal and that of highest s11_normal, or of next least gain where the two coincide."""
    gain = row_values(values, "gain_normal")
    s11 = row_values(values, "s11_normal")
    for by_corner in (gain, s11):
        by_corner.pop("tt")
    s11_worst = max(s11, key=s11.get)
    gain_worst = next(corner for corner in sorted(gain, key=gain.get) if corner != s11_worst)
    return gain_worst, s11_worst


def noise_corners(values, corners):
    """The given corners and, where it is not among them, the corner of highest nf_normal."""
    nf = row_values(values, "nf_normal")
    return corners + [corner for corner in [max(nf, key=nf.get)] if corner not in corners]


def hardest_startups(values, count=2):
    """The corners whose start-up at their own supply and temperature ends farthest from the operating point."""
    corners = simulate.corners()
    errors = {}
    for entry in values:
        if entry["row"] != "startup":
            continue
        name, *conditions = entry["where"].split()
        at = {key: float(value) for key, value in (condition.split("=") for condition in conditions)}
        corner = corners[name]
        if at.get("temp", corner["temp"]) == corner["temp"] and at.get("vdd", corner["vdd"]) == corner["vdd"]:
            errors[name] = float(entry["value"])
    if len(errors) < count:
        raise RuntimeError(f"{VALUES} has the startup row at its own conditions for {len(errors)} corners only")
    return sorted(errors, key=errors.get, reverse=True)[:count]


def table(path):
    """A wrdata file with vector names as a list of rows; an empty or unparsed file raises."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RuntimeError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise RuntimeError(f"{path}: unparsed line {' '.join(fields)!r}")
        rows.append(dict(zip(names, map(float, fields))))
    return rows


def number(value, digits):
    """Fixed-point text without a negative zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def ac_run(corner_name, folder):
    simulate.run(folder, f"ANNOLA ac sweep at {corner_name}", simulate.corners()[corner_name],
                 simulate.circuit("ac") + AC_CONTROL, simulate.extracted())
    return [{"corner": corner_name, "mode": mode, "frequency_ghz": number(point["frequency"] / 1e9, 3),
             "gain_db": number(point["gain_db"], 4), "s11_db": number(point["s11_db"], 4)}
            for mode in MODES for point in table(Path(folder) / f"ac_{mode}.txt")]


def noise_run(corner_name, mode, folder):
    corner = simulate.corners()[corner_name]
    body = simulate.circuit("noise")
    if mode == "lowpower":
        body = simulate.substitute(body, r"^vmode mode_drive 0 0$", "vmode mode_drive 0 {vdd}")
    control = NOISE_CONTROL.format(offset=f"{16.85 - corner['temp']:g}", sweep=SWEEP)
    simulate.run(folder, f"ANNOLA noise sweep at {corner_name}, {mode} mode", corner, body + control,
                 simulate.extracted())
    return [{"corner": corner_name, "mode": mode, "frequency_ghz": number(point["frequency"] / 1e9, 3),
             "nf_db": number(point["nf_db"], 4)} for point in table(Path(folder) / "noise.txt")]


def mode_run(corner_name, folder):
    simulate.run(folder, f"ANNOLA mode edges at {corner_name}", simulate.corners()[corner_name],
                 simulate.circuit("mode") + MODE_CONTROL, simulate.extracted())
    return [{"corner": corner_name, "time_us": number(point["time"] * 1e6, 3),
             "low_power_v": number(point["low_power_v"], 4), "core_ma": number(point["core_ma"], 5)}
            for point in table(Path(folder) / "mode.txt")]


def startup_run(corner_name, folder):
    corner = simulate.corners()[corner_name]
    output = simulate.run(folder, f"ANNOLA start-up ramp at {corner_name}", corner,
                          simulate.circuit("startup") + STARTUP_CONTROL, simulate.extracted())
    reference = simulate.figures(output).get("reference_ma")
    if reference is None:
        raise RuntimeError(f"no reference_ma in {folder}/run.log")
    rows = []
    for leg in ("on", "off"):
        for point in table(Path(folder) / f"startup_{leg}.txt"):
            rows.append({"corner": corner_name, "start_leg": leg, "time_us": number(point["time"] * 1e6, 3),
                         "supply_v": number(point["supply_v"], 4), "pbias_v": number(point["pbias_v"], 4),
                         "core_ma": number(point["core_ma"], 5), "reference_ma": number(reference, 5)})
    return rows


def wideband_ac_run(corner_name, folder, cells, drawn):
    simulate.run(folder, f"ANNOLA wideband ac sweep at {corner_name}", simulate.corners()[corner_name],
                 simulate.circuit("wideband/ac") + AC_TEMPLATE.format(sweep=WIDEBAND_AC_SWEEP),
                 simulate.extracted(drawn), cells=cells, top=WIDEBAND)
    return [{"corner": corner_name, "mode": mode, "frequency_ghz": number(point["frequency"] / 1e9, 3),
             "gain_db": number(point["gain_db"], 4), "s11_db": number(point["s11_db"], 4),
             "netlist": simulate.netlist_text(cells, drawn)}
            for mode in MODES for point in table(Path(folder) / f"ac_{mode}.txt")]


def wideband_noise_run(corner_name, mode, folder, cells, drawn):
    corner = simulate.corners()[corner_name]
    body = simulate.circuit("wideband/noise")
    if mode == "lowpower":
        body = simulate.substitute(body, r"^vmode mode_drive 0 0$", "vmode mode_drive 0 {vdd}")
    control = NOISE_CONTROL.format(offset=f"{16.85 - corner['temp']:g}", sweep=WIDEBAND_NOISE_SWEEP)
    simulate.run(folder, f"ANNOLA wideband noise sweep at {corner_name}, {mode} mode", corner, body + control,
                 simulate.extracted(drawn), cells=cells, top=WIDEBAND)
    return [{"corner": corner_name, "mode": mode, "frequency_ghz": number(point["frequency"] / 1e9, 3),
             "nf_db": number(point["nf_db"], 4), "netlist": simulate.netlist_text(cells, drawn)}
            for point in table(Path(folder) / "noise.txt")]


def job(task):
    kind, arguments = task
    return {"ac": ac_run, "noise": noise_run, "mode": mode_run, "startup": startup_run,
            "wideband_ac": wideband_ac_run, "wideband_noise": wideband_noise_run}[kind](*arguments)


def write(path, rows):
    with open(simulate.ROOT / path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{path}: {len(rows)} rows")


def band_worst(rows, key, pick):
    return pick(float(row[key]) for row in rows if BAND_MHZ[0] <= round(float(row["frequency_ghz"]) * 1000) <= BAND_MHZ[1])


def wideband(folder, jobs):
    """The variant's gain, S11 and NF curves at tt and its corners of least gain and highest S11, and NF at its corner of highest NF."""
    started = time.monotonic()
    values = signoff_values(WIDEBAND_VALUES, WIDEBAND_CONFIG)
    gain_worst, s11_worst = worst_corners(values)
    print(f"least gain_normal at {gain_worst}, highest s11_normal at {s11_worst}")
    rf_corners = ["tt", gain_worst, s11_worst]
    cells, drawn = simulate.blocks(WIDEBAND_CONFIG)
    print(f"netlist: {simulate.netlist_text(cells, drawn)}")

    tasks = [("wideband_ac", (corner, folder / f"ac_{corner}", cells, drawn)) for corner in rf_corners]
    tasks += [("wideband_noise", (corner, "normal", folder / f"noise_{corner}_normal", cells, drawn))
              for corner in noise_corners(values, rf_corners)]
    tasks.append(("wideband_noise", ("tt", "lowpower", folder / "noise_tt_lowpower", cells, drawn)))
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(job, tasks))
    by_kind = {kind: [row for (task_kind, _), rows in zip(tasks, results) if task_kind == kind for row in rows]
               for kind in ("wideband_ac", "wideband_noise")}
    write("doc/wideband_ac_sweep.csv", by_kind["wideband_ac"])
    write("doc/wideband_noise_sweep.csv", by_kind["wideband_noise"])
    print(f"{len(tasks)} runs in {time.monotonic() - started:.0f} s")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/datasheet_sweeps")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--variant", default="annola", choices=["annola", WIDEBAND])
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    if arguments.variant == WIDEBAND:
        wideband(folder / WIDEBAND, arguments.jobs)
        return
    started = time.monotonic()

    # corners from the last sign-off run
    values = signoff_values()
    gain_worst, s11_worst = worst_corners(values)
    startups = hardest_startups(values)
    print(f"least gain_normal at {gain_worst}, highest s11_normal at {s11_worst}")
    print(f"hardest start-up at {', '.join(startups)}")
    rf_corners = ["tt", gain_worst, s11_worst]

    tasks = [("ac", (corner, folder / f"ac_{corner}")) for corner in rf_corners]
    tasks += [("noise", (corner, "normal", folder / f"noise_{corner}_normal")) for corner in rf_corners]
    tasks += [("noise", ("tt", "lowpower", folder / "noise_tt_lowpower")), ("mode", ("tt", folder / "mode_tt"))]
    tasks += [("startup", (corner, folder / f"startup_{corner}")) for corner in ["tt", *startups]]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(job, tasks))

    by_kind = {kind: [row for (task_kind, _), rows in zip(tasks, results) if task_kind == kind for row in rows]
               for kind in ("ac", "noise", "mode", "startup")}
    write("doc/ac_sweep.csv", by_kind["ac"])
    write("doc/noise_sweep.csv", by_kind["noise"])
    write("doc/mode_edges.csv", by_kind["mode"])
    write("doc/startup_ramp.csv", by_kind["startup"])

    # in-band figures of each curve, to set beside the sign-off values
    for corner in rf_corners:
        for mode in MODES:
            curve = [row for row in by_kind["ac"] if row["corner"] == corner and row["mode"] == mode]
            print(f"{corner} {mode}: gain {band_worst(curve, 'gain_db', min):.3f} dB least, "
                  f"S11 {band_worst(curve, 's11_db', max):.3f} dB greatest in band")
    for corner, mode in [(corner, "normal") for corner in rf_corners] + [("tt", "lowpower")]:
        curve = [row for row in by_kind["noise"] if row["corner"] == corner and row["mode"] == mode]
        print(f"{corner} {mode}: NF {band_worst(curve, 'nf_db', max):.3f} dB greatest in band")
    print(f"{len(tasks)} runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
