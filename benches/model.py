import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from budrx.measure import (MeasureError, crossing, noise_integrated, read_ac, read_wrdata, report,  # noqa: E402
                           woken)
from budrx.model import (bandwidth, bandwidth_error_pct, chain, follower_gain, letter_parameters,  # noqa: E402
                         level_db, natural_frequency, noise_fit, noise_parameters, one_pole_fit, two_pole_fit,
                         wake_tau)
from budrx.netlist import flatten, read_subcircuits  # noqa: E402

CELL = "tia"
OSDI = ROOT / "build/model/budrx.osdi"
PHOTODIODE = 300e-15
# M3 over M4 as drawn
MIRROR = 2
RATE = 1.5e9
# the lower light of the wake bench, whose 5% band is the narrowest, so that the slow nodes'
# common drift, and not the signal's own settling, sets t_settle
LIGHT = 2e-6
T_ENABLE = 2e-9
# the sequencer's shortest FC and earliest READY
T_FC = 30e-9
T_READY = 40e-9
# 20 reference bits and the phase search after the earliest READY, with a few bits to spare
T_STOP = T_ENABLE + T_READY + 18e-9
# against 10 ps, 20 ps steps leave t_settle alike (ss_hot and ff_hot) in half the CPU time
STEP = 20e-12
# the two-pole fit runs up to this multiple of the core's bandwidth
FIT_SPAN = 1.5
BUFFER_SPAN = 5e9
# the band of in_int_na
NOISE_LOW, NOISE_HIGH = 1e6, 1e9

FAILED = re.compile(r"^\s*(Error|Fatal)\b|error:|aborted|interrupted due to error|Timestep too small"
                    r"|no such (command|vector|plot)", re.MULTILINE | re.IGNORECASE)

RESISTORS = """model resistors
.include {header}
{devices}
vbulk VSS 0 0
vrf_start OUT 0 0.1
vrf_end IN 0 0
vr_start X 0 0.1
vr_end VDDA 0 0
.control
op
let rf = 0.1 / abs(i(vrf_end))
let r = 0.1 / abs(i(vr_end))
echo "rf = $&rf" > resistors.txt
echo "r = $&r" >> resistors.txt
.endc
.end
"""

CORE = """model core ac and noise
.include {header}
.include {netlist}
.include {root}/ip/bias.spice
.include {root}/ip/tia_bias.spice
.include {root}/ip/buffer.spice
{frontend}
iin 0 in dc 0 ac 1
.control
ac dec 50 1meg 20g
wrdata core_ac.txt v(xfrontend.x) v(outp)-v(outn) v(xfrontend.xtia.out)
noise v(xfrontend.x) iin dec 50 1meg 10g
setplot noise1
wrdata core_noise.txt inoise_spectrum
.endc
.end
"""

WAKE = """model core wake from power-down with 1010 light
.include {header}
.include {netlist}
.include {root}/ip/bias.spice
.include {root}/ip/tia_bias.spice
.include {root}/ip/buffer.spice
vdda_source vdda_feed 0 {{vdd}}
rdda_feed vdda_feed vdda 0.5
iref 0 iref_pin 50u
rref iref_pin 0 100Meg
ven_a en_a_source 0 pwl(0 0 {t_enable} 0 {t_enable_end} {{vdd}})
ren_a en_a_source en_a 100
vfc fc_source 0 pwl(0 0 {t_enable} 0 {t_enable_end} {{vdd}} {t_fc} {{vdd}} {t_fc_end} 0)
rfc fc_source fc 100
cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f
ilight 0 in pulse(0 {light} 0 75p 75p {width} {period})
.include {root}/ip/budrx.spice
xfrontend vdda 0 in iref_pin en_a fc outp outn bias_gate bias_cascode budrx_analog
.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(en_a)
tran {step} {stop} 0 {step}
wrdata core_wake.txt v(outp) v(outn) v(en_a)
.endc
.end
"""

MODEL = """model fitted, ac and noise
.control
pre_osdi {osdi}
.endc
{model}
nmodel in x outp outn en 0 budrx_fit
cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f
ven en 0 dc {vdd}
iin 0 in dc 0 ac 1
.control
ac dec 50 1meg 20g
wrdata model_ac.txt v(x) v(outp)-v(outn)
noise v(x) iin dec 50 1meg 10g
setplot noise1
wrdata model_noise.txt inoise_spectrum
.endc
.end
"""

