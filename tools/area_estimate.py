#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# area_estimate.py   area estimate of the blocks not drawn
# ------------------------------------------------------------------------------
"""Estimate the layout area of each leaf block that is not drawn yet.

Each device gets its own drawn footprint with the kit's contact and spacing
margins, and the sum is divided by a packing density typical of hand-drawn
analog cells with guard rings. The result is an estimate, not a layout.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# instances of each leaf at the top level and in the conductor, outside int_pair
INSTANCES = {"midrail": 1, "midrail_buffer": 1, "bias": 1, "ccii": 1, "clip_sink": 1, "clip_source": 1,
             "out_buffer": 1}

# um, margins of the footprint
MOS_DIFFUSION = 0.6     # source and drain contacts, added to L once for each side
MOS_WIDTH     = 0.5     # end caps of the gate, added to W
POLY_HEADS    = 3.0     # both contact heads of a poly resistor, added to L
POLY_SPACING  = 1.3     # to the next resistor, added to the width
MIM_MARGIN    = 2.0     # metal3 enclosure and spacing, added to W and L
DENSITY       = 0.4     # device footprint over cell area

DEVICE = re.compile(r"^X\S+\s.*?\b(sky130_fd_pr__\w+)\s+(.*)$", re.I)
VALUE = re.compile(r"\b(W|L|nf|mult|m|MF)\s*=\s*'?([0-9.eE+-]+)", re.I)


def footprint(model, values):
    """Drawn area of one device line in um2."""
    width, length = values.get("w"), values.get("l")
    count = values.get("mult", 1) * values.get("m", 1)
    if "fet" in model:
        if width is None or length is None:
            raise ValueError(f"{model} without W and L")
        fingers = int(values.get("nf", 1))
        return count * fingers * (width / fingers + MOS_WIDTH) * (length + 2 * MOS_DIFFUSION)
    if "res_high_po" in model:
        sheet_width = float(model.rsplit("_", 1)[-1].replace("p", "."))
        return count * (sheet_width + POLY_SPACING) * (length + POLY_HEADS)
    if "cap_mim" in model:
        # xschem writes the unit count as both MF and m, so count it once
        units = count if "m" in values else count * values.get("mf", 1)
        return units * (width + MIM_MARGIN) * (length + MIM_MARGIN)
    raise ValueError(f"no footprint rule for {model}")


def block_area(path):
    devices = 0
    total = 0.0
    for line in Path(path).read_text().splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            continue
        model, rest = found.groups()
        values = {key.lower(): float(value) for key, value in VALUE.findall(rest)}
        total += footprint(model.lower(), values)
        devices += 1
    if not devices:
        raise ValueError(f"{path} holds no kit device")
    return devices, total / DENSITY


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", type=Path, default=ROOT / "build/xschem")
    arguments = parser.parse_args()
    print(f"{'block':16s} {'count':>5s} {'devices':>7s} {'area_um2':>9s}")
    total = 0.0
    for block, count in INSTANCES.items():
        try:
            devices, area = block_area(arguments.netlists / f"{block}.spice")
        except (OSError, ValueError) as error:
            print(f"area_estimate: {error}", file=sys.stderr)
            return 1
        total += count * area
        print(f"{block:16s} {count:5d} {devices:7d} {count * area:9.0f}")
    print(f"{'total':16s} {'':5s} {'':7s} {total:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
