import csv
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["annola_core", "annola_bias", "annola_mirror", "annola_buffer"]
RESISTOR_NAMES = {"typ": "typical", "high": "high", "low": "low"}
PARAMETER_NAMES = {"typ": "nom", "high": "high", "low": "low"}


def corners():
    limits = tomllib.loads((ROOT / "signoff/annola.limits.toml").read_text())
    return {entry["name"]: entry for entry in limits["corner"]}


def header(corner):
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{PARAMETER_NAMES[res]}.spice",
        f".include {KIT}/continuous/parameters_cap_{PARAMETER_NAMES[cap]}.spice",
    ]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{RESISTOR_NAMES[res]}__cap_{RESISTOR_NAMES[cap]}.spice",
        f".include {KIT}/rescap/res_{RESISTOR_NAMES[res]}__cap_{RESISTOR_NAMES[cap]}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def netlist(sources=None, cells=CELLS, top="annola"):
    """The circuit as text: the cells, the coils, the top and the fixtures, from the tree or from replacements."""
    sources = sources or {}
    names = [f"spice/{cell}.spice" for cell in cells] + ["spice/coils.spice", f"spice/{top}.spice", "benches/fixtures.spice"]
    return "".join(sources.get(name, (ROOT / name).read_text()) + "\n" for name in names)


def run(folder, title, corner, body, sources=None, cells=CELLS, top="annola"):
    """Runs one deck with one thread and returns ngspice's output; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = folder / "run.sp"
    deck.write_text(f"{title}\n{header(corner)}{netlist(sources, cells, top)}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Segmentation", output, re.M):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return output


def figures(output):
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def bench_body(name):
    """A testbench without its title, includes and end, to follow a header and netlist of its own."""
    lines = (ROOT / f"benches/{name}.sp").read_text().split("\n")[1:]
    return "\n".join(line for line in lines if not line.startswith(".include") and line.strip() != ".end")


def circuit(name):
    """A testbench's circuit without its control block, for a control block of the caller's own."""
    return bench_body(name).split(".control")[0]


def substitute(text, pattern, replacement):
    """re.sub that must change exactly one place, so an edited bench or netlist cannot be skipped silently."""
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RuntimeError(f"expected one match of {pattern!r}, found {count}")
    return text


def extracted(cells=("annola_core", "annola_bias", "annola_mirror", "annola_buffer")):
    """The drawn cells' extracted netlists in place of their schematics; a missing extraction raises."""
    sources = {}
    for cell in cells:
        path = ROOT / "build/extracted" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run make extracted")
        sources[f"spice/{cell}.spice"] = path.read_text()
    return sources


def blocks(config):
    """A configuration's cells, and those of them that have a layout key and so run as extractions in it."""
    text = tomllib.loads((ROOT / config).read_text())
    cells = text["library"]["cells"]
    drawn = [cell["name"] for cell in text.get("cell", []) if "layout" in cell and cell["name"] in cells]
    return cells, drawn


def netlist_text(cells, drawn):
    """Which cells of a netlist are extracted and which are schematics, as a record states it."""
    parts = [", ".join(drawn) + " extracted"] if drawn else []
    schematic = [cell for cell in cells if cell not in drawn]
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


def write_rows(path, rows):
    """Writes rows of one shape as a CSV file under the project and prints each row."""
    with open(ROOT / path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(", ".join(f"{key} = {value}" for key, value in row.items()))
