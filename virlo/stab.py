"""Stability bench: the loop-gain deck with the devices that close each common-mode loop."""

import re

from .bench import Setup, header_at, macro_text, report, run_command
from .spice import ROOT, SpiceError, figures, run

# Each common-mode loop is opened at the transconductance that closes it: the OA's CMFB foot
# (drain VFOOT, gate VCMFB) and AMP2's two loads (drains X1 and X2, gate CMFB).
CLOSING = {"oa_foot": ("virlo_oa", "VFOOT", "VCMFB"),
           "amp2_load1": ("virlo_amp2", "X1", "CMFB"),
           "amp2_load2": ("virlo_amp2", "X2", "CMFB")}
INSTANCES = {"virlo_oa": "xafe.xoa", "virlo_amp2": "xafe.xamp2"}


def closing_device(netlist, cell, drain, gate):
    """ngspice path of the one MOSFET in cell with that drain and gate, schematic or extracted.
    An extracted netlist may give drain and source in either order."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", netlist)
    if not match:
        raise SpiceError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in match.group(1).replace("\n+", " ").splitlines():
        parts = line.split()
        if len(parts) < 6 or not parts[0].lower().startswith("x"):
            continue
        models = [part for part in parts if part.lower().startswith("sky130_fd_pr__") and "fet" in part.lower()]
        ends = {parts[1].lower(), parts[3].lower()}
        if models and drain.lower() in ends and parts[2].lower() == gate.lower():
            found.append((parts[0].lower(), models[0].lower()))
    if len(found) != 1:
        raise SpiceError(f"{cell}: {len(found)} devices with drain {drain} and gate {gate}, expected one")
    name, model = found[0]
    return f"m.{INSTANCES[cell]}.{name}.m{model}"


def deck(setup, template):
    netlist = setup.netlist.read_text()
    body = "\n".join(line for line in template.splitlines()[1:] if not line.lower().startswith(".include"))
    for key, (cell, drain, gate) in CLOSING.items():
        body = body.replace("{" + key + "}", closing_device(netlist, cell, drain, gate))
    return "\n".join([template.splitlines()[0], header_at(setup, setup.temp, setup.vdd), netlist,
                      macro_text(top=False), body, ""])


def main():
    setup = Setup.from_environment()
    log = run(deck(setup, (ROOT / "benches/stab.sp").read_text()), setup.folder, "stab")
    found = figures(log)
    if not found:
        raise SpiceError("the stability deck printed no figures")
    for line in log.splitlines():
        if line.startswith("stab:"):
            print(line)
    report(found)
    return 0


if __name__ == "__main__":
    run_command(main, "stab")
