"""Model bench measurements"""
import math
import re

import numpy as np

from measure import MeasureError, wave
from measure.raw import vector

# tank and calibration, from the coil model and the architecture
L_TANK = 0.930e-9
F_TARGET = 5.5e9
VT_MID = 0.75

# tuning points of the model's varactor table, 0.2 to 1.3 V
VTUNE_TABLE = [round(0.2 + 0.1 * index, 1) for index in range(12)]

# codes of the tank transients, and the tuning ends of the checked codes
FIT_CODES = (4, 7, 12)
CHECK_CODES = (0, 8, 15)
END_VTUNE = (VTUNE_TABLE[0], VTUNE_TABLE[-1])

# codes whose tuning ends set the bands' tuning gain, one with bit 3 off and two with it on
GAIN_CODES = (4, 10, 13)

# steady windows of the tank transients at mid tuning and at the tuning ends
STEADY = (10e-9, 16e-9)
STEADY_END = (6e-9, 10e-9)

# noise runs
OFFSET = 1e6
TANK_CELLS = ("xcoil", "xbank", "xvar")


def fundamental(t, x, frequency, start):
    """Complex amplitude of a signal's fundamental over the whole cycles from start to its end."""
    t = np.real(np.asarray(t))
    x = np.real(np.asarray(x))
    if t.size != x.size or t.size < 2 or frequency <= 0:
        raise MeasureError("need a waveform and a positive frequency")
    cycles = int(math.floor((t[-1] - start) * frequency + 1e-9))
    if cycles < 2:
        raise MeasureError("the run holds fewer than two whole cycles after its start")
    first = t[-1] - cycles / frequency
    grid = np.linspace(first, t[-1], cycles * 256, endpoint=False)
    samples = np.interp(grid, t, x)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def large_signal_capacitance(t, voltage, current, frequency, start):
    """Capacitance and Q that a sine drive sees at its fundamental, from current into the part."""
    v1 = fundamental(t, voltage, frequency, start)
    if abs(v1) <= 0:
        raise MeasureError("the drive has no fundamental")
    admittance = fundamental(t, current, frequency, start) / v1
    if admittance.imag <= 0 or admittance.real <= 0:
        raise MeasureError("the part does not look like a lossy capacitor")
    return admittance.imag / (2 * np.pi * frequency), admittance.imag / admittance.real


def tank_resonance(frequency, impedance):
    """Peak frequency, parallel resistance and half-power Q of a tank's impedance sweep."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if frequency.size != magnitude.size or frequency.size < 5:
        raise MeasureError("need an impedance sweep of five points at least")
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == frequency.size - 1:
        raise MeasureError("the impedance peak lies at the sweep's edge")
    half = magnitude[peak] / math.sqrt(2.0)
    below = np.nonzero(magnitude[:peak] < half)[0]
    above = np.nonzero(magnitude[peak:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both half-power points")
    i = below[-1]
    low = np.interp(half, [magnitude[i], magnitude[i + 1]], [frequency[i], frequency[i + 1]])
    j = peak + above[0]
    high = np.interp(half, [magnitude[j], magnitude[j - 1]], [frequency[j], frequency[j - 1]])
    return float(frequency[peak]), float(magnitude[peak]), float(frequency[peak] / (high - low))


def flicker_corner(frequency, density, offset=OFFSET):
    """Frequency below which the noise power exceeds twice its level at the offset.

    The level at the offset stands for the white floor that the Leeson estimate uses there. The
    corner is interpolated on logarithmic axes, and a spectrum that stays within twice the floor
    down to its lowest point has a corner below that point, which is returned.
    """
    frequency = np.real(np.asarray(frequency, dtype=complex))
    power = np.abs(np.asarray(density, dtype=complex)) ** 2
    if frequency.size != power.size or frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("need a rising frequency sweep of three points at least")
    if not frequency[0] < offset <= frequency[-1]:
        raise MeasureError("the sweep does not reach below the offset")
    floor = float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(power))))
    ratio = power / floor
    below = np.nonzero((frequency < offset) & (ratio >= 2.0))[0]
    if below.size == 0:
        return float(frequency[0])
    i = below[-1]
    if i + 1 >= frequency.size:
        raise MeasureError("the spectrum stays above twice its floor up to the offset")
    return float(np.exp(np.interp(np.log(2.0), [np.log(ratio[i + 1]), np.log(ratio[i])],
                                  [np.log(frequency[i + 1]), np.log(frequency[i])])))


def device_totals(plot):
    """Each noise source's total output density, without the parts that it also lists."""
    keys = [key for key in plot if key.startswith("onoise_") and key != "onoise_spectrum"]
    if not keys:
        raise MeasureError("the noise run holds no device shares; give it a points-per-summary")
    names = set(keys)
    parts = set()
    for key in keys:
        stem = key
        while "_" in stem[len("onoise_"):]:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                parts.add(key)
                break
    return {key: np.abs(np.asarray(plot[key])) ** 2 for key in keys if key not in parts}


