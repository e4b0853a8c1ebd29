"""Input-referred noise of the asleep path, from the noise bench's files."""

import math
import os
import sys
from pathlib import Path

from .spice import SpiceError, read_table

BLOCKS = {"xsf": "sf", "xoa": "oa", "xamp2": "amp2", "xcmp0": "cmp", "xcmp1": "cmp",
          "xbias": "bias", "xibias": "board"}
LEAKAGE_PREFIX = "rleak_"  # the bench's noise sources for the junctions on MEMS
LEAKAGE_SUFFIXES = ("_thermal", "_1overf")
FOLLOWER = "virlo_sf"
INPUT_NODE = "MEMS"
GAIN_TOLERANCE = 0.01  # relative, AC gain against the gain inside the noise analysis
BAND = (600.0, 2000.0)
DENSITY_FREQUENCY = 1e3


def integrate(frequencies, values):
    """Trapezoidal integral over a frequency grid."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise ValueError("need matching grids of at least two points")
    total = 0.0
    for index in range(1, len(frequencies)):
        total += 0.5 * (values[index] + values[index - 1]) * (frequencies[index] - frequencies[index - 1])
    return total


def refer(output_density, gain):
    """Input densities in V/rtHz from output densities in V/rtHz and a gain in V/V."""
    if len(output_density) != len(gain):
        raise ValueError("density and gain grids differ")
    if min(gain) <= 0:
        raise ValueError("gain must be positive across the band")
    return [density / g for density, g in zip(output_density, gain)]


def input_noise(frequencies, output_density, gain):
    """Integrated noise in Vrms referred through a gain, from output densities in V/rtHz."""
    return math.sqrt(integrate(frequencies, [d * d for d in refer(output_density, gain)]))


def at_frequency(frequencies, values, frequency):
    """Value at one frequency, interpolated in log-log between grid points."""
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            if values[index - 1] <= 0 or values[index] <= 0:
                raise ValueError("cannot interpolate a density that is not positive")
            weight = math.log(frequency / low) / math.log(high / low)
            return math.exp((1 - weight) * math.log(values[index - 1]) + weight * math.log(values[index]))
    raise ValueError(f"{frequency:g} Hz is outside the grid")


def devices(names):
    """Whole devices among ngspice's noise names; a name that extends another is one of its sources."""
    keys = set(names)
    found = []
    for name in names:
        parts = name.split(".")
        if not any(".".join(parts[:cut]) in keys for cut in range(1, len(parts))):
            found.append(name)
    return found


def block_of(device):
    """Block that holds a device, from the instance names in its path."""
    if device.lower().startswith(LEAKAGE_PREFIX):
        return "leakage"
    for part in device.lower().split("."):
        if part in BLOCKS:
            return BLOCKS[part]
    return "other"


def shares(device_power):
    """Share of each block in the summed noise power."""
    total = sum(device_power.values())
    if total <= 0:
        raise ValueError("no noise power to share")
    blocks = {}
    for device, power in device_power.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + power / total
    return blocks


def check_gain(ac_gain, noise_gain, tolerance=GAIN_TOLERANCE):
    """The noise analysis must see the gain that the AC analysis saw, or it ran at another point."""
    if len(ac_gain) != len(noise_gain):
        raise ValueError("the gain grids differ")
    for ac, noise in zip(ac_gain, noise_gain):
        if ac <= 0 or abs(noise / ac - 1) > tolerance:
            raise ValueError(f"the noise analysis sees a gain of {noise:.4g} where the AC analysis "
                             f"sees {ac:.4g}, so it ran at another operating point")


def check_operating_point(log):
    """ngspice replaces an operating point that does not converge by a short transient, which
    leaves the pseudo-resistor nodes far from their DC values, so such a run is refused."""
    if "transient op started" not in log.lower():
        return
    message = "an operating point did not converge and ngspice fell back to a transient"
    if "conductance reset to 1.0e3 mho" in log:
        message += (", and the noise analysis gave MOSFETs with nrd or nrs of zero 1e3 S"
                    " drain and source resistors")
    raise SpiceError(message)


def read_spectra(path):
    """Frequency, total output density, input density and each device's output density, in V/rtHz."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no spectrum file {path}")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    sources = [name[len("onoise."):] for name in header if name.lower().startswith("onoise.")]
    leakage = [name[len("onoise_"):] for name in header
               if name.lower().startswith("onoise_" + LEAKAGE_PREFIX)
               and not name.lower().endswith(LEAKAGE_SUFFIXES)]
    columns = [f"onoise.{name}" for name in sources] + [f"onoise_{name}" for name in leakage]
    table = read_table(path, ["onoise_spectrum", "inoise_spectrum"] + columns)
    spectra = {name: table[f"onoise.{name}"] for name in devices(sources)}
    spectra.update({name.lower(): table[f"onoise_{name}"] for name in leakage})
    if not spectra:
        raise SpiceError(f"{path} holds no device spectra")
    return table["time"], table["onoise_spectrum"], table["inoise_spectrum"], spectra


def junctions_on(netlist, cell=FOLLOWER, node=INPUT_NODE):
    """Transistors of a cell with a drain or source on a node, from a SPICE netlist."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    inside, seen, found = False, False, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(words) > 5 and "fet" in words[5].lower():
            if node.lower() in (words[1].lower(), words[3].lower()):
                found.append(keyword)
    if not seen:
        raise ValueError(f"the netlist holds no cell {cell}")
    if not found:
        raise ValueError(f"no transistor of {cell} has a junction on {node}")
    return found


