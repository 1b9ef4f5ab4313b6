"""Gate netlist to SPICE"""

import os
import re
import sys

SUPPLY_PINS = {"VDD": "VDDD", "VSS": "VSS"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TOKEN = re.compile(
    r"\s*(?:"
    r"(?P<escaped>\\\S+)"
    r"|(?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<punct>[()\[\]{},;.:=#])"
    r")"
)


class NetlistError(Exception):
    pass


def log(message):
    print(f"gates_to_spice: {message}", flush=True)


def read_text(path, what):
    if not os.path.isfile(path):
        raise NetlistError(f"{what} not found: {path}")
    with open(path, encoding="utf-8") as handle:
        return handle.read()


# kit cells

def read_kit_cells(path):
    text = read_text(path, "kit cell file")
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    for name, pins in cells.items():
        missing = [pin for pin in SUPPLY_PINS if pin not in pins]
        if missing:
            raise NetlistError(f"kit cell {name} lacks supply pins {missing}")
    return cells


# verilog tokens

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text).rstrip()
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 40].strip()
            raise NetlistError(f"cannot parse Verilog near '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token == ("punct", ";"):
            statements.append(current)
            current = []
        elif token == ("name", "endmodule"):
            if current:
                raise NetlistError("statement without ';' before endmodule")
            statements.append([token])
        else:
            current.append(token)
    if current:
        raise NetlistError("unterminated statement at end of file")
    return statements


# module

class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.widths = {}
        self.directions = {}
        self.instances = []
        self.assigns = []

    def bits(self, name):
        if name not in self.widths:
            raise NetlistError(f"net '{name}' is not declared")
        msb, lsb = self.widths[name]
        if msb is None:
            return [name]
        step = -1 if msb >= lsb else 1
        return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def parse_range(tokens, start):
    if start < len(tokens) and tokens[start] == ("punct", "["):
        try:
            msb = int(tokens[start + 1][1])
            lsb = int(tokens[start + 3][1])
            closing = tokens[start + 4]
        except (IndexError, ValueError):
            raise NetlistError("bad range in declaration")
        if tokens[start + 2] != ("punct", ":") or closing != ("punct", "]"):
            raise NetlistError("bad range in declaration")
        return (msb, lsb), start + 5
    return (None, None), start


def parse_expression(module, tokens):
    """Return the list of bits (net names or constants) an expression stands for."""
    if not tokens:
        return []
    if tokens[0] == ("punct", "{") and tokens[-1] == ("punct", "}"):
        bits = []
        part = []
        depth = 0
        for token in tokens[1:-1]:
            if token == ("punct", ",") and depth == 0:
                bits += parse_expression(module, part)
                part = []
                continue
            if token[1] in "{[" and token[0] == "punct":
                depth += 1
            if token[1] in "}]" and token[0] == "punct":
                depth -= 1
            part.append(token)
        return bits + parse_expression(module, part)
    if len(tokens) == 1 and tokens[0][0] == "const":
        return [("const", tokens[0][1])]
    if tokens[0][0] != "name":
        raise NetlistError(f"unsupported expression {' '.join(v for _, v in tokens)}")
    name = tokens[0][1]
    bits = module.bits(name)
    if len(tokens) == 1:
        return [("net", bit) for bit in bits]
    if len(tokens) == 4 and tokens[1] == ("punct", "[") and tokens[3] == ("punct", "]"):
        bit = f"{name}[{tokens[2][1]}]"
        if bit not in bits:
            raise NetlistError(f"bit {bit} is outside its declaration")
        return [("net", bit)]
    if len(tokens) == 6 and tokens[3] == ("punct", ":"):
        msb, lsb = int(tokens[2][1]), int(tokens[4][1])
        step = -1 if msb >= lsb else 1
        selected = [f"{name}[{index}]" for index in range(msb, lsb + step, step)]
        for bit in selected:
            if bit not in bits:
                raise NetlistError(f"bit {bit} is outside its declaration")
        return [("net", bit) for bit in selected]
    raise NetlistError(f"unsupported expression {' '.join(v for _, v in tokens)}")


def parse_instance(module, statement):
    cell = statement[0][1]
    if len(statement) < 4 or statement[1][0] != "name" or statement[2] != ("punct", "("):
        raise NetlistError(f"cannot parse instance of {cell}")
    name = statement[1][1]
    body = statement[3:-1]
    if statement[-1] != ("punct", ")"):
        raise NetlistError(f"instance {name}: missing ')'")
    connections = {}
    index = 0
    while index < len(body):
        if body[index] != ("punct", "."):
            raise NetlistError(f"instance {name}: only named pin connections are supported")
        pin = body[index + 1][1]
        if body[index + 2] != ("punct", "("):
            raise NetlistError(f"instance {name}: bad connection of pin {pin}")
        depth = 1
        end = index + 3
        while depth:
            if end >= len(body):
                raise NetlistError(f"instance {name}: unbalanced parentheses")
            if body[end] == ("punct", "("):
                depth += 1
            elif body[end] == ("punct", ")"):
                depth -= 1
            end += 1
        if pin in connections:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        connections[pin] = parse_expression(module, body[index + 3:end - 1])
        index = end
        if index < len(body):
            if body[index] != ("punct", ","):
                raise NetlistError(f"instance {name}: expected ',' after pin {pin}")
            index += 1
    module.instances.append((cell, name, connections))


def resolve_body(module, body):
    for statement in body:
        if statement[0] == ("name", "assign"):
            if ("punct", "=") not in statement:
                raise NetlistError("assign without '='")
            equal = statement.index(("punct", "="))
            lhs = parse_expression(module, statement[1:equal])
            rhs = parse_expression(module, statement[equal + 1:])
            if len(lhs) != len(rhs):
                raise NetlistError(f"assign with unequal widths: {len(lhs)} and {len(rhs)} bits")
            module.assigns += list(zip(lhs, rhs))
        else:
            parse_instance(module, statement)


def parse_module(text):
    statements = split_statements(tokenize(text))
    modules = []
    module = None
    body = []
    for statement in statements:
        keyword = statement[0][1]
        if keyword == "module":
            if module is not None:
                raise NetlistError("nested module")
            ports = [value for kind, value in statement[2:] if kind == "name"]
            module = Module(statement[1][1], ports)
        elif module is None:
            raise NetlistError(f"'{keyword}' outside a module")
        elif keyword == "endmodule":
            resolve_body(module, body)
            modules.append(module)
            module = None
            body = []
        elif keyword in ("input", "output", "inout", "wire"):
            width, index = parse_range(statement, 1)
            names = [value for kind, value in statement[index:] if kind == "name"]
            for name in names:
                if name in module.widths and module.widths[name] != width:
                    raise NetlistError(f"net '{name}' declared with two widths")
                module.widths[name] = width
                if keyword != "wire":
                    module.directions[name] = keyword
        elif keyword == "assign" or statement[0][0] == "name":
            body.append(statement)
        else:
            raise NetlistError(f"cannot parse statement starting with '{keyword}'")
    if module is not None:
        raise NetlistError("module without endmodule")
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module = modules[0]
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port '{port}' has no direction")
    return module


# net names

def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_assigns(module, port_bits):
    """Merge nets joined by assigns; each group keeps its port name if it has one."""
    parent = {}

    def find(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for lhs, rhs in module.assigns:
        for side in (lhs, rhs):
            if side[0] == "const":
                raise NetlistError(
                    f"cannot map assign {lhs[1]} = {rhs[1]}: constants need tie cells (hilomap)"
                )
        parent_lhs, parent_rhs = find(lhs[1]), find(rhs[1])
        if parent_lhs != parent_rhs:
            parent[parent_lhs] = parent_rhs

    groups = {}
    for bit in list(parent):
        groups.setdefault(find(bit), []).append(bit)
    alias = {}
    for members in groups.values():
        ports = [bit for bit in members if bit in port_bits]
        if len(ports) > 1:
            raise NetlistError(f"cannot map assign joining ports {', '.join(sorted(ports))}")
        keep = ports[0] if ports else sorted(members)[0]
        for bit in members:
            alias[bit] = keep
    return alias


# netlist

def convert(verilog_path, spice_path, kit_path):
    kit = read_kit_cells(kit_path)
    log(f"read {len(kit)} cells from {kit_path}")
    module = parse_module(read_text(verilog_path, "gate netlist"))
    log(f"read module {module.name}: {len(module.instances)} instances, {len(module.assigns)} assign bits")

    port_bits = []
    for port in module.ports:
        port_bits += module.bits(port)
    for supply in SUPPLY_PINS.values():
        if supply in module.widths:
            raise NetlistError(f"net name {supply} is reserved for the supply")
    alias = resolve_assigns(module, set(port_bits))

    names = {}
    def node(bit):
        bit = alias.get(bit, bit)
        spice = spice_name(bit)
        if names.setdefault(spice, bit) != bit:
            raise NetlistError(f"nets {names[spice]} and {bit} both map to node {spice}")
        return spice

    lines = []
    instance_names = set()
    for cell, name, connections in module.instances:
        if cell not in kit:
            raise NetlistError(f"instance {name}: unknown cell {cell}")
        pins = kit[cell]
        extra = [pin for pin in connections if pin not in pins or pin in SUPPLY_PINS]
        if extra:
            raise NetlistError(f"instance {name}: pins {extra} are not signal pins of {cell}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin, [])
            if not bits:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"instance {name}: pin {pin} gets {len(bits)} bits")
            kind, bit = bits[0]
            if kind == "const":
                raise NetlistError(
                    f"instance {name}: pin {pin} tied to {bit}; constants need tie cells (hilomap)"
                )
            nodes.append(node(bit))
        instance = "X" + spice_name(name)
        if instance in instance_names:
            raise NetlistError(f"instance name {instance} used twice")
        instance_names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    ports = [node(bit) for bit in port_bits] + list(dict.fromkeys(SUPPLY_PINS.values()))
    with open(spice_path, "w", encoding="utf-8") as handle:
        handle.write(
            f"* {module.name}: generated by scripts/gates_to_spice.py from the synthesised decoder "
            f"{verilog_path}\n\n"
        )
        handle.write(f".subckt {module.name} {' '.join(ports)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {module.name}\n")
    log(f"wrote {len(lines)} instances to {spice_path}")


def main(argv):
    if len(argv) != 3:
        print("usage: gates_to_spice.py GATES.v OUT.spice", file=sys.stderr)
        return 2
    pdk_root = os.environ.get("PDK_ROOT", "")
    try:
        if not pdk_root:
            raise NetlistError("PDK_ROOT is not set")
        convert(argv[1], argv[2], os.path.join(pdk_root, KIT_SPICE))
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        if os.path.exists(argv[2]):
            os.remove(argv[2])
            print(f"gates_to_spice: removed stale {argv[2]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
