"""Generates doc/feedback_sweep.csv and doc/figures/feedback_sweep.png, the wideband core's feedback sweep."""

import argparse
import csv
import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

import simulate

CORE = "spice/annola_wideband_core.spice"
FREQUENCY = 0.915e9
TONES = (0.910e9, 0.920e9)
SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
CURRENTS_MA = [1.5, 2.0, 2.5]
RATIOS = [0.25, 0.4, 0.55, 0.7]
CORE_CURRENT_MA = 2.0
FINGER = 2.5
M3_WIDTH = 960
TONE_DBM = [-48, -44, -40]
SETTLE = 100e-9
WINDOW = 200e-9
# At 64 steps a period the products at -48 dBm read several dB off; 128 agrees with 256 within 0.2 dB above -45 dBm.
STEPS_PER_PERIOD = 128
SPAN = 0.03
SOURCE = 50.0
DIODE_SHARE = 16
NF_LIMIT = 4.0
# The intercept keeps rising as M1w narrows, while the noise figure, the
# harder row, rises too; the ratio is chosen by the two-tone run within this
# cost in NF.
NF_ALLOWANCE = 0.1

# Levels that the mirror is to generate, by corner. cascode_p is given below
# vdd, since M4w's gate follows the supply through the pfet diode's cascode.
# follower_level sits 0.4 V under vdd, near the diode's drain: at 1.1 V the
# buffer's sink nears triode and the intercept at the mixer drops by 2 dB.
LEVELS = {
    "tt": {"cascode_p_drop": 1.33, "cascode_n": 1.25, "follower_level": 1.4},
    "ss_cold": {"cascode_p_drop": 1.49, "cascode_n": 1.25, "follower_level": 1.22},
    "ff_hot": {"cascode_p_drop": 1.18, "cascode_n": 1.25, "follower_level": 1.58},
}


def geometry(width, fingers):
    """ad, as, pd, ps of a multi-finger device, drains on the 0.58 um inner strips, sources on both outer strips."""
    finger = width / fingers
    half = fingers // 2
    drain_area, drain_perimeter = half * 0.58 * finger, half * 1.16
    source_area = (half - 1) * 0.58 * finger + 2 * 0.29 * finger
    source_perimeter = (half - 1) * 1.16 + 2 * (finger + 0.58)
    return (f"w={width:g} nf={fingers} ad={drain_area:.4g} as={source_area:.4g} "
            f"pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")


