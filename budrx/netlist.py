import re
from collections import namedtuple

from budrx.measure import MeasureError

# Each cut names a device by its kind, the terminal to cut with the net on it, and the net on
# another of its terminals. Drain and source, and a resistor's two ends, share one name
# because extraction keeps no order between them.
MOS = ("diffusion", "gate", "diffusion", "bulk")
RESISTOR = ("end", "end", "bulk")
TERMINALS = {"sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS, "rsil": RESISTOR, "rppd": RESISTOR, "rhigh": RESISTOR}
Cut = namedtuple("Cut", "kind terminal net other other_net")


class Device:
    def __init__(self, words):
        self.name = words[0]
        letter = self.name[0].lower()
        if letter in "xm":
            count = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if count < 3:
                raise MeasureError(f"cannot read {' '.join(words)}")
            self.nets, self.kind, self.params = words[1:count - 1], words[count - 1], words[count:]
        elif letter in "crld":
            if len(words) < 3:
                raise MeasureError(f"cannot read {' '.join(words)}")
            self.nets, self.kind, self.params = words[1:3], None, words[3:]
        else:
            raise MeasureError(f"unexpected element {self.name}")

    def line(self):
        return " ".join([self.name, *self.nets, *([self.kind] if self.kind else []), *self.params])

    def terminals(self):
        """(terminal name, net) of each pin; a part the cuts do not know has bare positions."""
        names = TERMINALS.get((self.kind or "").lower(), range(len(self.nets)))
        if len(names) != len(self.nets):
            raise MeasureError(f"{self.name}: {len(self.nets)} pins for a {self.kind}")
        return list(zip(names, self.nets))


def read_subcircuits(text):
    """Logical lines outside any subcircuit, and each subcircuit's ports and lines by lower-case name."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    outside, subcircuits, current = [], {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"cannot read {line}")
            if any("=" in word for word in words[2:]):
                raise MeasureError(f"subcircuit {words[1]} has parameters")
            current = (words[1], words[2:], [])
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return outside, subcircuits


def flatten(subcircuits, name, nets=None, prefix="", path=()):
    """Devices of a subcircuit with every instance of the netlist's own subcircuits expanded;
    an inner net n of instance x1 becomes x1_n, as in the extracted netlist. Each device keeps
    its instance path, as ngspice names it, in `path`."""
    if name.lower() not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    _, ports, body = subcircuits[name.lower()]
    if nets is not None and len(nets) != len(ports):
        raise MeasureError(f"{prefix[:-1]} has {len(nets)} pins for the {len(ports)} ports of {name}")
    mapping = dict(zip((port.lower() for port in ports), nets or ports))
    devices = []
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            raise MeasureError(f"{name}: cannot flatten {line}")
        device = Device(words)
        device.nets = [net if net == "0" else mapping.get(net.lower(), prefix + net) for net in device.nets]
        if device.name[0].lower() == "x" and device.kind.lower() in subcircuits:
            if device.params:
                raise MeasureError(f"{name}: {device.name} passes parameters")
            inner = flatten(subcircuits, device.kind, device.nets, f"{prefix}{device.name}_", (*path, device.name))
            devices.extend(inner)
            continue
        device.path = (*path, device.name)
        device.name = f"{device.name}_{prefix[:-1]}" if prefix else device.name
        devices.append(device)
    return devices


def pins_on(devices, net):
    """(device, terminal name) of every pin on a net, capacitors left out."""
    return [(device, terminal) for device in devices if device.name[0].lower() != "c"
            for terminal, pin in device.terminals() if pin.lower() == net.lower()]


def reaches(devices, device, start, target):
    """Whether a series chain of resistors like `device`, entered at the end on `start`,
    ends on `target`; an inner node of the chain carries two ends and nothing else."""
    seen, cut_kind = set(), device.kind
    while id(device) not in seen:
        seen.add(id(device))
        ends = [net for terminal, net in device.terminals() if terminal == "end"]
        ends.remove(next(net for net in ends if net.lower() == start.lower()))
        far = ends[0]
        if far.lower() == target.lower():
            return True
        pins = pins_on(devices, far)
        following = [(other, terminal) for other, terminal in pins if other is not device]
        if len(pins) != 2 or len(following) != 1:
            return False
        device, terminal = following[0]
        if terminal != "end" or (device.kind or "").lower() != cut_kind.lower():
            return False
        start = far
    return False


def find(devices, cut):
    """Every device that a cut names, with the index of its pin to cut."""
    found = []
    for device in devices:
        if (device.kind or "").lower() != cut.kind.lower():
            continue
        terminals = device.terminals()
        for index, (terminal, net) in enumerate(terminals):
            if terminal != cut.terminal or net.lower() != cut.net.lower():
                continue
            others = [(name, pin) for position, (name, pin) in enumerate(terminals) if position != index]
            if terminal == "end" and cut.other == "end":
                hit = reaches(devices, device, net, cut.other_net)
            else:
                hit = any(name == cut.other and pin.lower() == cut.other_net.lower() for name, pin in others)
            if hit:
                found.append((device, index))
    if not found:
        raise MeasureError(f"no {cut.kind} with its {cut.terminal} on {cut.net} and its {cut.other} on {cut.other_net}")
    return found


def write_cell(outside, subcircuits, cell, devices, extra=()):
    """The netlist again, with `cell` given as the flat `devices` and any `extra` lines."""
    lines = list(outside)
    for key, (name, ports, body) in subcircuits.items():
        if key != cell:
            lines += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    name, ports, _ = subcircuits[cell]
    lines += [f".subckt {name} {' '.join(ports)}", *(device.line() for device in devices), *extra, f".ends {name}"]
    return "\n".join(lines) + "\n"


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def number(text):
    """A SPICE number with its scale suffix, 3.3u or 1meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"cannot read the number {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameter(device, name, default=None):
    values = [word.split("=", 1)[1] for word in device.params if word.lower().startswith(name.lower() + "=")]
    if len(values) > 1:
        raise MeasureError(f"{device.name} gives {name} twice")
    if not values:
        if default is None:
            raise MeasureError(f"{device.name} has no {name}")
        return default
    return number(values[0])


def width(device):
    """Total channel width of a MOS device, over every finger and every copy."""
    return parameter(device, "w") * parameter(device, "m", 1.0)
