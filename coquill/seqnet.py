import argparse
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")


class NetlistError(Exception):
    pass


# KIT VIEWS

def read_subckt_pins(path):
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if current is not None and fields and fields[0] == "+":
                current.extend(fields[1:])
                continue
            current = None
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                current = pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt line")
    return pins


def read_liberty_directions(path, cells):
    text = Path(path).read_text()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text)]
    directions = {}
    for index, (start, name) in enumerate(starts):
        if name not in cells:
            continue
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        body = text[start:end]
        pins = {}
        headers = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body))
        for pin_index, header in enumerate(headers):
            stop = headers[pin_index + 1].start() if pin_index + 1 < len(headers) else len(body)
            found = re.search(r'\bdirection\s*:\s*"?(\w+)"?', body[header.end():stop])
            if not found:
                raise NetlistError(f"{path}: pin {header.group(1)} of {name} has no direction")
            pins[header.group(1)] = found.group(1)
        directions[name] = pins
    return directions


# VERILOG

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bhdBHD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}:;,.=]")


def tokenize(text, origin):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{origin}:{line}: cannot parse {gap.strip()[:40]!r}")
        tokens.append((match.group(0), text.count("\n", 0, match.start()) + 1))
        position = match.end()
    if text[position:].strip():
        line = text.count("\n", 0, position) + 1
        raise NetlistError(f"{origin}:{line}: cannot parse {text[position:].strip()[:40]!r}")
    return tokens


