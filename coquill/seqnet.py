import argparse
import re
import sys
from decimal import Decimal
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")
KIT_PREFIX = "sky130_fd_sc_hd__"
COPY_PREFIX = "coquill_sc_"

# JUNCTIONS AND WIRE LOADS
# Diffusion as the kit's xschem symbols draw it for nf=1, 0.29 um each side
# of the gate. Inside a cell, a node is taken as about 2 um of local
# interconnect that the junctions leave out. A net between cells is taken as
# 10 um of route plus 5 um for each pin, at the 0.1 fF/um of the other blocks.
DIFFUSION_UM = Decimal("0.29")
INTERNAL_WIRE_FF = Decimal("0.2")
NET_WIRE_BASE_FF = Decimal("1")
NET_WIRE_PIN_FF = Decimal("0.5")
MICRO = Decimal("1e-6")


class NetlistError(Exception):
    pass


# KIT VIEWS

def spice_lines(path):
    pending = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and fields[0].startswith("+"):
                if pending is not None:
                    pending[1].extend(([fields[0][1:]] if fields[0] != "+" else []) + fields[1:])
                continue
            if pending is not None:
                yield pending
                pending = None
            if fields and not fields[0].startswith("*"):
                pending = (number, fields)
    if pending is not None:
        yield pending


class KitCell:
    def __init__(self, name, pins, origin):
        self.name = name
        self.pins = pins
        self.origin = origin
        self.devices = []


def read_cells(path):
    cells = {}
    current = None
    for number, fields in spice_lines(path):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            if fields[1] in cells:
                raise NetlistError(f"{path}:{number}: {fields[1]} is defined twice")
            current = cells[fields[1]] = KitCell(fields[1], fields[2:], f"{path}:{number}")
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.devices.append((number, fields))
    if not cells:
        raise NetlistError(f"{path}: no .subckt line")
    return cells


def read_subckt_pins(path):
    return {name: cell.pins for name, cell in read_cells(path).items()}


def read_models(path, models=None, seen=None):
    models = {} if models is None else models
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return models
    seen.add(path)
    for number, fields in spice_lines(path):
        keyword = fields[0].lower()
        if keyword in (".include", ".inc") or (keyword == ".lib" and len(fields) >= 3):
            if len(fields) < 2:
                raise NetlistError(f"{path}:{number}: {keyword} without a file")
            target = path.parent / fields[1].strip("\"'")
            if not target.is_file():
                raise NetlistError(f"{path}:{number}: included file {target} does not exist")
            read_models(target, models, seen)
        elif keyword == ".subckt" and len(fields) >= 2:
            ports = []
            for field in fields[2:]:
                if "=" in field or field.lower() == "params:":
                    break
                ports.append(field)
            models[fields[1]] = len(ports)
        elif keyword == ".model" and len(fields) >= 2:
            models[fields[1]] = None
    return models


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


# CELL COPIES

def copy_name(cell):
    return COPY_PREFIX + (cell[len(KIT_PREFIX):] if cell.startswith(KIT_PREFIX) else cell)


def micrometres(value, where):
    found = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)u", value)
    if not found:
        raise NetlistError(f"{where}: size {value!r} is not a number with the kit's u suffix")
    return (Decimal(found.group(1)) * MICRO).normalize()


def decimal_text(value):
    return f"{value.normalize():f}"