MODEL_WAKE = """model fitted, wake from power-down with 1010 light
.control
pre_osdi {osdi}
.endc
{model}
nmodel in x outp outn en 0 budrx_fit
cpd in 0 300f
coutp outp 0 100f
coutn outn 0 100f
ven en_source 0 pwl(0 0 {t_enable} 0 {t_enable_end} {vdd})
ren en_source en 100
ilight 0 in pulse(0 {light} 0 75p 75p {width} {period})
.control
tran {step} {stop} 0 {step}
wrdata model_wake.txt v(outp) v(outn) v(en)
.endc
.end
"""


def run(folder, name, text):
    """Run one deck in batch mode, with its CPU time in seconds."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILED.search(result.stdout + result.stderr):
        raise MeasureError(f"{name}: ngspice failed, see {name}.log")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def resistances(folder, header, netlist):
    """RF (OUT to IN) and R (X to VDDA) of the core as the netlist draws them, at the run's corner."""
    _, subcircuits = read_subcircuits(netlist)
    devices = flatten(subcircuits, CELL)
    feedback = chain(devices, "OUT", "IN")
    load = chain(devices, "X", "VDDA")
    lines = "\n".join(device.line() for device in feedback + load)
    run(folder, "resistors", RESISTORS.format(header=header, devices=lines))
    found = {}
    for line in (folder / "resistors.txt").read_text().splitlines():
        match = re.fullmatch(r"(rf|r) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"resistors.txt: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"rf", "r"} or not all(value > 0 and math.isfinite(value) for value in found.values()):
        raise MeasureError(f"resistors.txt: expected rf and r, found {found}")
    return found["rf"], found["r"], len(feedback), len(load)


def light(rate=RATE, amplitude=LIGHT):
    return {"light": amplitude, "width": 1 / rate - 75e-12, "period": 2 / rate}


def settling(path, vdd):
    """t_settle after EN of a 1010 wake run, and the mean output level over its last 20 bits."""
    time, (outp, outn, enable) = read_wrdata(path, 3)
    t_enable = crossing(time, enable, vdd / 2)
    margin, swing, high, low = woken(time, outp - outn, t_enable, t_enable + T_READY, 1 / RATE)
    t_settle = T_READY - margin
    tail = time >= time[-1] - 20 / RATE
    level = float(np.mean((outp[tail] + outn[tail]) / 2))
    return t_settle, swing, level


def model_card(parameters):
    return ".model budrx_fit budrx " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def fit_core(folder, vdd):
    """The core's figures and the model's parameters, from the core's ac, noise and wake runs in `folder`."""
    frequency, (zt_core, output_core, follower_core) = read_ac(folder / "core_ac.txt", 3)
    noise_frequency, (noise_core,) = read_wrdata(folder / "core_noise.txt", 1)
    core_bw = bandwidth(frequency, zt_core)
    t_settle, swing, level = settling(folder / "core_wake.txt", vdd)

    gain, a1, a2 = two_pole_fit(frequency, zt_core, FIT_SPAN * core_bw)
    f0, q = natural_frequency(a1, a2)
    white, rising, flicker = noise_fit(noise_frequency, noise_core, NOISE_LOW, NOISE_HIGH)
    current_noise, flicker_current, rising_current = noise_parameters(white, rising, flicker)
    buffer_gain, buffer_pole = one_pole_fit(frequency, output_core / zt_core, BUFFER_SPAN)
    tau = wake_tau(t_settle)
    if not gain < 0:
        raise MeasureError(f"the core's transimpedance is {gain:g} Ohm, X rises with the photocurrent")
    parameters = {
        "transimpedance": -gain, "f0": f0, "q": q,
        "current_noise": current_noise, "flicker_current": flicker_current, "rising_current": rising_current,
        "buffer_gain": buffer_gain, "buffer_pole": buffer_pole, "output_level": level,
        "tau_wake": tau, "enable_level": vdd,
    }
    core = {
        "zt_dbohm": level_db(frequency, zt_core, 100e6),
        "bw": core_bw,
        "in_int": noise_integrated(noise_frequency, noise_core, 1e9),
        "t_settle": t_settle,
        "swing": swing,
        "gain": gain, "a1": a1, "a2": a2,
        "follower": follower_gain(frequency, follower_core, zt_core),
    }
    return core, parameters


