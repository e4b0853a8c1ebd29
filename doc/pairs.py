"""Writes doc/pairs.md from the extracted netlists of the OA and AMP2.

    python3 doc/pairs.py COMMIT DATE [FOLDER]

FOLDER holds virlo_oa.spice and virlo_amp2.spice as `make pex` writes them (default
build/extracted); COMMIT and DATE name the tree they were extracted from.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_PCT = 2.0

# Left half first, as layout/virlo_oa.tcl and layout/virlo_amp2.tcl draw them
CELLS = {
    "virlo_oa": {
        "pairs": [("IN", "REF"), ("GA", "GB"), ("OUTN", "OUTP")],
        "switched": [("GA", "GB"), ("OUTN", "OUTP")],
        "switches": ["SW_OA", "SW_OAB"],
    },
    "virlo_amp2": {
        "pairs": [("INN", "INP"), ("SN", "SP"), ("X1", "X2"), ("OUTP", "OUTN")],
        "switched": [("SN", "SP"), ("X1", "X2"), ("OUTP", "OUTN")],
        "switches": ["SW_AMP2", "SW_AMP2B"],
    },
}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def couplings(text):
    """Capacitance in farads between every two nets of one extracted subcircuit."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower().split()[0] != ".ends":
        raise NetlistError("no single .subckt ... .ends")
    found = {}
    for line in lines[1:-1]:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind in "XMDR":
            continue
        if kind != "C" or len(fields) < 4:
            raise NetlistError(f"unexpected line: {line}")
        a, b = sorted((fields[1].upper(), fields[2].upper()))
        if a == b:
            continue
        found[a, b] = found.get((a, b), 0.0) + value(fields[3])
    if not found:
        raise NetlistError("no capacitor in the netlist")
    return found


def total(caps, net, to=None):
    """Femtofarads from net to every other net, or to one net."""
    net = net.upper()
    if not any(net in pair for pair in caps):
        raise NetlistError(f"no net {net}")
    to = to.upper() if to else None
    return sum(c for pair, c in caps.items() if net in pair and (to is None or to in pair)) * 1e15


def difference(left, right):
    """Right less left, in percent of their mean."""
    return 200.0 * (right - left) / (left + right)


def table(netlists, commit, date):
    lines = [f"Written by doc/pairs.py from the netlists of `make pex` (`signoff extract signoff/CELL.toml CELL`) "
             f"on the tree of commit {commit} ({date}).",
             "",
             "# Differential pairs after extraction",
             "",
             "Each net's total is its extracted capacitance to every other net, its partner's included. "
             "A difference is the right half's figure less the left half's, in percent of their mean, "
             f"and the target is {TARGET_PCT:g}% for each pair.",
             "",
             "| Cell | Left | Right | Total left (fF) | Total right (fF) | Difference (%) "
             "| To VSS left (fF) | To VSS right (fF) | Difference (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, caps in netlists.items():
        for left, right in CELLS[cell]["pairs"]:
            t_left, t_right = total(caps, left), total(caps, right)
            v_left, v_right = total(caps, left, "VSS"), total(caps, right, "VSS")
            lines.append(f"| {cell} | {left} | {right} | {t_left:.1f} | {t_right:.1f} | {difference(t_left, t_right):+.2f} "
                         f"| {v_left:.1f} | {v_right:.1f} | {difference(v_left, v_right):+.2f} |")
    lines += ["",
              "The coupling of each switched net to each switch line, which sets the charge that a release "
              "leaves on each half:",
              "",
              "| Cell | Switch line | Left | Right | Left (fF) | Right (fF) |",
              "|---|---|---|---|---|---|"]
    for cell, caps in netlists.items():
        for switch in CELLS[cell]["switches"]:
            for left, right in CELLS[cell]["switched"]:
                lines.append(f"| {cell} | {switch} | {left} | {right} | {total(caps, left, switch):.3f} "
                             f"| {total(caps, right, switch):.3f} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: pairs.py COMMIT DATE [FOLDER]")
    commit, date = sys.argv[1], sys.argv[2]
    folder = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "build/extracted"
    netlists = {}
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"no netlist {path}; run make pex first")
        netlists[cell] = couplings(path.read_text())
    target = ROOT / "doc/pairs.md"
    target.write_text(table(netlists, commit, date))
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
