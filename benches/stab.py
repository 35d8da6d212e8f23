import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budrx.measure import MeasureError, double_injection, phase_margin, read_wrdata, report, worst  # noqa: E402

CELL = "tia"
PATH = "xfrontend.xtia"

# Each cut names a device by its kind, the terminal to cut with the net on it, and the net on
# another of its terminals. Drain and source, and a resistor's two ends, share one name
# because extraction keeps no order between them.
MOS = ("diffusion", "gate", "diffusion", "bulk")
RESISTOR = ("end", "end", "bulk")
TERMINALS = {"sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS, "rsil": RESISTOR}
Cut = namedtuple("Cut", "kind terminal net other other_net")

M4 = Cut("sg13_lv_nmos", "gate", "Y", "diffusion", "OUT")
M3 = Cut("sg13_lv_nmos", "gate", "Y", "diffusion", "D3")
M4_REPLICA = Cut("sg13_lv_nmos", "gate", "YR", "diffusion", "OUTR")
M3_REPLICA = Cut("sg13_lv_nmos", "gate", "YR", "diffusion", "xreplica_d3")

# loop name, cuts, judged by
# The fvf loop is cut at every gate on Y: cut at M4 alone, the loop that is
# left through M3, X and MF is positive with a gain far above one, and the
# return ratio then has no plain margin. RF is cut at its OUT end.
LOOPS = [
    ("core_tia", [Cut("rsil", "end", "OUT", "end", "IN")], "margin"),
    ("core_fvf", [M4, M3], "margin"),
    ("core_mirror", [M3], "peak"),
    ("replica_tia", [Cut("rsil", "end", "OUTR", "end", "xreplica_INR")], "margin"),
    ("replica_fvf", [M4_REPLICA, M3_REPLICA], "margin"),
    ("replica_mirror", [M3_REPLICA], "peak"),
]

DECK = """stab {name}
.include {header}
.include {netlist}
.include {root}/ip/bias.spice
.include {root}/ip/tia_bias.spice
.include {root}/ip/buffer.spice
{frontend}
.param inject=0
.control
save v({path}.stab_x) v.{path}.vstab#branch
ac dec 40 1meg 100g
wrdata {name}.voltage.txt real(v({path}.stab_x)) imag(v({path}.stab_x))
alterparam inject=1
reset
ac dec 40 1meg 100g
wrdata {name}.current.txt real(i(v.{path}.vstab)) imag(i(v.{path}.vstab))
.endc
.end
"""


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


def flatten(subcircuits, name, nets=None, prefix=""):
    """Devices of a subcircuit with every instance of the netlist's own subcircuits expanded;
    an inner net n of instance x1 becomes x1_n, as in the extracted netlist."""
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
            inner = flatten(subcircuits, device.kind, device.nets, f"{prefix}{device.name}_")
            devices.extend(inner)
            continue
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


def break_loop(netlist, cuts):
    """Flatten the tia, move each cut pin onto stab_x, and put a voltage probe and a
    current injector between stab_x and the net that the pins left."""
    drivers = {cut.net.lower() for cut in cuts}
    if len(drivers) != 1:
        raise MeasureError(f"the cuts {cuts} leave more than one net")
    outside, subcircuits = read_subcircuits(netlist)
    if CELL not in subcircuits:
        raise MeasureError(f"the netlist has no subcircuit {CELL}")
    devices = flatten(subcircuits, CELL)
    for cut in cuts:
        for device, index in find(devices, cut):
            device.nets[index] = "stab_x"

    lines = list(outside)
    for key, (name, ports, body) in subcircuits.items():
        if key != CELL:
            lines += [f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]
    name, ports, _ = subcircuits[CELL]
    lines += [f".subckt {name} {' '.join(ports)}", *(device.line() for device in devices),
              f"vstab stab_x {cuts[0].net} dc 0 ac {{1-inject}}", "istab 0 stab_x dc 0 ac {inject}", f".ends {name}"]
    return "\n".join(lines) + "\n"


def return_ratio(folder, name):
    frequency, (real, imaginary) = read_wrdata(folder / f"{name}.voltage.txt", 2)
    scale, (current_real, current_imaginary) = read_wrdata(folder / f"{name}.current.txt", 2)
    if not np.allclose(scale, frequency):
        raise MeasureError(f"{name}: the two runs have different frequencies")
    return frequency, double_injection(real + 1j * imaginary, current_real + 1j * current_imaginary)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    frontend = (ROOT / "benches/frontend.inc").read_text().replace("$ROOT", str(ROOT))
    margins, peaks, figures = {}, {}, {}
    for name, cuts, judged in LOOPS:
        broken = break_loop(netlist, cuts)
        (folder / f"{name}.cells.spice").write_text(broken)
        deck = folder / f"{name}.sp"
        deck.write_text(DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=f"{name}.cells.spice",
                                    root=ROOT, frontend=frontend, path=PATH))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error|error:", run.stdout + run.stderr, re.MULTILINE):
            raise MeasureError(f"{name}: ngspice failed, see {name}.log")
        frequency, loop = return_ratio(folder, name)
        if judged == "margin":
            pm, crossing = phase_margin(frequency, loop)
            margins[name] = pm
            figures[f"{name}_pm_deg"] = pm
            figures[f"{name}_dc_gain"] = abs(loop[0])
            if crossing:
                figures[f"{name}_crossing_ghz"] = crossing / 1e9
        else:
            # a positive loop: the return ratio is negative, so its gain is -loop
            peaks[name] = float(np.max(np.abs(loop)))
            figures[f"{name}_peak"] = peaks[name]
            figures[f"{name}_peak_ghz"] = frequency[np.argmax(np.abs(loop))] / 1e9
    figures["pm_min_deg"] = worst(margins, "min")[1]
    figures["mirror_loop_gain"] = worst(peaks, "max")[1]
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stab: {error}")