def copy_device(fields, models, where):
    name = fields[0]
    if name[0] not in "xX":
        raise NetlistError(f"{where}: {name} is not a subcircuit instance")
    split = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if split < 3:
        raise NetlistError(f"{where}: {name} has no nodes")
    nodes, model = fields[1:split - 1], fields[split - 1]
    parameters = {}
    for field in fields[split:]:
        key, _, value = field.partition("=")
        if "=" not in field or not key or not value or key.lower() in parameters:
            raise NetlistError(f"{where}: cannot read parameter {field!r}")
        parameters[key.lower()] = value
    if model not in models:
        raise NetlistError(f"{where}: model {model} is not in the kit's models")
    if models[model] != len(nodes):
        raise NetlistError(f"{where}: {name} has {len(nodes)} nodes, model {model} has {models[model]}")
    if len(nodes) != 4:
        return nodes, " ".join(fields)
    if set(parameters) != {"w", "l"}:
        raise NetlistError(f"{where}: {name} has parameters {' '.join(sorted(parameters))}, expected l w")
    width = micrometres(parameters["w"], where)
    length = micrometres(parameters["l"], where)
    area = decimal_text(width * DIFFUSION_UM)
    perimeter = decimal_text(2 * (width + DIFFUSION_UM))
    text = (f"{name} {' '.join(nodes)} {model} w={decimal_text(width)} l={decimal_text(length)} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return nodes, text


def copy_cell(cell, models):
    where = f"cell {cell.name} ({cell.origin})"
    if "VGND" not in cell.pins:
        raise NetlistError(f"{where}: cannot copy a cell without a VGND pin")
    if not cell.devices:
        raise NetlistError(f"{where}: cannot copy a cell without devices")
    name = copy_name(cell.name)
    lines = [f".subckt {name} {' '.join(cell.pins)}"]
    internal = []
    for number, fields in cell.devices:
        nodes, text = copy_device(fields, models, f"{where}, line {number}")
        lines.append(text)
        internal.extend(node for node in nodes if node not in cell.pins and node not in internal)
    taken = {fields[0].lower() for _, fields in cell.devices}
    for node in internal:
        load = "cwire_" + spice_name(node).strip("_")
        if load.lower() in taken:
            raise NetlistError(f"{where}: wire load name {load} is taken")
        taken.add(load.lower())
        lines.append(f"{load} {node} VGND {decimal_text(INTERNAL_WIRE_FF)}f")
    lines.append(f".ends {name}")
    return lines


# CONVERSION

def convert(module, cells, directions, models, ports=None):
    if ports is not None and module.ports != ports:
        raise NetlistError(f"{module.name}: ports are {' '.join(module.ports)}, expected {' '.join(ports)}")
    find = resolve_aliases(module)
    names = {}
    pins_on = {}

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
        pins_on[node(port)] = 0
    lines = [f".subckt {module.name} {' '.join(module.ports + list(SUPPLIES))}"]
    used = set()
    used_cells = set()
    for name, cell, connections, line in module.instances:
        where = f"{module.name}: instance {name} ({cell}, line {line})"
        if cell not in cells:
            raise NetlistError(f"{where}: unknown cell")
        if cell not in directions:
            raise NetlistError(f"{where}: cell missing from the Liberty")
        order = cells[cell].pins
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
                if nodes[-1] not in SUPPLIES:
                    pins_on[nodes[-1]] = pins_on.get(nodes[-1], 0) + 1
        instance_name = "X" + spice_name(name)
        if instance_name in used:
            raise NetlistError(f"{where}: instance name {instance_name} is taken")
        used.add(instance_name)
        used_cells.add(cell)
        lines.append(f"{instance_name} {' '.join(nodes)} {copy_name(cell)}")

    # Nets between cells
    lines.append("* WIRE LOADS")
    for net, count in pins_on.items():
        if count:
            load = NET_WIRE_BASE_FF + NET_WIRE_PIN_FF * count
            lines.append(f"cwire_{net} {net} vss {decimal_text(load)}f")
    lines.append(f".ends {module.name}")

    copies = []
    for cell in sorted(used_cells):
        copies.extend(copy_cell(cells[cell], models))
        copies.append("")
    return "\n".join(["* KIT CELLS WITH JUNCTION AREAS AND WIRE LOADS"] + copies + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a gate-level Verilog netlist as a SPICE subcircuit, "
                                     "with renamed copies of the kit cells that carry junction areas and wire loads.")
    parser.add_argument("verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="the kit's SPICE file with the cells' transistors")
    parser.add_argument("--models", required=True, help="the kit's model library, whose includes are followed")
    parser.add_argument("--liberty", required=True, help="Liberty with the cells' pin directions")
    parser.add_argument("--ports", help="port order that the module must have, separated by spaces")
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        modules = read_verilog(Path(options.verilog).read_text(), options.verilog)
        if options.top not in modules:
            raise NetlistError(f"{options.verilog}: no module {options.top}")
        module = modules[options.top]
        cells = read_cells(options.cells)
        models = read_models(options.models)
        directions = read_liberty_directions(options.liberty, {cell for _, cell, _, _ in module.instances})
        ports = options.ports.split() if options.ports else None
        text = convert(module, cells, directions, models, ports)
    except (NetlistError, OSError) as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
