import math
import re

from budrx.measure import MeasureError
from budrx.netlist import TERMINALS, flatten, read_subcircuits

LINE = re.compile(r"^onoise_total(?:_(.+))? = (\S+)$")
CAPACITORS = {"cap_cmim"}


def output_totals(text):
    """The total output noise and each generator's part of it, both in rms, from ngspice's `print all`
    of an integrated noise plot. A generator's own sub-parts (flicker, thermal and the like) are dropped."""
    total, parts = None, {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("inoise_total"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed noise line {line!r}")
        value = float(match.group(2))
        if match.group(1) is None:
            total = value
        else:
            parts[match.group(1).lower()] = value
    if total is None or not parts:
        raise MeasureError("no output noise total or no generators")
    if not (math.isfinite(total) and total > 0):
        raise MeasureError(f"the output noise total is {total:g}")

    names = set(parts)
    own = {}
    for name, value in parts.items():
        if any(name[:index] in names for index, letter in enumerate(name) if letter in "_ "):
            continue
        # a fully-on switch can report nan; its part is nothing
        own[name] = value if math.isfinite(value) else 0.0
    power = sum(value ** 2 for value in own.values())
    if abs(power - total ** 2) > 0.01 * total ** 2:
        raise MeasureError(f"the generators add up to {math.sqrt(power):g}, not the total {total:g}")
    return total, own


def leaves(subcircuits, name):
    """Every primitive device of a subcircuit, from netlist.flatten, with its instance path dotted and
    its nets in lower case, as ngspice names the noise generators."""
    devices = flatten(subcircuits, name)
    for device in devices:
        device.path = ".".join(part.lower() for part in device.path)
        device.nets = [net.lower() for net in device.nets]
    return devices


def sides(devices, ports, core, replica):
    """Each device's side, 'core' or 'replica', found from the nets of its channel and resistor ends,
    or 'shared' when it touches only the cell's shared ports. `core` and `replica` are each a port or
    a tuple of ports of that side; the cell's other ports and ground are the shared lines, and a path
    through them does not join. Capacitors join nothing either, so that coupling between the two
    sides does not merge them."""
    core = (core,) if isinstance(core, str) else tuple(core)
    replica = (replica,) if isinstance(replica, str) else tuple(replica)
    own = {net.lower() for net in core + replica}
    shared = ({port.lower() for port in ports} | {"0"}) - own
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def signal_nets(device):
        kind = (device.kind or "").lower()
        if device.name[0].lower() == "c" or kind in CAPACITORS:
            return None
        if device.name[0].lower() in "rld":
            return [net for net in device.nets if net not in shared]
        if kind not in TERMINALS:
            raise MeasureError(f"{device.path}: no terminals known for a {device.kind}")
        return [net for terminal, net in device.terminals() if terminal != "bulk" and net not in shared]

    for device in devices:
        nets = signal_nets(device)
        for net in nets or []:
            parent[root(net)] = root(nets[0])

    for group in (core, replica):
        if len({root(net.lower()) for net in group}) != 1:
            raise MeasureError(f"{' and '.join(group)} are not joined inside the cell")
    if root(core[0].lower()) == root(replica[0].lower()):
        raise MeasureError(f"{core[0]} and {replica[0]} are joined inside the cell")
    labels = {root(core[0].lower()): "core", root(replica[0].lower()): "replica"}
    side = {}
    for device in devices:
        touched = {labels.get(root(net)) for net in device.nets if net not in shared} - {None}
        if len(touched) > 1 and signal_nets(device) is not None:
            raise MeasureError(f"{device.path} touches both {core[0]} and {replica[0]}")
        side[device.path] = touched.pop() if len(touched) == 1 else "shared"
    return side


def side_shares(noise_text, netlist_text, cell, path, core=("X", "IN"), replica="XR"):
    """Fractions of the output noise power from the core's and the replica's devices of `cell`,
    whose instance in the simulated circuit is `path` (dotted)."""
    total, generators = output_totals(noise_text)
    _, subcircuits = read_subcircuits(netlist_text)
    if cell.lower() not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    devices = leaves(subcircuits, cell)
    side = sides(devices, subcircuits[cell.lower()][1], core, replica)
    if list(side.values()).count("replica") == 0 or list(side.values()).count("core") == 0:
        raise MeasureError("no device on one side")

    prefix = path.lower() + "."
    power = {"core": 0.0, "replica": 0.0, "shared": 0.0}
    for name, value in generators.items():
        # n.xfrontend.xtia.xreplica.xm1.nsg13_lv_nmos: the type letter, then the instance path
        instance = name.split(".", 1)[1] if re.match(r"^[a-z]\.", name) else name
        if not instance.startswith(prefix):
            continue
        inside = instance[len(prefix):].split(".")
        owner = next((".".join(inside[:count]) for count in range(len(inside), 0, -1)
                      if ".".join(inside[:count]) in side), None)
        if owner is None:
            raise MeasureError(f"the noise generator {name} has no device in {cell}")
        power[side[owner]] += value ** 2
    return power["core"] / total ** 2, power["replica"] / total ** 2
