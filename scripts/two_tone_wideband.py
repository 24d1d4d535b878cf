"""Two-tone IIP3 of annola_wideband in normal mode at tt, at 0.915 and 0.403 GHz, beside the model's.

Writes doc/two_tone_wideband_levels.csv (one row per carrier and input level) and
doc/two_tone_wideband.csv (one intercept per carrier, with the model's intercept from a run of the
model bench at tt beside it). The levels, the fit rule and the compression check are those of
scripts/two_tone.py. Each block with a layout key in signoff/annola_wideband.toml is simulated from
its extraction under build/extracted/, the others from their schematics, and both CSV files name which.
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate
import two_tone

CONFIG = "signoff/annola_wideband.toml"
CORNER = "tt"
# Tones 13 and 15 MHz either side of each carrier, so that one short window holds whole periods of
# both tones and of both third-order products: 26 MHz divides 0.390, 0.416, 0.364 and 0.442 GHz,
# and 30 MHz divides 0.900, 0.930, 0.870 and 0.960 GHz.
CARRIERS = {"0g915": (0.915e9, 0.900e9, 0.930e9, 1 / 30e6), "0g403": (0.403e9, 0.390e9, 0.416e9, 1 / 26e6)}
LEVELS_DBM = [-46, -43, -40, -37, -34, -31]
# The bias behind M3w's gate and the DC block settles with 80 to 110 ns after the tones start.
SETTLE = 400e-9
# 128 points a period of the carrier, as the feedback sweep's two-tone runs found they need
POINTS_PER_PERIOD = 128

CONTROL = """
.options klu
.control
optran 1 1 1 0 0 0
* tight tolerances, since the products at the lowest level are some 70 dB below the tones
option reltol=1e-6 abstol=1e-15 vntol=1e-9 trtol=1000
save mixer @r.xdut.rwire_core_supply[i]
tran {step:.6g}p {stop:.6g}n {start:.6g}n {step:.6g}p
let core_ma = 1000*mean(@r.xdut.rwire_core_supply[i])
echo "core_current_ma = $&core_ma"
linearize v(mixer)
wrdata two_tone v(mixer)
.endc
"""


def tones(job):
    """Output fundamentals and third-order products at the mixer input for one carrier and level."""
    carrier, level, folder, cells, drawn = job
    _, low, high, window = CARRIERS[carrier]
    samples = round(window * POINTS_PER_PERIOD * CARRIERS[carrier][0])
    step = window / samples
    amplitude = (0.1 * 10 ** (level / 10)) ** 0.5

    body = simulate.circuit("wideband/ac")
    body = simulate.substitute(body, r"^\.param lowpower=0$",
                               f".param lowpower=0 amplitude={amplitude:.6g} low_tone={low:.10g} high_tone={high:.10g}")
    body = simulate.substitute(body, r"^vsource source 0 dc 0 ac 1$",
                               "vlow_tone source tone_between dc 0 sin(0 {2*amplitude} {low_tone})\n"
                               "vhigh_tone tone_between 0 dc 0 sin(0 {2*amplitude} {high_tone})")
    body += CONTROL.format(step=step * 1e12, stop=(SETTLE + window) * 1e9, start=SETTLE * 1e9)
    output = simulate.run(folder, f"ANNOLA wideband two tones {low / 1e9:g} and {high / 1e9:g} GHz at {level} dBm",
                          simulate.corners()[CORNER], body, simulate.extracted(drawn), cells=cells,
                          top="annola_wideband")
    frequencies = [low, high, 2 * low - high, 2 * high - low]
    fundamental_low, fundamental_high, im3_low, im3_high = two_tone.phasors(Path(folder) / "two_tone", frequencies,
                                                                          window)
    return {"fundamental_dbm": (two_tone.dbm(fundamental_low) + two_tone.dbm(fundamental_high)) / 2,
            "im3_low_dbm": two_tone.dbm(im3_low), "im3_high_dbm": two_tone.dbm(im3_high),
            "core_current_ma": simulate.figures(output)["core_current_ma"]}


def model_figures(run):
    """The model's normal-mode intercepts by carrier from a model bench run at tt."""
    logs = sorted(Path(run).glob(f"spec/model/{CORNER}/command.log"))
    figures = {}
    for log in logs:
        figures.update(simulate.figures(log.read_text()))
    missing = [carrier for carrier in CARRIERS if f"model_iip3_normal_{carrier}_dbm" not in figures]
    if missing:
        sys.exit(f"{run}: no model_iip3_normal_{missing[0]}_dbm from a model bench run at {CORNER}; run "
                 f"signoff sim {CONFIG} model --corner {CORNER} --samples 0 --out {run}")
    return {carrier: figures[f"model_iip3_normal_{carrier}_dbm"] for carrier in CARRIERS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/two_tone_wideband")
    parser.add_argument("--model-run", default="build/two_tone_wideband/model",
                        help="the --out folder of a model bench run of the variant at tt")
    parser.add_argument("--csv", default="doc/two_tone_wideband.csv")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    levels_csv = arguments.csv.replace(".csv", "_levels.csv")
    cells, drawn = simulate.blocks(CONFIG)
    netlist = simulate.netlist_text(cells, drawn)
    model = model_figures(arguments.model_run)
    print(f"netlist: {netlist}")

    # the longer 0.915 GHz runs go first
    keys = [(carrier, level) for carrier in CARRIERS for level in LEVELS_DBM]
    jobs = [(carrier, level, folder / carrier / f"{level}dbm", cells, drawn) for carrier, level in keys]
    results = {}
    with ProcessPoolExecutor(arguments.jobs) as pool:
        for key, result in zip(keys, pool.map(tones, jobs)):
            print(f"{key[0]} {key[1]} dBm: core_current_ma = {result['core_current_ma']:.4f}", flush=True)
            results[key] = result

    rows, fits = [], []
    for carrier, (frequency, low, high, _) in CARRIERS.items():
        spacing = round((high - low) / 1e6)
        sweep, fit = two_tone.sweep_rows(CORNER, spacing, {level: results[carrier, level] for level in LEVELS_DBM})
        rows += [{"carrier_ghz": frequency / 1e9, **row, "netlist": netlist} for row in sweep]
        difference = "" if fit["iip3_dbm"] == "" else round(model[carrier] - fit["iip3_dbm"], 2)
        fits.append({"carrier_ghz": frequency / 1e9, **fit, "model_iip3_dbm": round(model[carrier], 2),
                     "model_less_transistors_db": difference, "netlist": netlist})
    for path in (arguments.csv, levels_csv):
        (simulate.ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    simulate.write_rows(levels_csv, rows)
    simulate.write_rows(arguments.csv, fits)

    # checks, after the record is written
    failures = [f"{fit['carrier_ghz']:g} GHz: fewer than {two_tone.FIT_LEVELS} levels with an IM3 slope of "
                f"{two_tone.SLOPE} +- {two_tone.SLOPE_TOLERANCE}" for fit in fits if fit["iip3_dbm"] == ""]
    for carrier, (frequency, *_) in CARRIERS.items():
        for level, loss in two_tone.compression([row for row in rows if row["carrier_ghz"] == frequency / 1e9]).items():
            if loss >= two_tone.COMPRESSION_DB:
                failures.append(f"{frequency / 1e9:g} GHz: fundamental compressed by {loss:.2f} dB at {level} dBm")
    if failures:
        sys.exit("two-tone fit failed:\n" + "\n".join(failures))


if __name__ == "__main__":
    main()
