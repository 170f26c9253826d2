#!/usr/bin/env python3
"""L_d, the tank's on-chip spiral, from its drawn geometry and the kit's metal figures."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "spice" / "load_coil.spice"

MU0 = 4e-7 * math.pi
FREQ_HZ = 2.44e9

# modified Wheeler coefficients of an octagonal spiral
K1 = 2.25
K2 = 3.55

# the spiral: octagon on met5, underpass on met4 from the inner end out
TURNS = 4.5
WIDTH_UM = 11.0
SPACE_UM = 2.0
OUTER_UM = 240.0


def kit_tech():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def tech_values(path):
    """Sheet resistance (ohm/sq), area (aF/um2) and fringe (aF/um) capacitance of met4 and met5.

    The first figures of the ngspice extraction style are the nominal ones.
    """
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise SystemExit(f"load_coil: cannot read {path} ({error})")
    values = {}
    for metal, layer in (("m4", "metal4"), ("m5", "metal5")):
        patterns = {
            "sheet": rf"^\s*resist\s+\(all{metal}\)/{layer}\s+(\d+)",
            "area": rf"^\s*defaultareacap\s+all{metal}\s+{layer}\s+([\d.]+)",
            "fringe": rf"^\s*defaultperimeter\s+all{metal}\s+{layer}\s+([\d.]+)",
        }
        for key, pattern in patterns.items():
            found = re.search(pattern, text, re.MULTILINE)
            if not found:
                raise SystemExit(f"load_coil: {path} has no line for {metal} {key}")
            value = float(found.group(1))
            values[f"{metal}_{key}"] = value / 1000.0 if key == "sheet" else value
    return values


def inductance(turns, width, space, outer):
    """Inductance in H of an octagonal spiral, modified Wheeler formula, sizes in um."""
    inner = outer - 2 * (turns * width + (turns - 1) * space)
    if inner <= 0:
        raise ValueError(f"{turns} turns of {width} um do not fit in {outer} um")
    mean = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return K1 * MU0 * turns ** 2 * mean * 1e-6 / (1 + K2 * fill)


def track_length(turns, width, space, outer):
    """Length in um of the spiral's centre line, each turn an octagon at its own diameter."""
    length = 0.0
    turn = 0
    while turns - turn > 1e-9:
        share = min(1.0, turns - turn)
        diameter = outer - width - 2 * turn * (width + space)
        length += share * 8 * diameter * math.tan(math.pi / 8)
        turn += 1
    return length


def coil(turns, width, space, outer, tech):
    """L, series resistance at DC, Q from that resistance and capacitance to substrate of one end."""
    value = inductance(turns, width, space, outer)
    length = track_length(turns, width, space, outer)
    underpass = (outer - (outer - 2 * (turns * width + (turns - 1) * space))) / 2 + width

    resistance = tech["m5_sheet"] * length / width + tech["m4_sheet"] * underpass / width
    # every edge counted at its full fringe, which overstates the inner edges a little
    capacitance = 1e-18 * (length * (width * tech["m5_area"] + 2 * tech["m5_fringe"])
                           + underpass * (width * tech["m4_area"] + 2 * tech["m4_fringe"]))
    q = 2 * math.pi * FREQ_HZ * value / resistance
    return {"l": value, "length": length, "underpass": underpass, "r": resistance, "q": q,
            "c_end": capacitance / 2}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed file differs from a fresh calculation")
    args = parser.parse_args(argv)

    tech = tech_values(kit_tech())
    spiral = coil(TURNS, WIDTH_UM, SPACE_UM, OUTER_UM, tech)
    if spiral["q"] < 10:
        raise SystemExit(f"load_coil: the track's own resistance gives Q {spiral['q']:.2f}, "
                         "under the 10 that the coil model assumes")
    lines = [
        "* L_d, the tank's on-chip spiral outside the core",
        "* Written by scripts/load_coil.py (make load-coil); edit that, not this file.",
        f"* octagon on met5, {TURNS:g} turns {WIDTH_UM:g} um wide and {SPACE_UM:g} um apart, "
        f"{OUTER_UM:g} um across, underpass on met4",
        f"* met5 {tech['m5_sheet'] * 1000:g} mohm/sq, {tech['m5_area']:g} aF/um2, "
        f"{tech['m5_fringe']:g} aF/um; met4 {tech['m4_sheet'] * 1000:g} mohm/sq, "
        f"{tech['m4_area']:g} aF/um2, {tech['m4_fringe']:g} aF/um (the kit's Magic tech file)",
        f"* track {spiral['length']:.0f} um and underpass {spiral['underpass']:.0f} um: "
        f"{spiral['r']:.2f} ohm at DC, Q {spiral['q']:.1f} at 2.44 GHz from that alone",
        f".param ld={spiral['l'] * 1e9:.2f}n cld={spiral['c_end'] * 1e15:.0f}f",
    ]
    text = "\n".join(lines) + "\n"

    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text(encoding="ascii") != text:
            sys.stderr.write(f"load_coil: {OUTPUT} is not what the geometry gives; run make load-coil\n")
            return 1
        return 0
    OUTPUT.write_text(text, encoding="ascii")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
