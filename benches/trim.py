import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budrx.measure import MeasureError, report  # noqa: E402

BITS = 6
MIDDLE = 1 << (BITS - 1)
TOP_CODE = (1 << BITS) - 1
# the code is found at the typical temperature and supply of the corner's process
TRIM_TEMP = 27
TRIM_VDD = 1.2
# above the holds' corner and far below stage 1's
FREQUENCY = 10e6
# Stage 1's output is nulled to 10 uV, a few uV at the input. The operating point's own
# tolerance leaves about 2 uV of scatter, so a tighter null can fail to converge.
NULL_TOLERANCE = 1e-5
NULL_STEPS = 8
# a gain with more quadrature than this is not stage 1's flat gain
QUADRATURE = 0.05
# Back at the search's settings after the corner's, the output must repeat to this, or
# the mismatch draw did not survive the resets.
REPEAT_TOLERANCE = 1e-7

BLOCKS = {
    "bias": "ip/bias.spice", "tia_bias": "ip/tia_bias.spice", "tia": "ip/tia.spice", "buffer": "ip/buffer.spice",
    "threshold": "ip/threshold.spice", "limiter": "ip/limiter.spice", "trim_dac": "ip/trim_dac.spice",
}

# bias currents sunk out of each block's port
BIAS = {"ibh": 50e-6, "ibl": 200e-6, "ibt": 50e-6}

FAILED = re.compile(r"^\s*(Error|Fatal)\b|error:|aborted|interrupted due to error|Timestep too small"
                    r"|no such (command|vector|plot)", re.MULTILINE | re.IGNORECASE)
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

DECK = """trim {corner}
.include {header}
.include {netlist}
{blocks}
{frontend}
.param {bit_params}
{bit_sources}
ibh ibh 0 {ibh}
ibl ibl 0 {ibl}
ibt ibt 0 {ibt}

xthreshold vdda 0 outp outn thp thn fc ibh en_a threshold

* the offset is applied behind the holds, which keep their dark levels
vinp inp outp dc 0 ac 0.5
vinn inn outn dc 0 ac -0.5
xlimiter vdda 0 inp inn thp thn s1p s1n doutp doutn ibl en_a limiter
xtrim vdda 0 s1p s1n {bit_nets} ibt en_a trim_dac
.end
"""


def parse_values(text):
    """Values printed as `name = number`, by lower-case name; the last one printed counts."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def bits_of(code):
    """Levels of T5 down to T0 for a code, 1 for a set bit."""
    if not 0 <= code <= TOP_CODE:
        raise MeasureError(f"code {code} is outside 0 to {TOP_CODE}")
    return [(code >> bit) & 1 for bit in reversed(range(BITS))]


def search(output):
    """Code whose stage-1 output lies nearest zero, for an output that falls as the code rises.

    Each bit from the top is kept when the output with it set is still positive, which leaves
    the highest code with a positive output, and then the nearer of it and the code above is
    taken. Returns the code and the outputs measured, by code."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = output(code)
        return measured[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if at(trial) > 0:
            code = trial
    candidates = [code] + ([code + 1] if code < TOP_CODE else [])
    best = min(candidates, key=lambda candidate: abs(at(candidate)))
    return best, measured


def null_input(output, first, gain):
    """Input at which `output` is zero, by secant steps from 0 and the linear estimate.

    `first` is the output at zero input and `gain` its slope."""
    if not gain or not math.isfinite(gain):
        raise MeasureError(f"stage 1 has no gain ({gain})")
    points = [(0.0, first)]
    guess = -first / gain
    for _ in range(NULL_STEPS):
        value = output(guess)
        points.append((guess, value))
        if abs(value) < NULL_TOLERANCE:
            return guess
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if y1 == y0:
            raise MeasureError(f"stage 1's output does not move between inputs {x0:g} and {x1:g} V")
        guess = x1 - y1 * (x1 - x0) / (y1 - y0)
    raise MeasureError(f"no null within {NULL_STEPS} steps, {points[-1][1]:g} V left at {points[-1][0]:g} V")


def offset_figures(offsets, code):
    """Figures in mV from the input offsets in V at the trimmed code and at 0, 32 and 63."""
    step = (offsets[TOP_CODE] - offsets[0]) / TOP_CODE
    if not step > 0:
        raise MeasureError(f"the offset does not rise with the code (step {1e3 * step:g} mV)")
    return {
        "code": code,
        "offset_trimmed_mv": 1e3 * offsets[code],
        "offset_trimmed_abs_mv": 1e3 * abs(offsets[code]),
        "offset_untrimmed_mv": 1e3 * offsets[MIDDLE],
        "step_mv": 1e3 * step,
        "range_mv": 1e3 * min(offsets[TOP_CODE] - offsets[MIDDLE], offsets[MIDDLE] - offsets[0]),
    }


FIGURES = ("code", "offset_trimmed_mv", "offset_trimmed_abs_mv", "offset_untrimmed_mv", "step_mv", "range_mv")


def check_figures(figures):
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")


class Session:
    """One ngspice process in pipe mode, fed a command at a time; every answer is checked for errors."""

    def __init__(self, deck, folder, log):
        self.log = log
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def run(self, *commands):
        self.count += 1
        marker = f"trim_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError("ngspice quit, see trim.log") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                raise MeasureError("ngspice quit, see trim.log")
            if line.strip().endswith(marker) and not line.strip().startswith("ngspice"):
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        self.log.flush()
        if FAILED.search(text):
            raise MeasureError(f"ngspice failed on {'; '.join(commands)}, see trim.log")
        return text

    def values(self, names, *commands):
        text = self.run(*commands, *(f"print {name}" for name in names))
        values = parse_values(text)
        missing = [name for name in names if name not in values or not math.isfinite(values[name])]
        if missing:
            raise MeasureError(f"no value for {', '.join(missing)} after {'; '.join(commands)}")
        return [values[name] for name in names]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        return self.process.wait()


class Bench:
    """The trim DAC inside the lane's blocks, one sample of mismatch."""

    def __init__(self, session):
        self.session = session
        self.code = None
        self.setting = None

    def settle(self, code, temp, vdd):
        """Apply a code, temperature and supply. alterparam needs a reset, and a reset
        restores the deck's temperature, so the option follows it."""
        if (code, temp, vdd) != self.setting:
            levels = bits_of(code)
            self.session.run(*(f"alterparam trim{bit} = {level}" for bit, level in zip(range(BITS - 1, -1, -1), levels)),
                             f"alterparam vdd = {vdd}", "reset", f"option temp = {temp}")
            self.setting = (code, temp, vdd)

    def output(self, offset=0.0):
        """Stage 1's differential output in V at an input offset in V."""
        return self.session.values(["s1"], f"alter vinp dc = {offset / 2:.9g}", f"alter vinn dc = {-offset / 2:.9g}",
                                   "op", "let s1 = v(s1p) - v(s1n)")[0]

    def gain(self):
        real, imaginary = self.session.values(
            ["gain_real", "gain_imag"], "alter vinp dc = 0", "alter vinn dc = 0",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            "let gain_real = real(v(s1p) - v(s1n))", "let gain_imag = imag(v(s1p) - v(s1n))")
        if abs(imaginary) > QUADRATURE * abs(real):
            raise MeasureError(f"stage 1's gain at {FREQUENCY:g} Hz is not flat ({real:g} {imaginary:+g}j)")
        return real

    def offset(self, code, temp, vdd):
        """Input offset in V, with the linear estimate from the gain and the gain."""
        self.settle(code, temp, vdd)
        first = self.output()
        gain = self.gain()
        return null_input(self.output, first, gain), -first / gain, gain


def block_includes(netlist):
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.MULTILINE | re.IGNORECASE)}
    return "\n".join(f".include {ROOT / path}" for name, path in BLOCKS.items() if name not in defined)