def core_text(ratio):
    """The core with M1w at the given fraction of M3w's width, in even counts of its 2.5 um fingers."""
    fingers = 2 * max(1, round(ratio * M3_WIDTH / FINGER / 2))
    text = (simulate.ROOT / CORE).read_text()
    return simulate.substitute(text, r"^(xm1 drain_n in vss vss sky130_fd_pr__nfet_01v8 l=\S+) w=\S+ nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                               rf"\1 {geometry(fingers * FINGER, fingers)}")


def open_loop_text(core):
    """The core with its loop cut: RF's input end becomes a port, M3w's gate is driven apart from the input, and the follower's bias resistor loads the output node directly, as it does at RF."""
    text = core.replace(".subckt annola_wideband_core in gate_p gate_m3 stage feedback out core_bias cascode_p cascode_n follower_level low_power vdd vss",
                        ".subckt annola_wideband_open in gate_p gate_m3 stage feedback out core_bias cascode_p cascode_n follower_level low_power vdd vss feedback_return")
    text = text.replace(".ends annola_wideband_core", ".ends annola_wideband_open")
    text, units = re.subn(r"^xcouple\d+ in gate_p .*\n", "", text, flags=re.M)
    if units == 0:
        raise RuntimeError("no coupling MIM unit from in to gate_p in the core")
    for name in ("xbias1", "xbias2", "xfollower_couple"):
        text = simulate.substitute(text, rf"^{name} .*\n", "")
    text = simulate.substitute(text, r"^(xrf_switched rf_switch) in ", r"\1 feedback_return ")
    text = simulate.substitute(text, r"^(xswitch rf_switch low_power) in in ", r"\1 feedback_return feedback_return ")
    return simulate.substitute(text, r"^(xfollower_bias2 follower_joint) out ", r"\1 stage ")


def levels(corner):
    vdd = simulate.corners()[corner]["vdd"]
    level = LEVELS[corner]
    return vdd - level["cascode_p_drop"], level["cascode_n"], level["follower_level"]


def diode(current_ma):
    """A cascoded pfet diode of M3w's and M4w's fingers, fed from a test current, stands for the mirror's."""
    return f"""
xdiode diode_mid core_bias vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 {geometry(M3_WIDTH / DIODE_SHARE, 384 // DIODE_SHARE)}
xdiode_cascode core_bias cascode_p diode_mid vdd sky130_fd_pr__pfet_01v8 l=0.15 {geometry(240 / DIODE_SHARE, 96 // DIODE_SHARE)}
idiode core_bias 0 {current_ma * 1e-3 / DIODE_SHARE:.6g}
"""


def closed_loop(folder, corner, ratio, current_ma):
    """Operating point, k, NF and S11 at 0.915 GHz, and the two-tone runs, in one deck."""
    cascode_p, cascode_n, follower_level = levels(corner)
    cycles = round(WINDOW * FREQUENCY * STEPS_PER_PERIOD)
    step = WINDOW / cycles
    amplitudes = [math.sqrt(8 * SOURCE * 1e-3 * 10 ** (dbm / 10)) for dbm in TONE_DBM]
    tones = "\n".join(f"""alter @vtone1[sin] = [ 0 {amplitude:.6g} {TONES[0]:g} ]
alter @vtone2[sin] = [ 0 {amplitude:.6g} {TONES[1]:g} ]
tran {step:.6g} {SETTLE + WINDOW:.6g} {SETTLE:.6g} {step:.6g}
linearize v(core_stage) v(mixer)
wrdata tone{index}.txt v(core_stage) v(mixer)""" for index, amplitude in enumerate(amplitudes))
    body = core_text(ratio) + diode(current_ma) + f"""
vsupply vdd 0 {{vdd}}
vcore_supply vdd core_vdd 0
vcascode_p cascode_p 0 {cascode_p:.4f}
vcascode_n cascode_n 0 {cascode_n:.4f}
vfollower follower_level 0 {follower_level:.4f}
vmode low_power 0 0

* the buffer's sink at ten times a filtered diode of one of its fingers
xbuffer_diode buffer_bias buffer_bias 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=5.58 ps=5.58
ibuffer vdd buffer_bias 60u
cbuffer buffer_bias 0 1n

* two tones behind the 50 ohm source and the off-chip DC block
vtone1 source tone_mid dc 0 ac 1 sin(0 0 {TONES[0]:g})
vtone2 tone_mid 0 dc 0 sin(0 0 {TONES[1]:g})
rsource source rf_in {SOURCE:g}
cblock rf_in pad 100p
xpad pad 0 bond_pad
xcore pad core_coupled core_gate_m3 core_stage core_feedback core_out core_bias cascode_p cascode_n follower_level low_power core_vdd 0 annola_wideband_core
rgate_m3 core_coupled core_gate_m3 0.7
rwire_feedback core_stage core_feedback 0.3
xbuffer core_out rf_out buffer_bias vdd 0 annola_buffer
xmixer rf_out mixer 0 mixer_input
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
optran 1 1 1 0 0 0
let source_offset = 16.85 - $temp
alter rsource dtemp = $&source_offset
op
let core_ma = 1000*i(vcore_supply)
let input_level = v(pad)
let core_bias_level = v(core_bias)
let stage_level = v(core_stage)
echo "core_ma = $&core_ma"
echo "input_v = $&input_level"
echo "core_bias_v = $&core_bias_level"
echo "stage_v = $&stage_level"
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let k = mag(v(core_coupled)/v(pad))
let s11 = db(2*v(rf_in) - 1)
let gain = db(v(mixer)/0.5)
let core_gain = db(v(core_stage)/0.5)
echo "k = $&k"
echo "s11_db = $&s11"
echo "gain_db = $&gain"
echo "core_gain_db = $&core_gain"
noise v(mixer) vtone1 lin 1 {FREQUENCY:g} {FREQUENCY:g}
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*{SOURCE:g}))
echo "nf_db = $&nf"
alter rsource dtemp = 0
save v(core_stage) v(mixer)
{tones}
.endc
"""
    output = simulate.run(folder, "wideband core, closed loop", simulate.corners()[corner], body)
    return simulate.figures(output), [intercepts(folder / f"tone{index}.txt", dbm) for index, dbm in enumerate(TONE_DBM)]


def intercepts(path, dbm):
    """Input-referred IIP3 at the core's output node and at the mixer from one level, by DFT over whole beat periods."""
    data = numpy.loadtxt(path)
    time = data[:, 0]
    keep = time < SETTLE + WINDOW - 1e-15
    time, stage, mixer = time[keep], data[keep, 1], data[keep, 3]
    low, high = TONES
    results = []
    for wave in (stage, mixer):
        # A Hann window over whole beat periods has its zeros on the neighbouring tones
        # and stops the bias networks' slow settling from leaking into the products.
        wave = (wave - wave.mean()) * numpy.hanning(len(wave))

        def amplitude(frequency):
            return abs(numpy.sum(wave * numpy.exp(-2j * math.pi * frequency * time)))

        fundamental = 0.5 * (amplitude(low) + amplitude(high))
        third = 0.5 * (amplitude(2 * low - high) + amplitude(2 * high - low))
        results.append((dbm + 10 * math.log10(fundamental / third), third))
    return results


def open_loop(folder, corner, ratio, input_v, core_bias_v, k):
    """a1, a2, a3 of the open-loop stage from a DC sweep of M1w's gate, M3w's gate moving k times as far."""
    cascode_p, cascode_n, _ = levels(corner)
    body = open_loop_text(core_text(ratio)) + f"""
vsupply vdd 0 {{vdd}}
vcascode_p cascode_p 0 {cascode_p:.4f}
vcascode_n cascode_n 0 {cascode_n:.4f}
vfollower follower_level 0 {input_v:.6f}
vmode low_power 0 0
vinput in 0 {input_v:.6f}
bgate gate_p 0 v={core_bias_v:.6f}+{k:.6f}*(v(in)-{input_v:.6f})
vreturn return_source 0 {input_v:.6f}
rreturn return_source feedback_return {SOURCE:g}
rout out 0 1meg
rbias core_bias 0 1meg
xopen in gate_p gate_p stage stage out core_bias cascode_p cascode_n follower_level low_power vdd 0 feedback_return annola_wideband_open
.options reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
dc vinput {input_v - SPAN:.6f} {input_v + SPAN:.6f} 0.0005
wrdata transfer.txt v(stage) i(vreturn)
.endc
"""
    simulate.run(folder, "wideband core, open loop", simulate.corners()[corner], body)
    data = numpy.loadtxt(folder / "transfer.txt")
    gate, stage, current = data[:, 0], data[:, 1], data[:, 3]
    centre = numpy.argmin(abs(gate - input_v))
    x = gate - input_v
    y = -(stage - stage[centre])
    coefficients = numpy.polynomial.polynomial.polyfit(x, y, 5)
    # the feedback network's own resistance, from the current it carries across the sweep
    slope = numpy.polyfit(current, stage - input_v, 1)[0]
    feedback = slope - SOURCE
    return coefficients[1], coefficients[2], coefficients[3], feedback


def predicted(a1, a2, a3, feedback):
    """The study's closed-loop intercept, as available source power per tone."""
    beta = SOURCE / (feedback + SOURCE)
    loop = 1 + a1 * beta
    b1 = a1 / loop
    b3 = (a3 - 2 * a2 ** 2 * beta / loop) / loop ** 4
    gate_amplitude = math.sqrt(4 / 3 * abs(b1 / b3))
    source_amplitude = gate_amplitude * (feedback + SOURCE) / feedback
    return 10 * math.log10(source_amplitude ** 2 / (8 * SOURCE) / 1e-3), beta


def point(job):
    corner, ratio, current_ma, folder = job
    figures, levels_found = closed_loop(folder / "closed", corner, ratio, current_ma)
    a1, a2, a3, feedback = open_loop(folder / "open", corner, ratio, figures["input_v"], figures["core_bias_v"], figures["k"])
    formula, beta = predicted(a1, a2, a3, feedback)
    core = [value for (value, _), _ in levels_found]
    mixer = [value for _, (value, _) in levels_found]
    thirds = [third for (_, third), _ in levels_found]
    slope = 20 * math.log10(thirds[-1] / thirds[0]) / (TONE_DBM[-1] - TONE_DBM[0])
    return {
        "corner": corner, "ratio": ratio, "m1_width_um": round(2 * max(1, round(ratio * M3_WIDTH / FINGER / 2)) * FINGER, 1),
        "current_ma": current_ma, "core_ma": round(figures["core_ma"], 3), "k": round(figures["k"], 3),
        "a1": round(a1, 3), "a2_per_v": round(a2, 2), "a3_per_v2": round(a3, 1), "rf_ohm": round(feedback, 1),
        "loop_gain": round(a1 * beta, 2), "iip3_formula_dbm": round(formula, 2),
        "iip3_two_tone_dbm": round(sum(core) / len(core), 2), "iip3_two_tone_spread_db": round(max(core) - min(core), 2),
        "im3_slope": round(slope, 2), "iip3_mixer_dbm": round(sum(mixer) / len(mixer), 2),
        "core_gain_db": round(figures["core_gain_db"], 2), "gain_db": round(figures["gain_db"], 2),
        "nf_db": round(figures["nf_db"], 3), "s11_db": round(figures["s11_db"], 2),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/feedback_sweep")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--corners", nargs="+", default=SWEEP_CORNERS)
    parser.add_argument("--csv", default="doc/feedback_sweep.csv")
    parser.add_argument("--plot", default="doc/figures/feedback_sweep.png")
    parser.add_argument("--replot", action="store_true", help="draw the plot again from the CSV file without simulating")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()

    if arguments.replot:
        plot(read_rows(simulate.ROOT / arguments.csv), simulate.ROOT / arguments.plot)
        return

    jobs = [(corner, ratio, current, folder / corner / f"r{ratio:g}_i{current:g}")
            for corner in arguments.corners for current in CURRENTS_MA for ratio in RATIOS]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(point, jobs))
    choose(rows)
    for path in (arguments.csv, arguments.plot):
        (simulate.ROOT / path).parent.mkdir(parents=True, exist_ok=True)
    simulate.write_rows(arguments.csv, rows)
    plot(rows, simulate.ROOT / arguments.plot)


