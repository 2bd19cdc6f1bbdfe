"""Open the storage loop of a 6T cell so a bench can drive each inverter on its own."""

import re
from dataclasses import dataclass

CELL = "arasnap_bitcell"
SLICE = "arasnap_slice"
OPEN_SUFFIX = "_open"

# ports of the opened bitcell; INA replaces QB at the gates of the inverter driving Q,
# INB replaces Q at the gates of the inverter driving QB
OPEN_PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "Q", "QB", "INA", "INB")
CELL_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")

# gate nets of the opened inverters
GATE_A = "INA"
GATE_B = "INB"


class LoopCutError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    rest: str

    @property
    def polarity(self):
        model = self.model.lower()
        if "pmos" in model or "pfet" in model:
            return "p"
        if "nmos" in model or "nfet" in model:
            return "n"
        return None

    def line(self, gate):
        return " ".join(
            part for part in (self.name, self.drain, gate, self.source, self.bulk,
                              self.model, self.rest) if part)


@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    body: list


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopCutError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    """Fields of a SPICE line, with 'w = 1u' joined to 'w=1u' and braced or quoted values kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    fields = []
    current = ""
    depth = 0
    quote = None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            current += char
            quote = char
        elif char == "{":
            current += char
            depth += 1
        elif char == "}":
            current += char
            depth -= 1
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise LoopCutError(f"unbalanced braces or quotes: {line}")
    if current:
        fields.append(current)
    return fields


def _positional(fields):
    """Nets and model of a line apart from its parameters (after params: or name=value)."""
    names = []
    for field in fields:
        if "=" in field or field.lower() == "params:":
            break
        names.append(field)
    return names, fields[len(names):]


def find_subckt(text, name):
    """The subcircuit NAME of TEXT. A netlist that includes a block twice may repeat it
    word for word, which is taken as one definition; two that differ are refused."""
    lines = logical_lines(text)
    starts = []
    for index, line in enumerate(lines):
        fields = tokens(line)
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            starts.append(index)
    if not starts:
        raise LoopCutError(f"subcircuit {name} not found in the netlist")
    found = [_subckt_at(lines, start, name) for start in starts]
    if any(other != found[0] for other in found[1:]):
        raise LoopCutError(f"subcircuit {name} is defined twice")
    return found[0]


def _subckt_at(lines, start, name):
    ports, params = _positional(tokens(lines[start])[2:])
    depth = 0
    body = []
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return Subckt(tokens(lines[start])[1], ports, params, body)
            depth -= 1
        body.append(line)
    raise LoopCutError(f"subcircuit {name} has no .ends")


def parse_device(line):
    """A four-terminal MOS device, as an X call of a kit subcircuit or an M card."""
    fields = tokens(line)
    positional, params = _positional(fields)
    if fields[0][0].lower() not in "xm" or len(positional) != 6:
        return None
    name, drain, gate, source, bulk, model = positional
    device = Device(name, drain, gate, source, bulk, model, " ".join(params))
    return device if device.polarity else None


def _same(net, wanted):
    return net.lower() == wanted.lower()


def _inverter(devices, output, gate, where):
    """Devices of the inverter that drives OUTPUT from GATE; parallel fingers count as one."""
    members = [device for device in devices
               if _same(device.gate, gate)
               and (_same(device.drain, output) or _same(device.source, output))]
    polarities = {device.polarity for device in members}
    if polarities != {"n", "p"}:
        raise LoopCutError(
            f"no inverter drives {output} from {gate} in {where}: found "
            + (", ".join(device.name for device in members) or "no device"))
    return members


def _cut(body, q, qb, where):
    """BODY with the gates of the inverter driving Q renamed to INA and of the one driving QB to INB.

    Capacitors, resistors and every other device stay as they are, wherever they connect.
    """
    storage = {q.lower(), qb.lower()}
    items = []
    for line in body:
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            raise LoopCutError(f"nested subcircuit inside {where}: {line}")
        device = parse_device(line)
        if device is None and keyword[0] in "xm" and storage & {field.lower() for field in fields[1:]}:
            raise LoopCutError(f"unreadable device line at a storage node in {where}: {line}")
        items.append(device if device is not None else line)
    mos = [item for item in items if isinstance(item, Device)]

    nets = {net.lower() for device in mos for net in (device.drain, device.gate, device.source)}
    for net in (q, qb):
        if net.lower() not in nets:
            raise LoopCutError(f"storage net {net} not found in {where}")
    used = set()
    for item in items:
        if isinstance(item, Device):
            used |= {item.drain.lower(), item.gate.lower(), item.source.lower(), item.bulk.lower()}
        else:
            used |= {field.lower() for field in _positional(tokens(item))[0][1:]}
    for gate in (GATE_A, GATE_B):
        if gate.lower() in used:
            raise LoopCutError(f"net {gate} already exists in {where}")

    # an extraction with resistance splits a net into NET__1 and so on, and a gate on a
    # piece would keep the loop closed
    pieces = sorted(net for net in used if any(net.startswith(f"{name}__") for name in storage))
    if pieces:
        raise LoopCutError(f"storage nets of {where} are split into pieces ({', '.join(pieces)})")

    side_a = _inverter(mos, q, qb, where)
    side_b = _inverter(mos, qb, q, where)

    lines = []
    for item in items:
        if not isinstance(item, Device):
            lines.append(item)
        elif item in side_a:
            lines.append(item.line(GATE_A))
        elif item in side_b:
            lines.append(item.line(GATE_B))
        elif item.gate.lower() in storage:
            raise LoopCutError(f"device {item.name} has a storage node at its gate but is no inverter")
        else:
            lines.append(item.line(item.gate))
    return lines


def _net(storage, instance, separator):
    return f"{instance}{separator}{storage}" if instance else storage


def _inline(text, body, instance, separator):
    """BODY with the call of INSTANCE replaced by its subcircuit's devices, nets named as a flat extraction names them.

    A body that holds no such call (a flat extraction) comes back as it is.
    """
    calls = [line for line in body if _same(tokens(line)[0], instance)]
    if not calls:
        return body
    if len(calls) > 1:
        raise LoopCutError(f"instance {instance} appears {len(calls)} times")
    positional, params = _positional(tokens(calls[0]))
    if params:
        raise LoopCutError(f"instance {instance} passes parameters, which are not inlined")
    nets, child_name = positional[1:-1], positional[-1]
    child = find_subckt(text, child_name)
    if child.params:
        raise LoopCutError(f"subcircuit {child_name} takes parameters, which are not inlined")
    if len(nets) != len(child.ports):
        raise LoopCutError(f"instance {instance} gives {len(nets)} nets to {child_name}'s {len(child.ports)} ports")

    mapping = {port.lower(): net for port, net in zip(child.ports, nets)}
    mapping["0"] = "0"

    def rename(net):
        return mapping.get(net.lower(), f"{instance}{separator}{net}")

    inlined = []
    for line in child.body:
        fields = tokens(line)
        if fields[0].startswith("."):
            raise LoopCutError(f"control line inside {child_name}: {line}")
        positional, params = _positional(fields)
        kind = fields[0][0].lower()
        if kind in "xmd":
            last = len(positional) - 1
        elif kind in "rc":
            last = 3
        else:
            raise LoopCutError(f"element {fields[0]} inside {child_name} is not inlined")
        name = f"{fields[0][0]}{instance}{separator}{fields[0]}"
        renamed = [rename(net) for net in positional[1:last]]
        inlined.append(" ".join([name, *renamed, *positional[last:], *params]))

    index = body.index(calls[0])
    return body[:index] + inlined + body[index + 1:]


def open_cell(text, top=SLICE, instance="XCELL15", q="Q", qb="QB", separator="_"):
    """Subcircuit text of TOP with the loop of one cell cut, named TOP_open.

    The cell is found by its storage nets, INSTANCE + SEPARATOR + Q and QB (x1/n is x1_n in a
    flat extraction). A hierarchical TOP that still calls INSTANCE has that call inlined first,
    so the schematic and the extraction go through the same cut. The opened subcircuit keeps
    TOP's ports and adds the storage nets and the gate nets INA and INB after them.
    """
    top_cell = find_subckt(text, top)
    where = f"{top} ({instance})" if instance else top
    q_net, qb_net = _net(q, instance, separator), _net(qb, instance, separator)
    body = _inline(text, top_cell.body, instance, separator) if instance else top_cell.body
    lines = _cut(body, q_net, qb_net, where)

    ports = [*top_cell.ports, q_net, qb_net, GATE_A, GATE_B]
    taken = {port.lower() for port in top_cell.ports}
    if q_net.lower() in taken or qb_net.lower() in taken:
        raise LoopCutError(f"storage net of {instance} is already a port of {top}")
    header = " ".join([".subckt", f"{top_cell.name}{OPEN_SUFFIX}", *ports, *top_cell.params])
    return "\n".join([header, *lines, f".ends {top_cell.name}{OPEN_SUFFIX}"]) + "\n"


def open_loop(text, cell=CELL, q="Q", qb="QB"):
    """Subcircuit text of the bitcell CELL with its loop cut, named CELL_open, ports OPEN_PORTS."""
    ports = find_subckt(text, cell).ports
    if [port.upper() for port in ports] != list(CELL_PORTS):
        raise LoopCutError(
            f"subcircuit {cell} has ports {' '.join(ports)}, expected {' '.join(CELL_PORTS)}")
    opened = open_cell(text, top=cell, instance="", q=q, qb=qb).split("\n", 1)
    return " ".join([".subckt", f"{cell}{OPEN_SUFFIX}", *OPEN_PORTS]) + "\n" + opened[1]