class Parser:
    def __init__(self, text, origin):
        self.origin = origin
        self.tokens = tokenize(text, origin)
        self.index = 0

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def line(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return self.tokens[-1][1] if self.tokens else 0

    def fail(self, message):
        raise NetlistError(f"{self.origin}:{self.line()}: {message}")

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            self.fail("unexpected end of file")
        if expected is not None and token != expected:
            self.fail(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if token.startswith("\\"):
            return token[1:]
        if not re.fullmatch(r"[A-Za-z_][\w$]*", token):
            self.fail(f"expected a name, found {token!r}")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            self.fail(f"expected a number, found {token!r}")
        return int(token)


def constant_bits(token, parser):
    width, radix, digits = re.fullmatch(r"(\d+)'([bhdBHD])(\S+)", token).groups()
    digits = digits.replace("_", "")
    if re.search(r"[xXzZ]", digits):
        parser.fail(f"undefined constant {token}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[radix.lower()])
    width = int(width)
    return ["vdd" if value >> bit & 1 else "vss" for bit in reversed(range(width))]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.ranges = {}
        self.instances = []
        self.aliases = []

    def bits(self, name, parser):
        if name not in self.ranges:
            parser.fail(f"undeclared net {name}")
        span = self.ranges[name]
        if span is None:
            return [name]
        high, low = span
        step = -1 if high >= low else 1
        return [f"{name}[{bit}]" for bit in range(high, low + step, step)]

    def bit(self, name, bit, parser):
        span = self.ranges.get(name)
        if span is None:
            parser.fail(f"{name} is not a vector")
        if not min(span) <= bit <= max(span):
            parser.fail(f"bit {bit} outside {name}")
        return f"{name}[{bit}]"


def expression(parser, module):
    token = parser.peek()
    if token == "{":
        parser.take("{")
        bits = expression(parser, module)
        while parser.peek() == ",":
            parser.take(",")
            bits += expression(parser, module)
        parser.take("}")
        return bits
    if token is not None and "'" in token:
        return constant_bits(parser.take(), parser)
    name = parser.name()
    if parser.peek() != "[":
        return module.bits(name, parser)
    parser.take("[")
    high = parser.number()
    low = high
    if parser.peek() == ":":
        parser.take(":")
        low = parser.number()
    parser.take("]")
    step = -1 if high >= low else 1
    return [module.bit(name, bit, parser) for bit in range(high, low + step, step)]


def declaration(parser, module, kind):
    span = None
    if parser.peek() == "[":
        parser.take("[")
        high = parser.number()
        parser.take(":")
        low = parser.number()
        parser.take("]")
        span = (high, low)
    while True:
        name = parser.name()
        if kind in ("input", "output", "inout") and name not in module.ports:
            parser.fail(f"{kind} {name} is not in the port list")
        if kind in ("input", "output", "inout") and span is not None:
            parser.fail(f"vector port {name} is not supported")
        module.ranges[name] = span
        if parser.peek() != ",":
            break
        parser.take(",")
    parser.take(";")


def instance(parser, module, cell):
    name = parser.name()
    parser.take("(")
    connections = {}
    while parser.peek() != ")":
        parser.take(".")
        pin = parser.name()
        parser.take("(")
        bits = [] if parser.peek() == ")" else expression(parser, module)
        parser.take(")")
        if len(bits) > 1:
            parser.fail(f"pin {pin} of {name} takes {len(bits)} bits")
        if pin in connections:
            parser.fail(f"pin {pin} of {name} connected twice")
        connections[pin] = bits[0] if bits else None
        if parser.peek() != ")":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    module.instances.append((name, cell, connections, parser.line()))


def read_verilog(text, origin="netlist"):
    parser = Parser(text, origin)
    modules = {}
    while parser.peek() is not None:
        parser.take("module")
        module = Module(parser.name())
        parser.take("(")
        while parser.peek() != ")":
            module.ports.append(parser.name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        while parser.peek() != "endmodule":
            keyword = parser.take()
            if keyword in ("input", "output", "inout", "wire"):
                declaration(parser, module, keyword)
            elif keyword == "assign":
                left = expression(parser, module)
                parser.take("=")
                right = expression(parser, module)
                parser.take(";")
                if len(left) != len(right):
                    parser.fail(f"assign of {len(right)} bits to {len(left)}")
                module.aliases.extend(zip(left, right))
            elif re.fullmatch(r"[A-Za-z_][\w$]*", keyword):
                instance(parser, module, keyword)
            else:
                parser.fail(f"unexpected {keyword!r}")
        parser.take("endmodule")
        for port in module.ports:
            if port not in module.ranges:
                parser.fail(f"port {port} of {module.name} has no direction")
        modules[module.name] = module
    return modules


# NET NAMES

def spice_name(net):
    return re.sub(r"[^\w]", "_", net.replace("[", "_").replace("]", ""))


def resolve_aliases(module):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        if net in module.ports:
            return 0
        if net in SUPPLIES:
            return 1
        if not net.startswith("_"):
            return 2
        return 3

    for left, right in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        fixed = [net for net in (left, right) if rank(net) < 2]
        if len(fixed) == 2:
            raise NetlistError(f"{module.name}: {left} and {right} are one net, which a subcircuit cannot express")
        keep, drop = sorted((left, right), key=lambda net: (rank(net), net))
        parent[drop] = keep
    return find


# CONVERSION

def convert(module, subckt_pins, directions, ports=None):
    if ports is not None and module.ports != ports:
        raise NetlistError(f"{module.name}: ports are {' '.join(module.ports)}, expected {' '.join(ports)}")
    find = resolve_aliases(module)
    names = {}

    def node(net):
        net = find(net)
        if net in SUPPLIES:
            return net
        name = spice_name(net)
        if name in SUPPLIES:
            raise NetlistError(f"{module.name}: net {net} would merge with the supply {name}")
        if names.setdefault(name, net) != net:
            raise NetlistError(f"{module.name}: nets {names[name]} and {net} both become {name}")
        return name

    for port in module.ports:
        node(port)
    lines = [f".subckt {module.name} {' '.join(module.ports + list(SUPPLIES))}"]
    used = set()
    for name, cell, connections, line in module.instances:
        where = f"{module.name}: instance {name} ({cell}, line {line})"
        if cell not in subckt_pins:
            raise NetlistError(f"{where}: unknown cell")
        if cell not in directions:
            raise NetlistError(f"{where}: cell missing from the Liberty")
        order = subckt_pins[cell]
        for pin in connections:
            if pin in POWER_PINS:
                raise NetlistError(f"{where}: power pin {pin} is connected in the netlist")
            if pin not in order:
                raise NetlistError(f"{where}: the cell has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            net = connections.get(pin)
            if net is None:
                if directions[cell].get(pin) != "output":
                    raise NetlistError(f"{where}: pin {pin} is not connected")
                open_name = spice_name(f"{name}_{pin}_open")
                if open_name in names:
                    raise NetlistError(f"{where}: open pin name {open_name} is taken")
                names[open_name] = open_name
                nodes.append(open_name)
            else:
                nodes.append(node(net))
        instance_name = "X" + spice_name(name)
        if instance_name in used:
            raise NetlistError(f"{where}: instance name {instance_name} is taken")
        used.add(instance_name)
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="SPICE file with the cells' .subckt lines")
    parser.add_argument("--liberty", required=True, help="Liberty with the cells' pin directions")
    parser.add_argument("--ports", help="port order that the module must have, separated by spaces")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        modules = read_verilog(Path(options.verilog).read_text(), options.verilog)
        if options.top not in modules:
            raise NetlistError(f"{options.verilog}: no module {options.top}")
        module = modules[options.top]
        subckt_pins = read_subckt_pins(options.cells)
        directions = read_liberty_directions(options.liberty, {cell for _, cell, _, _ in module.instances})
        ports = options.ports.split() if options.ports else None
        text = convert(module, subckt_pins, directions, ports)
    except (NetlistError, OSError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
