"""IP assembly by port names"""

import dataclasses
import pathlib
import re


class AssemblyError(Exception):
    """A source of the assembly is missing or cannot be read."""


DIRECTIONS = ("input", "output", "supply")
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"
HEADING_MARKS = set("=-~^\"'`#*+")


def read_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise AssemblyError(f"missing {what} {path}")
    return path.read_text()


def bus_bits(name, msb, lsb):
    step = -1 if msb >= lsb else 1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


# Logic ports

def balanced(text, start):
    """Index just past the parenthesis that closes the one at 'start'."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    raise AssemblyError("unbalanced parentheses in a module header")


def logic_ports(path, module):
    """Every bit of a SystemVerilog module's ANSI port list, as {bit: direction}.

    Buses give one entry a bit, named as in the RTL (band[2]). A declaration that
    cannot be read raises AssemblyError, so that no port is left out unseen.
    """
    text = read_text(path, "RTL")
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    # Find the port list after an optional parameter list
    match = re.search(rf"\bmodule\s+{re.escape(module)}\b\s*", text)
    if match is None:
        raise AssemblyError(f"no module {module} in {path}")
    position = match.end()
    if text.startswith("#", position):
        opening = text.index("(", position)
        position = balanced(text, opening)
        position += len(text[position:]) - len(text[position:].lstrip())
    if not text.startswith("(", position):
        raise AssemblyError(f"module {module} in {path} has no port list")
    body = text[position + 1:balanced(text, position) - 1]

    # Read each declaration; a bare name takes the one before it
    declaration = re.compile(
        rf"(?:(input|output|inout)\s+(?:(?:logic|wire|reg)\s+)?(?:signed\s+)?"
        rf"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?)?({IDENTIFIER})")
    ports, current = {}, None
    for item in body.split(","):
        item = " ".join(item.split())
        found = declaration.fullmatch(item)
        if found is None:
            raise AssemblyError(f"cannot read the port declaration {item!r} of {module}")
        direction, msb, lsb, name = found.groups()
        if direction is not None:
            current = (direction, msb, lsb)
        elif current is None:
            raise AssemblyError(f"port {name} of {module} has no direction")
        direction, msb, lsb = current
        if direction == "inout":
            raise AssemblyError(f"inout port {name} of {module} cannot be assembled")
        bits = [name] if msb is None else bus_bits(name, int(msb), int(lsb))
        for bit in bits:
            if bit in ports:
                raise AssemblyError(f"port {bit} of {module} is declared twice")
            ports[bit] = direction
    if not ports:
        raise AssemblyError(f"module {module} in {path} has no ports")
    return ports


# Macro ports

def macro_ports(path, name):
    """Ports of a SPICE subcircuit, in order, its continuation lines included."""
    lines = read_text(path, "netlist").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise AssemblyError(f"subcircuit {name} in {path} has no ports")
            if len(set(ports)) != len(ports):
                raise AssemblyError(f"subcircuit {name} in {path} names a port twice")
            return ports
    raise AssemblyError(f"no subcircuit {name} in {path}")


# Datasheet tables

def section_lines(lines, title):
    """Lines of the section headed 'title', up to the next heading."""
    def heading_at(index):
        if index + 1 >= len(lines):
            return False
        text, under = lines[index].rstrip(), lines[index + 1].rstrip()
        return (bool(text) and not text[0].isspace() and len(under) >= len(text)
                and len(set(under)) == 1 and under[0] in HEADING_MARKS)

    for index, line in enumerate(lines):
        if line.rstrip() == title and heading_at(index):
            end = index + 2
            while end < len(lines) and not heading_at(end):
                end += 1
            return lines[index + 2:end]
    raise AssemblyError(f"no section {title!r} in the datasheet")


def list_table(path, title):
    """Rows of the first list-table of a datasheet section, as lists of cell texts.

    The first row is the header. A cell's continuation lines are joined to it.
    """
    lines = section_lines(read_text(path, "datasheet").splitlines(), title)
    starts = [index for index, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if not starts:
        raise AssemblyError(f"no list-table in the datasheet's section {title!r}")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            continue
        if not line[0].isspace():
            break
        stripped = line.strip()
        if stripped.startswith(":") and not rows:
            continue
        if stripped.startswith("* - ") or stripped == "* -":
            rows.append([stripped[3:].strip()])
        elif stripped.startswith("- ") or stripped == "-":
            if not rows:
                raise AssemblyError(f"a cell before the first row in section {title!r}")
            rows[-1].append(stripped[1:].strip())
        elif rows:
            rows[-1][-1] = (rows[-1][-1] + " " + stripped).strip()
        else:
            raise AssemblyError(f"cannot read the line {stripped!r} of section {title!r}")
    if len(rows) < 2:
        raise AssemblyError(f"the table of section {title!r} has no rows")
    width = len(rows[0])
    for row in rows[1:]:
        if len(row) != width:
            raise AssemblyError(f"row {row[0]!r} of section {title!r} has {len(row)} cells "
                                f"where the header has {width}")
    return rows


def columns(rows, names, title):
    header = [cell.strip().lower() for cell in rows[0]]
    try:
        return [header.index(name.lower()) for name in names]
    except ValueError:
        raise AssemblyError(f"the table of section {title!r} needs the columns "
                            f"{', '.join(names)}, and has {', '.join(rows[0])}") from None


def cell_names(text):
    """Port names of a table cell, each bus given bit by bit.

    ``a``, ``b`` lists names; ``band2`` to ``band0`` is a range of numbered names;
    ``addr[3:0]`` is a bus. An empty cell names nothing.
    """
    literals = re.findall(r"``([^`]*)``", text)
    if not literals:
        if text.strip():
            raise AssemblyError(f"no port name in the cell {text!r}")
        return []
    rest = re.sub(r"``[^`]*``", "", text)
    ranged = re.fullmatch(r"\s*to\s*", rest)
    if ranged and len(literals) == 2:
        first = re.fullmatch(rf"({IDENTIFIER}?)(\d+)", literals[0])
        last = re.fullmatch(rf"({IDENTIFIER}?)(\d+)", literals[1])
        if first is None or last is None or first.group(1) != last.group(1):
            raise AssemblyError(f"cannot read the range {text!r}")
        prefix, low, high = first.group(1), int(first.group(2)), int(last.group(2))
        step = -1 if low > high else 1
        return [f"{prefix}{index}" for index in range(low, high + step, step)]
    if re.sub(r"[\s,]", "", rest):
        raise AssemblyError(f"cannot read the names of the cell {text!r}")
    names = []
    for literal in literals:
        bus = re.fullmatch(rf"({IDENTIFIER})\[(\d+):(\d+)\]", literal)
        if bus:
            names += bus_bits(bus.group(1), int(bus.group(2)), int(bus.group(3)))
        elif re.fullmatch(rf"{IDENTIFIER}(\[\d+\])?", literal):
            names.append(literal)
        else:
            raise AssemblyError(f"cannot read the port name {literal!r}")
    return names


def direction_of(text, where):
    word = text.strip().lower()
    if word not in DIRECTIONS:
        raise AssemblyError(f"{where}: unknown direction {text!r}")
    return word


def macro_directions(path):
    """The datasheet's Macro ports table, as {port: direction}."""
    title = "Macro ports"
    rows = list_table(path, title)
    port_column, direction_column = columns(rows, ("Port", "Direction"), title)
    directions = {}
    for row in rows[1:]:
        direction = direction_of(row[direction_column], f"macro port {row[port_column]}")
        names = cell_names(row[port_column])
        if not names:
            raise AssemblyError(f"a row of section {title!r} names no port")
        for name in names:
            if name in directions:
                raise AssemblyError(f"the Macro ports table gives {name} twice")
            directions[name] = direction
    return directions


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    macro: str | None
    logic: str | None


