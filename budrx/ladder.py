import math
import re

from budrx.measure import MeasureError
from budrx.netlist import flatten

MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
QUANTITIES = ("vds", "vdss", "ids")

# gates of switches, enable devices and their inverters
CONTROL = re.compile(r"(?:^|_)(?:en_a|enb|fc|fcb|fcd|switch)$", re.IGNORECASE)

# a device below this current is off (a fast-charge unit outside FC)
OFF_CURRENT = 0.1e-6

VALUE = re.compile(r"^@n\.([\w.]+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)$", re.IGNORECASE)


def mos(devices):
    return [device for device in devices if (device.kind or "").lower() in MODELS]


def key(device):
    """What a MOS device is, without its name: kind, gate and the unordered diffusion pair.
    Extraction renumbers the devices and keeps no drain and source order."""
    drain, gate, source, _ = (net.lower() for net in device.nets)
    return device.kind.lower(), gate, frozenset((drain, source))


def role_name(path):
    return ".".join(part[1:] if part[:1].lower() == "x" else part for part in path).lower()


def roles(devices):
    """Role of each device key, named from a schematic's instance paths; devices that share
    every net, such as I1 and I2, share one role."""
    table = {}
    for device in mos(devices):
        table.setdefault(key(device), set()).add(role_name(device.path))
    return {device_key: "/".join(sorted(names)) for device_key, names in table.items()}


def counted(device):
    """Whether the device's saturation margin counts: switches, enable devices and
    dummies (one net on both diffusions) are left out."""
    drain, gate, source, _ = device.nets
    return not CONTROL.search(gate) and drain.lower() != source.lower()


def devices_of(block, subcircuits, kind, schematic_roles=None):
    """(role, ngspice path, device) of every MOS device of one block instance. A block whose
    netlist is not its schematic (an extraction) is named through `schematic_roles` by its nets."""
    found = []
    for device in mos(flatten(subcircuits, kind)):
        path = f"{block}.{'.'.join(device.path)}".lower()
        if schematic_roles is None:
            role = role_name(device.path)
        else:
            drain, gate, source, _ = device.nets
            role = schematic_roles.get(key(device), f"{device.kind[-4:]} {drain}/{gate}/{source}".lower())
        found.append((f"{role_name((block,))}.{role}", path, device))
    return found


def probes(entries, top):
    """ngspice print lines for every quantity of every device."""
    lines = []
    for _, path, device in entries:
        model = MODELS[device.kind.lower()]
        lines.append("print " + " ".join(f"@n.{top}.{path}.{model}[{quantity}]" for quantity in QUANTITIES))
    return lines


def read_values(text):
    """Operating-point values by device path and quantity, from ngspice's printed lines."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            number = float(match.group(3))
            if not math.isfinite(number):
                raise MeasureError(f"{match.group(1)}: {match.group(2)} is not finite")
            values.setdefault(match.group(1).lower(), {})[match.group(2).lower()] = number
    return values


def margins(entries, values, top):
    """The least VDS - VDSAT of each role over its devices, in volts, with that device's
    quantities, and the roles left out as off. Every device must have every quantity."""
    least, off = {}, set()
    for role, path, device in entries:
        found = values.get(f"{top}.{path}".lower())
        if found is None or any(quantity not in found for quantity in QUANTITIES):
            raise MeasureError(f"no operating point for {path}")
        if not counted(device):
            continue
        if abs(found["ids"]) < OFF_CURRENT:
            off.add(role)
            continue
        margin = abs(found["vds"]) - found["vdss"]
        if role not in least or margin < least[role][0]:
            least[role] = (margin, found)
    if not least:
        raise MeasureError("no device counted")
    return least, off - set(least)


def current(entries, values, top, role):
    """Drain current of a role, summed over its devices (fingers of an extraction)."""
    currents = [abs(values[f"{top}.{path}".lower()]["ids"]) for name, path, _ in entries if name == role]
    if not currents:
        raise MeasureError(f"no device has the role {role}")
    return sum(currents)