def noise_factor(plot, frequency, top="x1", cells=TANK_CELLS):
    """Whole tank noise power against that of the tank's own loss, at the nearest swept point."""
    if "onoise_spectrum" not in plot:
        raise MeasureError("the noise run holds no output spectrum")
    swept = np.real(np.asarray(plot["frequency"], dtype=complex))
    index = int(np.argmin(np.abs(swept - frequency)))
    totals = device_totals(plot)
    pattern = re.compile(rf"^onoise_\w+\.{re.escape(top)}\.({'|'.join(cells)})\.")
    own = sum(values[index] for key, values in totals.items() if pattern.match(key))
    if not own > 0:
        raise MeasureError("the tank's own parts made no noise")
    whole = float(np.abs(plot["onoise_spectrum"][index]) ** 2)
    if whole < own * (1 - 1e-6):
        raise MeasureError("the whole noise is less than the tank's own share")
    return whole / own


def fit_tank(measured, cbank, cvar_mid):
    """Effective inductance, fixed capacitance and the divider's share, from the fitted codes.

    1 / (2 pi f)^2 = L (Cfix + Cbank + Cdiv + Cvar) is linear in the bank's capacitance. The two
    codes with bit 3 off give L from the slope and Cfix from the intercept, and the code with bit
    3 on gives Cdiv, the tank capacitance that bit 3 adds through the core's divider. cvar_mid is
    the varactor's capacitance at mid tuning, one value for every code or a list of 16.
    """
    if np.ndim(cvar_mid) == 0:
        cvar_mid = [float(cvar_mid)] * 16
    if len(cvar_mid) != 16 or len(cbank) != 16:
        raise MeasureError("the bank and varactor tables need 16 codes")
    points = []
    for code in FIT_CODES:
        if code not in measured or not measured[code] > 0:
            raise MeasureError(f"no frequency for fit code {code}")
        points.append((cbank[code] + cvar_mid[code], 1.0 / (2 * math.pi * measured[code]) ** 2))
    (c_low, y_low), (c_high, y_high), (c_div, y_div) = points
    if not c_high > c_low:
        raise MeasureError("the fitted codes' bank capacitances must differ")
    inductance = (y_high - y_low) / (c_high - c_low)
    if not inductance > 0:
        raise MeasureError("the fitted codes give no positive inductance")
    cfix = y_low / inductance - c_low
    if not cfix > 0:
        raise MeasureError("the fit leaves no positive fixed capacitance")
    cdiv = y_div / inductance - cfix - c_div
    if not cdiv > 0:
        raise MeasureError("the fit gives bit 3 no capacitance through the divider")
    return float(inductance), float(cfix), float(cdiv)


