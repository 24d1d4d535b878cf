"""Noise and stability of the drawn blocks with and without the gate-resistance estimates."""

import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import simulate

CASCODE_GATE_OHM = 4.4
BENCHES = {
    "noise": ["nf_normal_db"],
    "stability": ["mu_min"],
    "stability_out": ["mu_out_min"],
    "impedance": ["drain_real_normal_ohm", "drain_real_lowpower_ohm",
                  "cascode_real_normal_ohm", "cascode_real_lowpower_ohm"],
}
CASES = ["without", "with", "with_cascode"]


def without_estimates(top):
    for name in ("rgate_core", "rgate_follower"):
        top = simulate.substitute(top, rf"^({name} \S+ \S+) \S+", r"\g<1> 1e-6")
    return top


def with_cascode_estimate(core):
    """M2's gates moved behind one resistor from the cascode_gate net, in the extracted core."""
    pattern = r"^(X\d+ \S+) cascode_gate (\S+ \S+ sky130_fd_pr__nfet_01v8 )"
    core, count = re.subn(pattern, r"\1 cascode_gate_m2 \2", core, flags=re.M)
    if count == 0:
        raise RuntimeError("no M2 gate on cascode_gate in the extracted core")
    return simulate.substitute(core, r"^\.ends annola_core\s*$",
                               f"rgate_cascode cascode_gate cascode_gate_m2 {CASCODE_GATE_OHM}\n.ends annola_core")


def sources(case):
    replaced = simulate.extracted()
    if case == "without":
        replaced["spice/annola.spice"] = without_estimates((simulate.ROOT / "spice/annola.spice").read_text())
    if case == "with_cascode":
        replaced["spice/annola_core.spice"] = with_cascode_estimate(replaced["spice/annola_core.spice"])
    return replaced


def one_run(corner_name, case, bench):
    folder = Path("build/gate_resistance") / f"{corner_name}_{case}_{bench}"
    output = simulate.run(simulate.ROOT / folder, f"ANNOLA {bench} at {corner_name}, gate resistance {case}",
                          simulate.corners()[corner_name], simulate.bench_body(bench), sources(case))
    found = simulate.figures(output)
    missing = [name for name in BENCHES[bench] if name not in found]
    if missing:
        raise RuntimeError(f"{folder}: {', '.join(missing)} not printed")
    return corner_name, case, {name: found[name] for name in BENCHES[bench]}


def main():
    jobs = [(corner, case, bench) for corner in simulate.corners() for case in CASES for bench in BENCHES]
    rows = {}
    with ProcessPoolExecutor(4) as pool:
        for corner, case, figures in pool.map(one_run, *zip(*jobs)):
            rows.setdefault((corner, case), {"corner": corner, "case": case}).update(figures)
    simulate.write_rows("doc/gate_resistance.csv", [rows[corner, case] for corner in simulate.corners() for case in CASES])


if __name__ == "__main__":
    main()
