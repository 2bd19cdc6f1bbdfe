"""Open the storage loop of the 6T cell so a bench can drive each inverter on its own."""

from dataclasses import dataclass

CELL = "arasnap_bitcell"
OPEN_SUFFIX = "_open"

# ports of the opened cell; INA replaces QB at the gates of the inverter driving Q,
# INB replaces Q at the gates of the inverter driving QB
OPEN_PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "Q", "QB", "INA", "INB")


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


def subckt_body(text, name):
    """The .subckt line's ports and the body lines of subcircuit NAME."""
    lines = logical_lines(text)
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            if start is not None:
                raise LoopCutError(f"subcircuit {name} is defined twice")
            start = index
    if start is None:
        raise LoopCutError(f"subcircuit {name} not found in the netlist")

    ports = [token for token in lines[start].split()[2:] if "=" not in token]
    depth = 0
    body = []
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            if depth == 0:
                return ports, body
            depth -= 1
        body.append(line)
    raise LoopCutError(f"subcircuit {name} has no .ends")


def parse_device(line):
    """A four-terminal MOS device, as an X call of a kit subcircuit or an M card."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    rest = " ".join(token for token in tokens if "=" in token)
    first = tokens[0][0].lower()
    if first not in "xm" or len(positional) != 6:
        return None
    name, drain, gate, source, bulk, model = positional
    device = Device(name, drain, gate, source, bulk, model, rest)
    return device if device.polarity else None


def _same(net, wanted):
    return net.lower() == wanted.lower()


def _inverter(devices, output, gate):
    """Devices of the inverter that drives OUTPUT from GATE."""
    members = [device for device in devices
               if _same(device.gate, gate)
               and (_same(device.drain, output) or _same(device.source, output))]
    polarities = {device.polarity for device in members}
    if polarities != {"n", "p"}:
        raise LoopCutError(
            f"no inverter drives {output} from {gate}: found "
            + (", ".join(device.name for device in members) or "no device"))
    return members


def open_loop(text, cell=CELL, q="Q", qb="QB"):
    """Subcircuit text of CELL with its loop cut, named CELL_open, ports OPEN_PORTS.

    The gate net of each inverter is renamed (QB to INA at the pair driving Q, Q to INB
    at the pair driving QB); every other device and net is kept as it is.
    """
    ports, body = subckt_body(text, cell)
    expected = ["BL", "BLB", "WL", "VDD", "VSS"]
    if [port.upper() for port in ports] != expected:
        raise LoopCutError(f"subcircuit {cell} has ports {' '.join(ports)}, expected {' '.join(expected)}")

    devices = []
    for line in body:
        if line.split()[0].lower().startswith("."):
            raise LoopCutError(f"unexpected control line inside {cell}: {line}")
        device = parse_device(line)
        if device is None:
            if line[0].lower() in "xm":
                raise LoopCutError(f"unreadable device line in {cell}: {line}")
            devices.append(line)
        else:
            devices.append(device)
    mos = [device for device in devices if isinstance(device, Device)]

    for net in (q, qb):
        if not any(net.lower() in (d.drain.lower(), d.gate.lower(), d.source.lower()) for d in mos):
            raise LoopCutError(f"storage net {net} not found in {cell}")
    side_a = _inverter(mos, q, qb)
    side_b = _inverter(mos, qb, q)

    lines = [f".subckt {cell}{OPEN_SUFFIX} " + " ".join(OPEN_PORTS)]
    for device in devices:
        if device in side_a:
            lines.append(device.line("INA"))
        elif device in side_b:
            lines.append(device.line("INB"))
        elif isinstance(device, Device):
            if _same(device.gate, q) or _same(device.gate, qb):
                raise LoopCutError(f"device {device.name} has a storage node at its gate but is no inverter")
            lines.append(device.line(device.gate))
        else:
            lines.append(device)
    lines.append(f".ends {cell}{OPEN_SUFFIX}")
    return "\n".join(lines) + "\n"


def open_loop_flat(text, top, prefix):
    """The same cut for a cell flattened into TOP with device and net prefix PREFIX (x1/n as x1_n).

    Extracted slices are not opened yet; until they are, the schematic cell stands in.
    """
    raise NotImplementedError(
        f"opening a flattened cell ({top}, prefix {prefix}) is not built; use the schematic cell")

