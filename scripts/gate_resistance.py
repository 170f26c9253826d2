#!/usr/bin/env python3
"""Gate resistance of M1 and M2 from the drawn fingers and the kit's sheet and contact resistances."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout" / "lna_core.tcl"
OUTPUT = ROOT / "spice" / "gate_resistance.spice"
DEVICES = ("M1", "M2")


def kit_tech():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def tech_values(path):
    """Poly sheet resistance and the poly and metal-1 contact resistances, in ohm."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except OSError as error:
        raise SystemExit(f"gate_resistance: cannot read {path} ({error})")
    patterns = {
        "poly_sheet": r"^\s*resist\s+\(allpolynonres\)/active\s+(\d+)",
        "poly_contact": r"^\s*contact\s+pc,xpc\s+(\d+)",
        "li_contact": r"^\s*contact\s+mcon\s+(\d+)",
    }
    values = {}
    for key, pattern in patterns.items():
        found = re.search(pattern, text, re.MULTILINE)
        if not found:
            raise SystemExit(f"gate_resistance: {path} has no line for {key}")
        values[key] = int(found.group(1)) / 1000.0
    return values


def drawn_fingers(path):
    """Finger width, length, count and contacted ends of each device, from the layout script."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise SystemExit(f"gate_resistance: cannot read {path} ({error})")
    both = re.search(r"^set both_ends \{([^}]*)\}", text, re.MULTILINE)
    both_ends = both.group(1).split() if both else []
    fingers = {}
    for name in DEVICES:
        found = re.search(rf"\b{name} \{{([\d.]+) ([\d.]+) (\d+)\}}", text)
        if not found:
            raise SystemExit(f"gate_resistance: {path} gives no size for {name}")
        width, length, count = float(found.group(1)), float(found.group(2)), int(found.group(3))
        fingers[name] = (width / count, length, count, 2 if name in both_ends else 1)
    return fingers


def gate_resistance(finger_width, length, count, ends, sheet, contact):
    """Lumped gate resistance of count fingers in parallel.

    A finger fed at one end acts as a third of its poly resistance, and one fed at both
    ends as a twelfth. Each end has one poly contact and one li contact.
    """
    poly = sheet * finger_width / length / (3 if ends == 1 else 12)
    return (poly + contact / ends) / count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="fail if the committed file differs from a fresh calculation")
    args = parser.parse_args(argv)

    tech = tech_values(kit_tech())
    contact = tech["poly_contact"] + tech["li_contact"]
    lines = [
        "* Gate resistance of M1 and M2, which the capacitance-only extraction leaves out",
        "* Written by scripts/gate_resistance.py (make gate-resistance); edit that, not this file.",
        f"* poly {tech['poly_sheet']:g} ohm/sq, poly contact {tech['poly_contact']:g} ohm, "
        f"li contact {tech['li_contact']:g} ohm (the kit's Magic tech file)",
    ]
    for name, (width, length, count, ends) in drawn_fingers(LAYOUT).items():
        value = gate_resistance(width, length, count, ends, tech["poly_sheet"], contact)
        lines.append(f"* {name}: {count} fingers of {width:g} by {length:g} um, contacted at "
                     f"{'both ends' if ends == 2 else 'one end'}")
        lines.append(f".param rg_{name.lower()}={value:.2f}")
    text = "\n".join(lines) + "\n"

    if args.check:
        if not OUTPUT.is_file() or OUTPUT.read_text(encoding="ascii") != text:
            sys.stderr.write(f"gate_resistance: {OUTPUT} is not what the layout gives; "
                             "run make gate-resistance\n")
            return 1
        return 0
    OUTPUT.write_text(text, encoding="ascii")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
