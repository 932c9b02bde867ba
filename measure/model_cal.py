"""VCO model equations and its calibration run"""
import math
import os
from dataclasses import dataclass

import numpy as np

from measure import MeasureError, wave
from measure.raw import read_raw, vector

# model parameters in the order of model/vco.va, with its defaults
BANK = [f"cb{code}" for code in range(16)]
VARACTOR = [f"cv{point}" for point in range(12)]
GAIN = [f"kv{code}" for code in range(16)]
PARAMETERS = (["l", "cfix"] + BANK + VARACTOR + GAIN
              + ["ndiv", "tpd", "rout", "fm", "amp", "rp", "ql", "nf", "fc"])

DEFAULTS = {"l": 0.905e-9, "cfix": 0.55e-12}
DEFAULTS.update({f"cb{code}": float(f"{171.0 + 31.9 * code:.1f}e-15") for code in range(16)})
DEFAULTS.update(zip(VARACTOR, [96.0e-15, 94.0e-15, 90.0e-15, 84.0e-15, 76.0e-15, 67.0e-15,
                               58.0e-15, 50.0e-15, 45.0e-15, 41.0e-15, 38.5e-15, 37.0e-15]))
DEFAULTS.update({name: 1.0 for name in GAIN})
DEFAULTS.update({"ndiv": 16, "tpd": 250e-12, "rout": 200.0, "fm": 1e6, "amp": 0.6,
                 "rp": 250.0, "ql": 7.5, "nf": 10.0, "fc": 100e3})

# varactor table, as in the model, with 0.75 V halfway between cv5 and cv6
VT_FIRST = 0.2
VT_STEP = 0.1

F_TARGET = 5.50e9
BOLTZMANN = 1.3806503e-23
TEMPLATE = os.path.join("benches", "model_cal.sp")
WRAPPER = os.path.join("circuits", "band_cal.sp")
RAW_NAME = "model_cal.raw"


def check_parameters(params):
    """A full parameter set with finite values, or MeasureError."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise MeasureError(f"model parameters missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"model parameter {name} = {value!r} is not a finite number")


def varactor_capacitance(params, vtune):
    """Varactor capacitance, linear between the table's points and flat outside them."""
    u = (vtune - VT_FIRST) / VT_STEP
    u = min(max(u, 0.0), float(len(VARACTOR) - 1))
    point = min(math.floor(u), len(VARACTOR) - 2)
    low = params[f"cv{point}"]
    high = params[f"cv{point + 1}"]
    return low + (u - point) * (high - low)


def frequency(params, code, vtune):
    """Oscillator frequency in Hz at a band code and tuning voltage, as model/vco.va has it."""
    check_parameters(params)
    if code not in range(16):
        raise MeasureError(f"band code {code} is outside 0 to 15")
    middle = 0.5 * (params["cv5"] + params["cv6"])
    swing = params[f"kv{code}"] * (varactor_capacitance(params, vtune) - middle)
    total = params["cfix"] + params[f"cb{code}"] + middle + swing
    return 1.0 / (2.0 * math.pi * math.sqrt(params["l"] * total))


def leeson_dbc(params, freq, temp_k):
    """Leeson estimate in dBc/Hz at the offset fm, as model/vco.va has it."""
    check_parameters(params)
    if not math.isfinite(freq) or freq <= 0 or not math.isfinite(temp_k) or temp_k <= 0:
        raise MeasureError(f"Leeson needs a positive frequency and temperature, not {freq}, {temp_k}")
    power = params["amp"] ** 2 / (2.0 * params["rp"])
    fm = params["fm"]
    density = (2.0 * params["nf"] * BOLTZMANN * temp_k / power
               * (1.0 + (freq / (2.0 * params["ql"] * fm)) ** 2) * (1.0 + params["fc"] / fm))
    return 10.0 * math.log10(density)


def leeson_terms(params, freq, temp_k, offset):
    """The Leeson estimate's white and flicker terms in dBc/Hz at an offset.

    The white term is the estimate without the flicker corner, and the flicker term is that times
    fc over the offset, so that their power sum is the estimate at that offset.
    """
    if not math.isfinite(offset) or offset <= 0:
        raise MeasureError(f"the offset {offset!r} is not a positive number")
    white = leeson_dbc(dict(params, fm=offset, fc=0.0), freq, temp_k)
    if params["fc"] <= 0:
        return white, float("-inf")
    return white, white + 10.0 * math.log10(params["fc"] / offset)