def choose(rows):
    """Marks the ratio whose worst two-tone IIP3 over the corners is highest at the core's own current, among the ratios whose worst NF is within NF_ALLOWANCE of the lowest."""
    candidates = [row for row in rows if row["current_ma"] == CORE_CURRENT_MA]
    worst_iip3, worst_nf = {}, {}
    for row in candidates:
        worst_iip3[row["ratio"]] = min(worst_iip3.get(row["ratio"], math.inf), row["iip3_two_tone_dbm"])
        worst_nf[row["ratio"]] = max(worst_nf.get(row["ratio"], -math.inf), row["nf_db"])
    quiet = [ratio for ratio in worst_nf if worst_nf[ratio] <= min(worst_nf.values()) + NF_ALLOWANCE]
    best = max(quiet, key=worst_iip3.get)
    for row in rows:
        row["chosen"] = int(row["ratio"] == best and row["current_ma"] == CORE_CURRENT_MA)


def read_rows(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        for key, value in row.items():
            if key != "corner":
                row[key] = float(value)
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (a2_axis, iip3_axis, noise_axis) = pyplot.subplots(3, 1, sharex=True, figsize=(6, 8))
    corners = [corner for corner in SWEEP_CORNERS if any(row["corner"] == corner for row in rows)]
    for corner, colour in zip(corners, ("C0", "C1", "C2")):
        for current, style in zip(CURRENTS_MA, (":", "-", "--")):
            points = sorted((row["ratio"], row) for row in rows if row["corner"] == corner and row["current_ma"] == current)
            ratio = [value for value, _ in points]
            label = f"{corner}, {current:g} mA"
            a2_axis.plot(ratio, [row["a2_per_v"] / row["a1"] for _, row in points], style, color=colour, marker="o", label=label)
            iip3_axis.plot(ratio, [row["iip3_two_tone_dbm"] for _, row in points], style, color=colour, marker="o", label=label)
            if current == CORE_CURRENT_MA:
                iip3_axis.plot(ratio, [row["iip3_formula_dbm"] for _, row in points], style, color=colour, marker="x",
                               alpha=0.5, label=f"{corner}, {current:g} mA, formula")
            noise_axis.plot(ratio, [row["nf_db"] for _, row in points], style, color=colour, marker="o", label=label)
    chosen = [row for row in rows if row["chosen"]]
    iip3_axis.plot([row["ratio"] for row in chosen], [row["iip3_two_tone_dbm"] for row in chosen], "r*", markersize=14)
    a2_axis.axhline(0, color="gray", linewidth=0.8)
    noise_axis.axhline(NF_LIMIT, color="gray", linewidth=0.8)
    a2_axis.set_ylabel("a2 / a1 (1/V)")
    iip3_axis.set_ylabel("IIP3 at 0.915 GHz (dBm)")
    noise_axis.set_ylabel("NF at 0.915 GHz (dB)")
    noise_axis.set_xlabel(f"M1w width / M3w width (M3w {M3_WIDTH} um)")
    for axis in (a2_axis, iip3_axis, noise_axis):
        axis.grid(True, alpha=0.4)
    a2_axis.legend(fontsize=6, ncol=3)
    iip3_axis.legend(fontsize=5, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