def write_deck(folder):
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    netlist = Path(netlist_path).read_text()
    for name, path in BLOCKS.items():
        if not (ROOT / path).is_file() and not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.MULTILINE | re.I):
            raise MeasureError(f"{path} is missing")
    frontend = (ROOT / "benches/frontend.inc").read_text().replace("$ROOT", str(ROOT))
    levels = bits_of(MIDDLE)
    names = [f"trim{bit}" for bit in range(BITS - 1, -1, -1)]
    deck = folder / "trim.sp"
    deck.write_text(DECK.format(
        corner=os.environ.get("SIGNOFF_CORNER", ""), header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path,
        blocks=block_includes(netlist), frontend=frontend,
        bit_params=" ".join(f"{name}={level}" for name, level in zip(names, levels)),
        bit_sources="\n".join(f"v{name} {name} 0 {{{name}*vdd}}" for name in names),
        bit_nets=" ".join(names), **{name: f"{current:g}" for name, current in BIAS.items()}))
    return deck


def main(arguments=None):
    parser = argparse.ArgumentParser(description="offset trim search of one corner and sample")
    parser.add_argument("--block", action="append", default=[], metavar="NAME=PATH",
                        help="take a block from another file, such as a stand-in")
    options = parser.parse_args(arguments)
    for entry in options.block:
        name, _, path = entry.partition("=")
        if name not in BLOCKS or not path:
            raise MeasureError(f"--block {entry}: expected one of {', '.join(BLOCKS)}=PATH")
        BLOCKS[name] = path

    folder = Path(os.environ["SIGNOFF_DIR"])
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder)
    start = time.monotonic()
    with open(folder / "trim.log", "w") as log:
        session = Session(deck, folder, log)
        try:
            bench = Bench(session)

            def trial(code):
                bench.settle(code, TRIM_TEMP, TRIM_VDD)
                return bench.output()

            code, measured = search(trial)
            for searched, value in sorted(measured.items()):
                print(f"search: code {searched:2d} stage 1 {1e3 * value:+9.4f} mV")

            offsets, figures = {}, {}
            for each in sorted({code, MIDDLE, 0, TOP_CODE}, key=lambda each: each != code):
                offsets[each], linear, gain = bench.offset(each, temp, vdd)
                if each == code:
                    figures["gain_s1"] = gain
                    figures["offset_linear_mv"] = 1e3 * linear

            # the same measures where the code was found, which tell drift from the step's tracking
            for each, name in ((code, "offset_at_search_mv"), (MIDDLE, "offset_untrimmed_at_search_mv")):
                figures[name] = 1e3 * bench.offset(each, TRIM_TEMP, TRIM_VDD)[0]

            bench.settle(code, TRIM_TEMP, TRIM_VDD)
            repeat = bench.output() - measured[code]
        finally:
            status = session.close()
    if status != 0:
        raise MeasureError(f"ngspice ended with status {status}, see trim.log")
    if abs(repeat) > REPEAT_TOLERANCE:
        raise MeasureError(f"stage 1's output at code {code} moved by {1e6 * repeat:g} uV between two identical settings")
    figures["repeat_uv"] = 1e6 * repeat
    figures.update(offset_figures(offsets, code))
    check_figures(figures)
    print(f"{len(measured)} search points and {session.count} ngspice exchanges in {time.monotonic() - start:.1f} s")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim: {error}")