def error_pct(freq, target=F_TARGET):
    """Distance of a frequency from the target, in % of the target."""
    if not math.isfinite(freq) or freq <= 0:
        raise MeasureError(f"frequency {freq!r} is not a positive number")
    return abs(freq - target) / target * 100.0


# run folder

def param_lines(params):
    """The .param lines of model_params.inc."""
    check_parameters(params)
    lines = ["* VCO model parameters"]
    lines += [f".param {name} = {params[name]!r}" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def fill_deck(template_text, header, netlist, root):
    """The template with its placeholder lines replaced and the project's root filled in."""
    lines = template_text.splitlines()
    if len(lines) < 3 or not all(line.lower().startswith(".include ") for line in lines[1:3]):
        raise MeasureError("the deck's second and third lines must be .include placeholders")
    lines[1] = f".include {header}"
    lines[2] = f".include {netlist}"
    return "\n".join(lines).replace("$ROOT", root) + "\n"


def prepare_run(folder, header, netlist, params, root):
    """Write the deck, model_params.inc and the logic's wrapper into a run folder.

    header and netlist are the files that the deck's two placeholder lines name.
    """
    os.makedirs(folder, exist_ok=True)
    root = os.path.abspath(root)
    try:
        template = open(os.path.join(root, TEMPLATE)).read()
        wrapper = open(os.path.join(root, WRAPPER)).read()
    except OSError as error:
        raise MeasureError(f"cannot read the deck or the wrapper: {error}") from error
    deck = os.path.join(folder, "model_cal.sp")
    with open(deck, "w") as out:
        out.write(fill_deck(template, header, netlist, root))
    with open(os.path.join(folder, "model_params.inc"), "w") as out:
        out.write(param_lines(params))
    with open(os.path.join(folder, "band_cal.sp"), "w") as out:
        out.write(wrapper.replace("$ROOT", root))
    return deck


# calibration result

@dataclass
class Calibration:
    code: int
    done: bool
    error: bool
    count: int
    freq: float
    done_time: float

    @property
    def error_pct(self):
        return error_pct(self.freq)


def read_calibration(path):
    """Final state of a calibration run from its raw file."""
    plot = read_raw(path)[0]
    t = np.asarray(plot["time"], dtype=float) if "time" in plot else None
    if t is None or t.size < 2:
        raise MeasureError(f"{path} holds no transient")
    status = {name: np.real(vector(plot, name)) for name in ("cal_busy", "cal_done", "cal_error")}
    bands = [np.real(vector(plot, f"b{bit}")) for bit in range(4)]
    counts = [np.real(vector(plot, f"c{bit}")) for bit in range(12)]
    fmon = np.real(vector(plot, "fmon"))
    vector(plot, "div_out")
    for name, values in list(status.items()) + [("fmon", fmon)]:
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: {name} holds a value that is not finite")

    # threshold from the status lines
    # cal_busy is high from reset until the search ends, so its peak is the logic's high level.
    high = float(np.max(status["cal_busy"]))
    if high < 0.5:
        raise MeasureError(f"{path}: cal_busy never rises, so the logic never ran")
    threshold = 0.5 * high
    end = t[-1]
    done = wave.level_at(t, status["cal_done"], end) > threshold
    rises = wave.crossings(t, status["cal_done"], threshold)
    done_time = float(rises[0]) if done and rises.size else float("nan")
    freq = float(fmon[-1]) * 1e9
    if freq <= 0:
        raise MeasureError(f"{path}: fmon reads {fmon[-1]!r} at the end")
    return Calibration(
        code=wave.bus_value(t, bands, end, threshold),
        done=bool(done),
        error=wave.level_at(t, status["cal_error"], end) > threshold,
        count=wave.bus_value(t, counts, end, threshold),
        freq=freq,
        done_time=done_time,
    )


def read_monitor(path, name):
    """Last value of one of the model's monitor outputs in a calibration run."""
    plot = read_raw(path)[0]
    values = np.real(vector(plot, name))
    if values.size == 0 or not np.isfinite(values[-1]):
        raise MeasureError(f"{path}: {name} holds no finite value at the end")
    return float(values[-1])


def read_params(path):
    """Model parameters from a model_params.inc that param_lines wrote."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    params = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 4 or words[0] != ".param" or words[2] != "=":
            raise MeasureError(f"{path}: cannot read {line!r}")
        try:
            params[words[1]] = float(words[3])
        except ValueError as error:
            raise MeasureError(f"{path}: {words[1]} has no number") from error
    check_parameters(params)
    return params