def table_at(amplitudes, tables, amplitude):
    """Varactor table at a tank amplitude, linear between the tables taken at other amplitudes.

    Outside the amplitudes given, the nearest table holds.
    """
    if len(amplitudes) != len(tables) or not tables:
        raise MeasureError("need one varactor table for each amplitude")
    if len(set(amplitudes)) != len(amplitudes):
        raise MeasureError("two varactor tables share one amplitude")
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes, dtype=float)[order]
    tables = np.asarray(tables, dtype=float)[order]
    if tables.shape[1] != len(VTUNE_TABLE):
        raise MeasureError(f"a varactor table needs {len(VTUNE_TABLE)} points")
    return [float(np.interp(amplitude, amplitudes, tables[:, point]))
            for point in range(tables.shape[1])]


def table_middle(table):
    """A varactor table's capacitance at mid tuning."""
    return float(np.interp(VT_MID, VTUNE_TABLE, table))


def band_tuning(table, reference):
    """A band's tuning gain against the reference table, and its shift at mid tuning.

    The gain is the band's capacitance swing over the tuning range against the reference's, and
    the shift is the band's mid-tuning capacitance less the reference's. The varactor's
    capacitance rises with vtune.
    """
    swing = table[-1] - table[0]
    reference_swing = reference[-1] - reference[0]
    if not reference_swing > 0 or not swing > 0:
        raise MeasureError("a varactor table must rise from the low to the high tuning end")
    return swing / reference_swing, table_middle(table) - table_middle(reference)


def steady_window(vtune):
    """The steady window of a tank transient at a tuning voltage."""
    return STEADY if abs(vtune - VT_MID) < 1e-9 else STEADY_END


def end_gain(low, high, inductance, reference):
    """Tuning gain that puts a band's model ends on the transistors' frequencies.

    low and high are the transistors' frequencies at the low and high tuning ends. The gain is the
    tank capacitance swing that they need with the model's inductance, against the reference
    table's swing.
    """
    if not low > high > 0 or not inductance > 0:
        raise MeasureError("a band's frequency must fall from the low to the high tuning end")
    needed = 1.0 / ((2 * math.pi * high) ** 2 * inductance) \
        - 1.0 / ((2 * math.pi * low) ** 2 * inductance)
    swing = reference[-1] - reference[0]
    if not swing > 0:
        raise MeasureError("a varactor table must rise from the low to the high tuning end")
    return needed / swing


def band_gains(table_gains, ratios):
    """Every band's tuning gain, from the table gains and the ratios measured at a few codes.

    ratios maps a gain code to its measured gain over its table gain. Codes with bit 3 off and on
    each take their own group's ratios, constant with one code and on the line through two or
    more otherwise, extended past the group's outer codes.
    """
    if len(table_gains) != 16:
        raise MeasureError("the table gains need 16 codes")
    gains = []
    for code in range(16):
        group = sorted(c for c in ratios if (c >= 8) == (code >= 8))
        if not group:
            raise MeasureError(f"no gain code shares bit 3 with code {code}")
        if len(group) == 1:
            ratio = ratios[group[0]]
        else:
            slope, offset = np.polyfit(group, [ratios[c] for c in group], 1)
            ratio = slope * code + offset
        gains.append(table_gains[code] * ratio)
    return gains


def tuning_ranges(frequency, measured):
    """Largest distance of the model's tuning range from the transistors', in %, and its code.

    measured maps (code, vtune) at both tuning ends to the transistors' frequency, and
    frequency(code, vtune) gives the model's. A band's range is its frequency at the low tuning
    end less that at the high end.
    """
    low, high = END_VTUNE
    codes = sorted({code for code, _vtune in measured})
    if not codes:
        raise MeasureError("no transistor run at the tuning ends")
    distances = {}
    for code in codes:
        if (code, low) not in measured or (code, high) not in measured:
            raise MeasureError(f"code {code} lacks a transistor run at a tuning end")
        actual = measured[(code, low)] - measured[(code, high)]
        if not actual > 0:
            raise MeasureError(f"code {code}: the transistors' frequency does not fall with vtune")
        predicted = frequency(code, low) - frequency(code, high)
        distances[code] = 100.0 * abs(predicted / actual - 1.0)
    code = max(distances, key=distances.get)
    return distances[code], code


