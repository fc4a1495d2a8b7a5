"""An estimate of the macro's area: the drawn core as drawn, the logic as the flow placed it, the kit's cells by their
size, and every other block from its device area. A MIM capacitor takes its own area and a fifth more for spacing;
MOS and resistors take their area times the ratio that the drawn core shows between its area (less its MIM) and
theirs.

python3 scripts/area.py CORE_AREA_UM2 LOGIC_AREA_UM2
"""

import os
import re
import sys
from pathlib import Path

from scripts.deck import DeckError
from scripts.deck import parse

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "spice" / "lilcap_afe.spice", ROOT / "spice" / "lilcap_core.spice",
            *sorted((ROOT / "build" / "netlist").glob("*.spice"))]
KIT_LEF = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd")
MIM_SPACING = 1.2
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def length(text):
    """A length in um, from 2u, 0.5e-6 or 1.5."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise DeckError(f"unreadable length {text}")
    value = float(match[1])
    if "e" in match[1] and not match[2]:
        return value * 1e6
    return value * SCALE[match[2]]


def device_area(line):
    """Drawn area of one kit device in um2: W x L, with the source and drain of a MOS (0.5 um each) added."""
    words = line.split()
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    model = [word for word in words if "=" not in word][-1].lower()
    width, long = length(params.get("w", "0")), length(params.get("l", "0"))
    if width <= 0 or long <= 0:
        raise DeckError(f"no W or L in: {line}")
    if model.startswith("sg13_hv"):
        return width * (long + 1.0)
    return width * long


def cell_sizes(lef=KIT_LEF):
    if not lef.is_file():
        raise DeckError(f"{lef} is missing")
    found = re.findall(r"^MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.M | re.S)
    return {name.lower(): float(x) * float(y) for name, x, y in found}


def totals(subcircuits, top, sizes):
    """{top-level instance: [MIM area, other device area, kit cell area]} of a subcircuit's instances."""
    found = {}

    def walk(lines):
        areas = [0.0, 0.0, 0.0]
        for line in lines:
            model = [word for word in line.split() if "=" not in word][-1].lower()
            if model in DEVICES:
                areas[0 if model == "cap_cmim" else 1] += device_area(line)
            elif model in subcircuits:
                areas = [mine + inner for mine, inner in zip(areas, walk(subcircuits[model][1]))]
            elif model in sizes:
                areas[2] += sizes[model]
            else:
                raise DeckError(f"no area for {model}")
        return areas

    for line in top:
        found[line.split()[0].lower()] = walk([line])
    return found


def estimate(core_area, logic_area):
    text = "\n".join(path.read_text() for path in NETLISTS if path.is_file())
    subcircuits, _ = parse(text)
    if "lilcap_afe" not in subcircuits:
        raise DeckError("no lilcap_afe among the netlists")
    parts = totals(subcircuits, subcircuits["lilcap_afe"][1], cell_sizes())
    core_mim, core_other, _ = parts.pop("xcore")
    ratio = (core_area - MIM_SPACING * core_mim) / core_other
    if ratio <= 1:
        raise DeckError(f"the core's area leaves {ratio:.2f} times its devices' area")
    mim = sum(part[0] for part in parts.values()) * MIM_SPACING
    other = sum(part[1] for part in parts.values()) * ratio
    cells = sum(part[2] for part in parts.values())
    return {"core_um2": core_area, "core_ratio": ratio, "blocks_mim_um2": mim, "blocks_other_um2": other,
            "kit_cells_um2": cells, "logic_um2": logic_area, "macro_um2": core_area + mim + other + cells + logic_area}


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 scripts/area.py CORE_AREA_UM2 LOGIC_AREA_UM2", file=sys.stderr)
        return 2
    try:
        found = estimate(float(arguments[0]), float(arguments[1]))
    except (DeckError, ValueError) as error:
        print(f"error: area: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
