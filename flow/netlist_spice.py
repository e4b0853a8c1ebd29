#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "virlo_ctrl"
PORTS = (
    "CLK EN BIAS_OK CMP1 CMP0 HOLD2 HOLD1 HOLD0 "
    "WUP ARMED NORMAL SETTLE_SF SETTLE_OA SETTLE_AMP2 VDD VSS"
).split()
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}  # may be left out
DECLARATIONS = ("input", "output", "inout", "wire")
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tap|fill)")  # no devices inside

# Escaped identifiers go first, so that a semicolon or slash inside one stays in it
TOKEN = re.compile(r"""
    (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<word>\\\S+|[A-Za-z_][\w$]*|\d+)
  | (?P<mark>[()\[\]:;,.=])
  | (?P<space>\s+)
  | (?P<bad>.)
""", re.S | re.X)
IDENTIFIER = re.compile(r"\\\S+|[A-Za-z_][\w$]*")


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


def tokenize(text):
    tokens = []
    for match in TOKEN.finditer(text):
        if match.lastgroup == "bad":
            line = text.count("\n", 0, match.start()) + 1
            raise NetlistError(f"unexpected {match.group()!r} on line {line}")
        if match.lastgroup in ("word", "mark"):
            tokens.append(match.group())
    return tokens


def statements(tokens, top):
    """The statements of module top, each a token list without its semicolon."""
    for index in range(len(tokens) - 1):
        if tokens[index] == "module" and tokens[index + 1] == top:
            break
    else:
        raise NetlistError(f"module {top} not found")
    try:
        end = tokens.index("endmodule", index)
    except ValueError:
        raise NetlistError(f"module {top} has no endmodule") from None

    body = tokens[index + 2:end]
    found = []
    start = 0
    for position, token in enumerate(body):
        if token == ";":
            found.append(body[start:position])
            start = position + 1
    if start != len(body):
        raise NetlistError("text after the last statement: " + " ".join(body[start:])[:80])
    return found[1:]  # the first is the port list


def is_identifier(token):
    return bool(IDENTIFIER.fullmatch(token)) and token not in DECLARATIONS


def parse_declaration(statement):
    kind, rest = statement[0], statement[1:]
    width = ""
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]" or not (rest[1] + rest[3]).isdigit():
            raise NetlistError("unparsed range: " + " ".join(statement))
        width = f"[{rest[1]}:{rest[3]}]"
        rest = rest[5:]
    names = rest[0::2]
    if not names or not all(map(is_identifier, names)) or any(mark != "," for mark in rest[1::2]) \
            or len(rest) % 2 == 0:
        raise NetlistError("unparsed declaration: " + " ".join(statement))
    return [(kind, width, name) for name in names]


def parse_net(tokens):
    if not tokens:
        return ""
    if len(tokens) == 1 and is_identifier(tokens[0]):
        return tokens[0]
    if len(tokens) == 4 and is_identifier(tokens[0]) and tokens[1] == "[" and tokens[2].isdigit() \
            and tokens[3] == "]":
        return f"{tokens[0]}[{tokens[2]}]"
    raise NetlistError("unparsed net: " + " ".join(tokens))


def parse_instance(statement):
    text = " ".join(statement)
    if len(statement) < 4 or not is_identifier(statement[0]) or not is_identifier(statement[1]) \
            or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"unparsed statement: {text[:80]}")
    connections = {}
    rest = statement[3:-1]
    while rest:
        if len(rest) < 4 or rest[0] != "." or not is_identifier(rest[1]) or rest[2] != "(":
            raise NetlistError(f"unparsed connection in {text[:80]}")
        close = rest.index(")", 3) if ")" in rest[3:] else -1
        if close < 0:
            raise NetlistError(f"unclosed connection in {text[:80]}")
        pin = rest[1]
        if pin in connections:
            raise NetlistError(f"pin {pin} connected twice in {text[:80]}")
        connections[pin] = parse_net(rest[3:close])
        rest = rest[close + 1:]
        if rest:
            if rest[0] != "," or len(rest) == 1:
                raise NetlistError(f"unparsed connection in {text[:80]}")
            rest = rest[1:]
    return statement[0], statement[1].lstrip("\\"), connections


def read_module(text, top=TOP):
    """Return the declarations [(kind, range, name)] and the cells [(type, instance, {pin: net})] of top."""
    declarations = []
    cells = []
    for statement in statements(tokenize(text), top):
        if not statement:
            raise NetlistError("empty statement")
        if statement[0] == "assign":
            raise NetlistError("the netlist has assign statements, which SPICE can't express")
        if statement[0] in DECLARATIONS:
            declarations.extend(parse_declaration(statement))
        else:
            cells.append(parse_instance(statement))

    names = [instance for _, instance, _ in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError("instance names used twice: " + " ".join(repeated))
    if not cells:
        raise NetlistError(f"module {top} has no cell instances")
    return declarations, cells


def read_netlist(text, top=TOP):
    return read_module(text, top)[1]


def port_nodes(declarations):
    """SPICE nodes of the module's ports, with vectors split into bits."""
    nodes = []
    for kind, width, name in declarations:
        if kind == "wire":
            continue
        if width:
            first, last = (int(bound) for bound in width[1:-1].split(":"))
            for bit in range(min(first, last), max(first, last) + 1):
                nodes.append(node_name(f"{name}[{bit}]"))
        else:
            nodes.append(node_name(name))
    return nodes


def check_ports(declarations, ports=PORTS):
    declared = set(port_nodes(declarations))
    wanted = set(ports) - set(POWER.values())
    if declared != wanted:
        raise NetlistError("ports differ from the subcircuit's: "
                           f"only in the netlist {sorted(declared - wanted)}, only in the subcircuit {sorted(wanted - declared)}")


def to_spice(cells, orders, top=TOP, ports=PORTS):
    lines = [f".subckt {top} {' '.join(ports)}"]
    used_names = set()
    open_count = 0

    # ngspice folds case, so two nets that differ only in case or in their escapes would short
    owners = {power.lower(): power for power in POWER.values()}

    def node(net):
        name = node_name(net)
        owner = owners.setdefault(name.lower(), net)
        if owner != net:
            raise NetlistError(f"nets {owner} and {net} both become node {name}")
        return name

    for cell_type, instance, connections in cells:
        if cell_type not in orders:
            raise NetlistError(f"cell {cell_type} is not in the kit's SPICE")
        if PHYSICAL.match(cell_type):
            continue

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
                nodes.append(node(connections[pin]))
            elif pin in connections or pin in OUTPUT_PINS:
                open_count += 1
                nodes.append(node(f"open_{open_count}"))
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
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser()
    parser.add_argument("--verilog", type=Path, required=True)
    parser.add_argument("--kit", type=Path, default=kit)
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        declarations, cells = read_module(arguments.verilog.read_text())
        check_ports(declarations)
        text = to_spice(cells, kit_pin_orders(arguments.kit.read_text()))
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    source = arguments.verilog.resolve()
    if source.is_relative_to(ROOT):
        source = source.relative_to(ROOT)
    count = len(text.splitlines()) - 2
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(
        f"* sky130_fd_sc_hd netlist of the wake controller, written by flow/netlist_spice.py from {source}\n" + text)
    print(f"{arguments.output}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