def with_divider(cbank, cdiv):
    """The tank capacitance of every code: the bank's own, and the divider's share with bit 3."""
    if len(cbank) != 16:
        raise MeasureError("the bank table needs 16 codes")
    return [value + (cdiv if code >= 8 else 0.0) for code, value in enumerate(cbank)]


def overlaps(frequency):
    """Least overlap of adjacent bands in % of a step, and the code below it.

    frequency(code, vtune) gives the band frequency. Code k + 1 lies below code k, so the pair
    overlaps by f(k + 1, lowest vtune) - f(k, highest vtune), taken against the step between the
    two codes at mid tuning.
    """
    worst = None
    low, high = VTUNE_TABLE[0], VTUNE_TABLE[-1]
    for code in range(15):
        step = frequency(code, VT_MID) - frequency(code + 1, VT_MID)
        if step <= 0:
            raise MeasureError(f"code {code + 1} does not lie below code {code}")
        share = 100.0 * (frequency(code + 1, low) - frequency(code, high)) / step
        if worst is None or share < worst[0]:
            worst = (share, code)
    return worst


def agreement(model, measured):
    """Largest distance of the model from the transistors, in %, and its code."""
    if set(model) != set(measured) or not model:
        raise MeasureError("the model and the transistors must cover the same codes")
    distances = {code: 100.0 * abs(model[code] / measured[code] - 1.0) for code in measured}
    code = max(distances, key=distances.get)
    return distances[code], code


def power_sum_dbc(*levels):
    """Sum of uncorrelated noise terms given in dBc/Hz."""
    if not levels:
        raise MeasureError("nothing to sum")
    return 10.0 * math.log10(sum(10.0 ** (level / 10.0) for level in levels))


def last_crossing(t, v, before):
    """Time of the last zero crossing of v, either way, before a time."""
    t = np.real(np.asarray(t, dtype=complex))
    v = np.real(np.asarray(v, dtype=complex))
    times = np.concatenate([wave.crossings(t, v, rising=True), wave.crossings(t, v, rising=False)])
    earlier = times[times < before]
    if earlier.size == 0:
        raise MeasureError("no crossing before the edge")
    return float(earlier.max())


def chain_delay(t, stages, start):
    """Mean delay from a crossing of the first signal to the rising edge it makes at the last.

    stages runs from the tank to the divided output, each a zero-centred signal that the one
    before it clocks. Each step back takes the last crossing of the stage before, which holds
    while every stage's delay is under half of its clock's period.
    """
    if len(stages) < 2:
        raise MeasureError("a chain needs two stages")
    edges = wave.crossings(np.real(t), np.real(stages[-1]), rising=True)
    edges = edges[edges > start]
    if edges.size == 0:
        raise MeasureError("the divided output has no rising edge in the steady part")
    delays = []
    for edge in edges:
        when = edge
        for signal in reversed(stages[:-1]):
            when = last_crossing(t, signal, when)
        delays.append(edge - when)
    return float(np.mean(delays))


def output_swing(plot, start, stop):
    """Differential swing at lo_p and lo_n, the prescaler's input, as the band bench takes it.

    The swing is the mean peak-to-peak of the whole cycles from start to stop.
    """
    t = np.real(plot["time"])
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the transient does not cover its steady window")
    diff = np.real(vector(plot, "lo_p")) - np.real(vector(plot, "lo_n"))
    return float(wave.swing_pp(t[inside], diff[inside], start))


def tank_run(plot, start, stop):
    """Frequency, differential peak amplitude and mean DC level of a tank transient."""
    t = np.real(plot["time"])
    tp = np.real(vector(plot, "x1.tp"))
    tn = np.real(vector(plot, "x1.tn"))
    diff = tp - tn
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the transient does not cover its steady window")
    frequency = wave.frequency(t, diff, start=start, stop=stop)
    amplitude = 0.5 * (diff[inside].max() - diff[inside].min())
    level = wave.mean_between(t, 0.5 * (tp + tn), start, stop)
    return frequency, amplitude, level