def ip_pins(path):
    """The datasheet's Pins table, one Pin a bit, with the macro and logic port it reaches."""
    title = "Pins"
    rows = list_table(path, title)
    pin_column, direction_column, macro_column, logic_column = columns(
        rows, ("Pin", "Direction", "Macro port", "Logic port"), title)
    pins = []
    for row in rows[1:]:
        names = cell_names(row[pin_column])
        direction = direction_of(row[direction_column], f"pin {row[pin_column]}")
        macro = cell_names(row[macro_column])
        logic = cell_names(row[logic_column])
        if not names:
            raise AssemblyError(f"a row of section {title!r} names no pin")
        for ports, side in ((macro, "macro"), (logic, "logic")):
            if ports and len(ports) != len(names):
                raise AssemblyError(f"pin {row[pin_column]} gives {len(names)} bits and "
                                    f"{len(ports)} {side} ports")
        for index, name in enumerate(names):
            pins.append(Pin(name, direction, macro[index] if macro else None,
                            logic[index] if logic else None))
    seen = [pin.name for pin in pins]
    twice = sorted({name for name in seen if seen.count(name) > 1})
    if twice:
        raise AssemblyError(f"the Pins table gives {', '.join(twice)} twice")
    return pins


# Assembly

def describe(side, port, direction):
    return f"{direction} pin {port}" if side == "pin" else f"{side} {direction} {port}"


