#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

TOP = "virlo_ctrl"
PORTS = (
    "CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0 "
    "WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2 VDD VSS"
).split()
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}  # may be left out

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*([A-Za-z_]\w*)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)")


class NetlistError(Exception):
    pass


def kit_pin_orders(text):
    """Map each .subckt name of the kit's SPICE to its pin list."""
    text = re.sub(r"\n\+", " ", text)
    orders = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def node_name(net):
    """Verilog net to SPICE node: escapes dropped, bit selects flattened."""
    name = net.strip()
    if name.startswith("\\"):
        name = name[1:]
    port_bit = re.fullmatch(r"(CMP|HOLD)\[(\d+)\]", name)
    if port_bit:
        return port_bit.group(1) + port_bit.group(2)
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^\w]", "_", name)
    return name


def read_netlist(text, top=TOP):
    """Return [(cell type, instance name, {pin: net})] of the top module."""
    match = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    body = match.group(1)
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("the netlist has assign statements, which SPICE can't express")

    cells = []
    for cell_type, instance, pins in INSTANCE.findall(body):
        if cell_type in ("input", "output", "wire", "inout", "module"):
            continue
        connections = {}
        for pin, net in CONNECTION.findall(pins):
            connections[pin] = net.strip()
        cells.append((cell_type, instance.lstrip("\\"), connections))
    if not cells:
        raise NetlistError(f"module {top} has no cell instances")
    return cells


def to_spice(cells, orders, top=TOP, ports=PORTS):
    lines = [f".subckt {top} {' '.join(ports)}"]
    used_names = set()
    open_count = 0
    for cell_type, instance, connections in cells:
        if cell_type not in orders:
            raise NetlistError(f"cell {cell_type} is not in the kit's SPICE")

        # Instance names follow the driven register, without the cell type that rename appends
        base = "X" + node_name(instance.split("\\")[0])
        name = base
        suffix = 1
        while name.lower() in used_names:
            suffix += 1
            name = f"{base}_{suffix}"
        used_names.add(name.lower())

        nodes = []
        for pin in orders[cell_type]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif connections.get(pin):
                nodes.append(node_name(connections[pin]))
            elif pin in connections or pin in OUTPUT_PINS:
                open_count += 1
                nodes.append(f"open_{open_count}")
            else:
                raise NetlistError(f"{instance} ({cell_type}) leaves pin {pin} out")
        lines.append(f"{name} {' '.join(nodes)} {cell_type}")
    lines.append(f".ends {top}")

    nodes = {node for line in lines[1:-1] for node in line.split()[1:-1]}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise NetlistError("ports not connected to any cell: " + " ".join(missing))
    return "\n".join(lines) + "\n"


def main():
    root = Path(__file__).resolve().parent.parent
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser()
    parser.add_argument("--verilog", type=Path, default=root / "build/synth/virlo_ctrl.v")
    parser.add_argument("--kit", type=Path, default=kit)
    parser.add_argument("--output", type=Path, default=root / "build/synth/virlo_ctrl_cells.spice")
    arguments = parser.parse_args()

    try:
        cells = read_netlist(arguments.verilog.read_text())
        text = to_spice(cells, kit_pin_orders(arguments.kit.read_text()))
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("* sky130_fd_sc_hd netlist of the wake controller, written from the Yosys netlist\n" + text)
    print(f"{arguments.output}: {len(cells)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