def model_figures(folder, vdd, core, parameters, resistors):
    """Figures of the model's runs in `folder` against the core's fit, with RF, R and their segment counts."""
    rf, r, rf_segments, r_segments = resistors
    model_frequency, (zt_model, _) = read_ac(folder / "model_ac.txt", 2)
    model_noise_frequency, (noise_model,) = read_wrdata(folder / "model_noise.txt", 1)
    model_t_settle, _, _ = settling(folder / "model_wake.txt", vdd)
    model_bw = bandwidth(model_frequency, zt_model)

    figures = {
        "bw_error_pct": bandwidth_error_pct(model_bw, core["bw"]),
        "in_int_na": 1e9 * noise_integrated(model_noise_frequency, noise_model, 1e9),
        "zt_dbohm": level_db(model_frequency, zt_model, 100e6),
        "bw_ghz": model_bw / 1e9,
        "core_zt_dbohm": core["zt_dbohm"],
        "core_bw_ghz": core["bw"] / 1e9,
        "core_in_int_na": 1e9 * core["in_int"],
        "t_settle_ns": 1e9 * core["t_settle"],
        "tau_wake_ns": 1e9 * parameters["tau_wake"],
        "model_t_settle_ns": 1e9 * model_t_settle,
        "swing_mv": 1e3 * core["swing"],
        "transimpedance_ohm": parameters["transimpedance"],
        "f0_ghz": parameters["f0"] / 1e9,
        "q": parameters["q"],
        "current_noise_pa": 1e12 * parameters["current_noise"],
        "flicker_1mhz_pa": 1e12 * parameters["flicker_current"],
        "rising_1ghz_pa": 1e12 * parameters["rising_current"],
        "buffer_gain": parameters["buffer_gain"],
        "buffer_pole_ghz": parameters["buffer_pole"] / 1e9,
        "output_level_v": parameters["output_level"],
        "rf_ohm": rf,
        "r_ohm": r,
        "rf_segments": rf_segments,
        "r_segments": r_segments,
        "follower": core["follower"],
    }

    # the same fit read as the FVF letter's amplifier, where its one pole can reach the peaking
    try:
        letter = letter_parameters(core["gain"], core["a1"], core["a2"], rf, r, MIRROR, figures["follower"])
    except MeasureError as error:
        print(f"letter's form not mapped: {error}")
    else:
        figures.update({"a0": letter["a0"], "gm_ms": 1e3 * letter["gm"], "c1_ff": 1e15 * letter["c1"],
                        "cin_ff": 1e15 * (letter["cin_total"] - PHOTODIODE), "mirror_loop": letter["loop"]})
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing, run make build/model/budrx.osdi")
    netlist = Path(netlist_path).read_text()
    frontend = (ROOT / "benches/frontend.inc").read_text().replace("$ROOT", str(ROOT))
    decks = {"header": header, "netlist": netlist_path, "root": ROOT}
    timing = {}

    # resistors as drawn
    resistors = resistances(folder, header, netlist)

    # core ac, noise and wake, and the fit
    timing["core"] = run(folder, "core", CORE.format(frontend=frontend, **decks))
    pulses = light()
    timing["wake"] = run(folder, "core_wake", WAKE.format(
        t_enable=T_ENABLE, t_enable_end=T_ENABLE + 50e-12, t_fc=T_ENABLE + T_FC, t_fc_end=T_ENABLE + T_FC + 50e-12,
        step=STEP, stop=T_STOP, **pulses, **decks))
    core, parameters = fit_core(folder, vdd)
    card = model_card(parameters)

    # the model
    timing["model"] = run(folder, "model", MODEL.format(osdi=OSDI, model=card, vdd=vdd))
    timing["model_wake"] = run(folder, "model_wake", MODEL_WAKE.format(
        osdi=OSDI, model=card, vdd=vdd, t_enable=T_ENABLE, t_enable_end=T_ENABLE + 50e-12, step=STEP, stop=T_STOP,
        **pulses))
    figures = model_figures(folder, vdd, core, parameters, resistors)

    report(figures)
    (folder / "params.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    (folder / "budrx_fit.lib").write_text(card + "\n")
    for name, seconds in timing.items():
        print(f"cpu {name}: {seconds:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model: {error}")
