"""Model headers and junction geometry shared by the sizing sweeps and the tester."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mazbal.limits.toml"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header_lines(name, mismatch=False):
    table = corners()
    if name not in table:
        raise ValueError(f"unknown corner {name!r}; the limits define {', '.join(table)}")
    corner = table[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"kit models not found at {kit}")
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    lines = [
        f"* {name}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{res}.spice",
        f".include {kit}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
        f".include {kit}/rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return lines


def write_header(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{name}.spice"
    path.write_text("\n".join(header_lines(name)) + "\n")
    return path


def junctions(finger, fingers, strip):
    # alternate strips drain and source, the outer strips sources
    drains = fingers // 2
    sources = fingers - drains
    return {
        "ad": drains * finger * strip,
        "as": sources * finger * strip,
        "pd": drains * 2 * (finger + strip),
        "ps": sources * 2 * (finger + strip),
    }


def spiceinit(folder):
    # the sign-off tool's start-up settings; hsa bins the kit models by finger width
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


if __name__ == "__main__":
    import sys

    for corner_name in sys.argv[1:] or corners():
        print(write_header(corner_name, ROOT / "build" / "headers"))