def macro_name(bit):
    """The macro port that a logic port bit meets by name: band[2] meets band2."""
    bus = re.fullmatch(rf"({IDENTIFIER})\[(\d+)\]", bit)
    return f"{bus.group(1)}{bus.group(2)}" if bus else bit


@dataclasses.dataclass
class Result:
    nets: dict
    undriven: list
    faults: list


def assemble(logic, macro_order, macro_table, pins):
    """Join the logic and the macro by port names, and the pins as the Pins table says.

    logic is {bit: direction} of the logic, macro_order the subcircuit's ports,
    macro_table {port: direction} of the Macro ports table, pins a list of Pin.
    Returns every net with its members (side, port, direction), the inputs that
    nothing drives, and the other wiring faults.
    """
    faults = []
    nets = {}
    placed = set()

    def attach(net, side, port, direction):
        if (side, port) in placed:
            faults.append(f"{side} port {port} is joined to two nets")
            return
        placed.add((side, port))
        nets.setdefault(net, []).append((side, port, direction))

    # Check the Macro ports table against the netlist
    for port in macro_order:
        if port not in macro_table:
            faults.append(f"macro port {port} is not in the Macro ports table")
    for port in macro_table:
        if port not in macro_order:
            faults.append(f"the Macro ports table gives {port}, which the macro does not have")
    macro = {port: macro_table[port] for port in macro_order if port in macro_table}

    # Join each pin to the ports that the Pins table names for it
    for pin in pins:
        attach(pin.name, "pin", pin.name, pin.direction)
        for side, port, ports in (("macro", pin.macro, macro), ("logic", pin.logic, logic)):
            if port is None:
                continue
            if port in ports:
                attach(pin.name, side, port, ports[port])
            else:
                faults.append(f"pin {pin.name} names {side} port {port}, which the {side} "
                              "does not have")

    # Join the logic to the macro by name, then leave what is left on a net of its own
    for bit, direction in logic.items():
        if ("logic", bit) in placed:
            continue
        partner = macro_name(bit)
        if partner in macro and ("macro", partner) not in placed:
            attach(partner, "macro", partner, macro[partner])
            attach(partner, "logic", bit, direction)
        else:
            attach(f"logic:{bit}", "logic", bit, direction)
    for port, direction in macro.items():
        if ("macro", port) not in placed:
            attach(f"macro:{port}", "macro", port, direction)

    # Judge every net. An input pin drives its net from outside, and an output pin
    # takes from it
    undriven = []
    for net, members in nets.items():
        supplies = [member for member in members if member[2] == "supply"]
        if supplies:
            if len(supplies) != len(members) or not any(side == "pin" for side, _, _ in members):
                names = ", ".join(f"{side} {port}" for side, port, _ in members)
                faults.append(f"supply net {net} joins {names}")
            continue
        drivers = [(side, port) for side, port, direction in members
                   if (side == "pin") == (direction == "input")]
        receivers = [(side, port) for side, port, direction in members
                     if (side, port) not in drivers]
        if len(drivers) > 1:
            names = ", ".join(f"{side} {port}" for side, port in drivers)
            faults.append(f"net {net} has {len(drivers)} drivers: {names}")
        if not drivers:
            undriven += [describe(side, port, "output" if side == "pin" else "input")
                         for side, port in receivers]
        elif len(drivers) == 1 and not receivers:
            faults += [describe(side, port, "input" if side == "pin" else "output")
                       + " reaches nothing" for side, port in drivers]
    return Result(nets, undriven, faults)


def assemble_files(rtl, module, netlist, subcircuit, datasheet):
    """The assembly of the IP from its sources and the datasheet's tables."""
    return assemble(logic_ports(rtl, module), macro_ports(netlist, subcircuit),
                    macro_directions(datasheet), ip_pins(datasheet))