def read_leakage(path):
    """Conductance in S of each junction on MEMS, as the bench took it from the operating point."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no leakage file {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 2 or len(lines[0].split()) != len(lines[1].split()):
        raise SpiceError(f"{path} is not one row under its names")
    values = dict(zip(lines[0].split()[1:], lines[1].split()[1:]))
    return {name[len("leak_"):].lower(): float(value) for name, value in values.items()
            if name.lower().startswith("leak_")}


def check_leakage(junctions, conductances, spectra):
    """Every junction on MEMS needs a conductance from the operating point and a noise source."""
    for device in junctions:
        conductance = conductances.get(device)
        if conductance is None:
            raise ValueError(f"the bench took no conductance for {device} on {INPUT_NODE}")
        if not 0 < conductance < 1e-6:
            raise ValueError(f"{device} conducts {conductance:.3g} S on {INPUT_NODE}, not a leakage")
        if LEAKAGE_PREFIX + device[1:] not in spectra:
            raise ValueError(f"{device} on {INPUT_NODE} has no noise source in the bench")


def check_band(frequencies, band=BAND):
    """A logarithmic sweep stops at its last point under the stop frequency, so the grid must
    reach both ends of the band."""
    if abs(frequencies[0] / band[0] - 1) > 1e-6 or abs(frequencies[-1] / band[1] - 1) > 1e-6:
        raise ValueError(f"the grid runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                         f"not over the band {band[0]:g} to {band[1]:g} Hz")


def analyse(frequencies, output, source_referred, spectra, gain_mems, gain_source):
    """Integrated input noise, block shares and the 1 kHz densities, all referred to the MEMS node."""
    check_band(frequencies)
    check_gain([m * s for m, s in zip(gain_mems, gain_source)], refer(output, source_referred))
    for index, total in enumerate(output):
        summed = math.sqrt(sum(density[index] ** 2 for density in spectra.values()))
        if abs(summed / total - 1) > 1e-3:
            raise ValueError(f"device densities add up to {summed:.4g} V/rtHz, not {total:.4g}")

    referred = {name: refer(density, gain_mems) for name, density in spectra.items()}
    power = {name: integrate(frequencies, [d * d for d in density]) for name, density in referred.items()}
    block_density = {}
    for name, density in referred.items():
        block = block_of(name)
        squares = block_density.setdefault(block, [0.0] * len(frequencies))
        for index, value in enumerate(density):
            squares[index] += value * value
    return {
        "vn": input_noise(frequencies, output, gain_mems),
        "shares": shares(power),
        "density": at_frequency(frequencies, refer(output, gain_mems), DENSITY_FREQUENCY),
        "block_density": {block: math.sqrt(at_frequency(frequencies, squares, DENSITY_FREQUENCY))
                          for block, squares in block_density.items()},
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.exists():
        raise SpiceError(f"no simulator log {log}")
    check_operating_point(log.read_text(errors="replace"))
    gain = read_table(folder / "gain.dat", ["gain_mems", "gain_source"])
    frequencies, output, source_referred, spectra = read_spectra(folder / "spectrum.dat")
    netlist = folder / "cells.spice"
    if not netlist.exists():
        raise SpiceError(f"no netlist {netlist}")
    junctions = junctions_on(netlist.read_text(errors="replace"))
    conductances = read_leakage(folder / "leakage.dat")
    check_leakage(junctions, conductances, spectra)
    if len(gain["time"]) != len(frequencies) or any(
            abs(a / b - 1) > 1e-6 for a, b in zip(gain["time"], frequencies)):
        raise SpiceError("the gain and noise grids differ")
    result = analyse(frequencies, output, source_referred, spectra, gain["gain_mems"], gain["gain_source"])
    leakage_power = sum(integrate(frequencies, [(d / g) ** 2 for d, g in zip(density, gain["gain_mems"])])
                        for name, density in spectra.items() if block_of(name) == "leakage")

    print(f"vn_uvrms = {result['vn'] * 1e6:.4g}")
    for block, share in sorted(result["shares"].items()):
        print(f"share_{block}_pct = {share * 100:.3g}")
    print(f"vn_leakage_uvrms = {math.sqrt(leakage_power) * 1e6:.4g}")
    print(f"leakage_ps = {sum(conductances[device] for device in junctions) * 1e12:.4g}")
    print(f"vn_1khz_nv = {result['density'] * 1e9:.4g}")
    for block, density in sorted(result["block_density"].items()):
        print(f"vn_1khz_{block}_nv = {density * 1e9:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
