"""Input-referred noise of the asleep path, from the noise bench's files."""

import math
import os
import re
import sys
from pathlib import Path

from .spice import SpiceError, read_table

BLOCKS = {"xsf": "sf", "xoa": "oa", "xamp2": "amp2", "xcmp0": "cmp", "xcmp1": "cmp", "xbias": "bias"}


def integrate(frequencies, values):
    """Trapezoidal integral over a frequency grid."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise ValueError("need matching grids of at least two points")
    total = 0.0
    for index in range(1, len(frequencies)):
        total += 0.5 * (values[index] + values[index - 1]) * (frequencies[index] - frequencies[index - 1])
    return total


def input_noise(frequencies, output_density, gain):
    """Integrated noise in Vrms referred through a gain, from output densities in V/rtHz."""
    if min(gain) <= 0:
        raise ValueError("gain must be positive across the band")
    return math.sqrt(integrate(frequencies, [(density / g) ** 2 for density, g in zip(output_density, gain)]))


def contributions(text):
    """Integrated output noise per device, in V^2, from ngspice's noise summary."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_(?:total_)?([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) not in ("spectrum", "total"):
            found[match.group(1)] = float(match.group(2)) ** 2
    return found


def shares(device_power):
    """Share of each block in the summed noise power."""
    total = sum(device_power.values())
    if total <= 0:
        raise ValueError("no noise power in the summary")
    blocks = {}
    for device, power in device_power.items():
        lowered = device.lower()
        block = next((name for prefix, name in BLOCKS.items() if f".{prefix}." in f".{lowered}." or lowered.startswith(prefix + ".")), "other")
        blocks[block] = blocks.get(block, 0.0) + power / total
    return blocks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gain = read_table(folder / "gain.dat", ["gain_mems"])
    spectrum = read_table(folder / "spectrum.dat", ["onoise_spectrum"])
    if len(gain["time"]) != len(spectrum["time"]):
        raise SpiceError("the gain and noise grids differ")
    total = input_noise(spectrum["time"], spectrum["onoise_spectrum"], gain["gain_mems"])
    print(f"vn_uvrms = {total * 1e6:.4g}")
    summary = (folder / "contributions.txt").read_text()
    for block, share in sorted(shares(contributions(summary)).items()):
        print(f"share_{block}_pct = {share * 100:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
