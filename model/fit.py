"""Model parameters fitted to the block runs."""

import math

import numpy as np

from measure.lo import crossings
from measure.spectrum import MeasurementError

# Curve degrees, and the worst fit error allowed as a share of the curve's span: inside the input
# range of the two-tone test (two 100 mV tones) and beyond it, where the cells saturate. Beyond it
# the curve only sets the compression point. A cell with two thirds of its tail current at
# fast_cold has a knee that degree 11 misses by 1.07%, so 1% would leave such a circuit without
# any figure.
TRANSCONDUCTOR_DEGREE = 11
LOAD_DEGREE = 9
FOLLOWER_DEGREE = 7
CURVE_TOLERANCE = 2e-3
OUTER_TOLERANCE = 2e-2

# The fits weigh the two-tone range thirty times more than the rest of the sweep. Unweighted, the
# cubic term near zero moved with the degree, and the model's IM3 by up to 3 dB. The load curve
# needs it most: where the cells saturate the summed current hardly moves while the load still
# does (the fold nodes leave the replica's level), a steep end that pulls every polynomial.
TWO_TONE_PEAK = 0.25
TWO_TONE_WEIGHT = 30

# A tanh width that misses the switch pair's split by more than this share of its swing (rms) is
# no fit. A pair in strong inversion splits its current along a straighter line than a tanh, and
# the best tanh leaves about 7% rms.
WIDTH_TOLERANCE = 0.15

PAIRS = ("lo0", "lo45", "lo90")
CELLS = ("a", "b", "c")


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: empty or not finite")


# Static curves

def polynomial(x, y, degree, scale, name, inner=None):
    """Coefficients c0..cN of y = sum ck (x/scale)^k, least squares, checked against the data.

    inner marks the points of the two-tone range, which weigh more and must fit more closely."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite(name, x, y)
    if len(x) != len(y) or len(x) < 2 * (degree + 1):
        raise MeasurementError(f"{name}: {len(x)} points are too few for a curve of degree {degree}")
    if not scale > 0:
        raise MeasurementError(f"{name}: scale {scale} is not positive")
    inner = np.ones(len(x), dtype=bool) if inner is None else np.asarray(inner, dtype=bool)
    weight = np.where(inner, TWO_TONE_WEIGHT, 1.0)
    coefficients = np.polynomial.polynomial.polyfit(x / scale, y, degree, w=weight)
    error = np.abs(np.polynomial.polynomial.polyval(x / scale, coefficients) - y)
    span = np.max(y) - np.min(y)
    if not span > 0:
        raise MeasurementError(f"{name}: the curve is flat")
    for where, tolerance in ((inner, CURVE_TOLERANCE), (~inner, OUTER_TOLERANCE)):
        if np.any(where) and np.max(error[where]) > tolerance * span:
            raise MeasurementError(f"{name}: a polynomial of degree {degree} misses the curve by "
                                   f"{np.max(error[where]):.3g}, more than {tolerance:g} of its span {span:.3g}")
    return [float(value) for value in coefficients]


def transconductors(vin, currents):
    """Curves of the fold differential current of each cell over the differential input.

    currents maps a, b and c to the current into the fold node p less that into n, so a cell's
    curve rises with the input."""
    vin = np.asarray(vin, dtype=float)
    scale = float(np.max(np.abs(vin)))
    inner = np.abs(vin) <= TWO_TONE_PEAK
    parameters = {"vfs": scale}
    for cell in CELLS:
        coefficients = polynomial(vin, currents[cell], TRANSCONDUCTOR_DEGREE, scale, f"transconductor {cell}", inner)
        for order, value in enumerate(coefficients):
            parameters[f"{cell}{order}"] = value
    return parameters


def summed_current(vin, currents, at):
    """The three cells' fold differential current at each input of at, interpolated."""
    order = np.argsort(vin)
    total = sum(np.asarray(currents[cell], dtype=float) for cell in CELLS)
    if np.min(at) < vin[order[0]] or np.max(at) > vin[order[-1]]:
        raise MeasurementError("the load sweep reaches past the transconductor sweep")
    return np.interp(at, np.asarray(vin)[order], total[order])


def load_curve(vin, current, vload):
    """Static load curve: differential load voltage against the current drawn from load_p less load_n.

    The sweep holds every quad with lo_n high, so the current drawn is minus the cells' sum at
    each input vin."""
    inner = np.abs(np.asarray(vin, dtype=float)) <= TWO_TONE_PEAK
    drawn = -np.asarray(current, dtype=float)
    scale = float(np.max(np.abs(drawn)))
    coefficients = polynomial(drawn, vload, LOAD_DEGREE, scale, "load curve", inner)
    if not coefficients[1] < 0:
        raise MeasurementError("load curve: the load voltage rises with the current drawn from it")
    parameters = {"ifs": scale}
    parameters.update({f"l{order}": value for order, value in enumerate(coefficients)})
    return parameters


def follower_curve(vgate, vout):
    """Static curve of the follower pair over its differential gate voltage."""
    scale = float(np.max(np.abs(vgate)))
    coefficients = polynomial(vgate, vout, FOLLOWER_DEGREE, scale, "follower curve")
    if not coefficients[1] > 0:
        raise MeasurementError("follower curve: the output falls as the gate rises")
    parameters = {"vgfs": scale}
    parameters.update({f"f{order}": value for order, value in enumerate(coefficients)})
    return parameters


def slope_at_zero(parameters, prefix, scale):
    return parameters[f"{prefix}1"] / parameters[scale]


# Switch pairs

def switch_width(vd, vload):
    """Width w of the tanh(vd / w) that, scaled and offset, best fits the load of a swept pair, in volts.

    The sweep drives the cells with a positive input, so their p sides carry the larger current,
    and the load falls as a pair turns to its p side. The width is then positive. It is negative
    for a pair wired the other way, so the model follows the circuit either way."""
    vd = np.asarray(vd, dtype=float)
    vload = np.asarray(vload, dtype=float)
    _finite("switch sweep", vd, vload)
    if len(vd) != len(vload) or len(vd) < 8:
        raise MeasurementError("switch sweep: too few points")
    span = float(np.max(vload) - np.min(vload))
    if not span > 0:
        raise MeasurementError("switch sweep: the load does not move with the LO pair")

    def solve(width):
        basis = np.column_stack((np.tanh(vd / width), np.ones(len(vd))))
        coefficients = np.linalg.lstsq(basis, vload, rcond=None)[0]
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - vload) ** 2)))

    # golden-section search over the width
    low, high = 1e-3, float(np.max(np.abs(vd)))
    if solve(high)[1] <= solve(high * (1 - 1e-3))[1]:
        raise MeasurementError("switch sweep: the pair does not finish switching inside the sweep")
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if solve(first)[1] < solve(second)[1]:
            high = second
        else:
            low = first
    width = (low + high) / 2
    (scale, _), misfit = solve(width)
    if misfit > WIDTH_TOLERANCE * abs(scale):
        raise MeasurementError(f"switch sweep: tanh misses the load by {misfit / abs(scale):.3g} of its swing (rms)")
    return math.copysign(width, -scale)


# Frequency response

def _interpolate_log(freq, values, at):
    return float(np.interp(math.log(at), np.log(freq), values))


def pole(f1, ratio, f2):
    """Single pole that takes the magnitude at f2 to ratio times that at f1 (f1 < f2)."""
    if not ratio > 0:
        raise MeasurementError(f"response ratio {ratio} is not positive")
    if ratio >= 1:
        raise MeasurementError(f"the response does not fall from {f1:.4g} Hz to {f2:.4g} Hz, so no pole fits")
    denominator = ratio ** 2 * f2 ** 2 - f1 ** 2
    if denominator <= 0:
        raise MeasurementError(f"the response falls faster than one pole from {f1:.4g} Hz to {f2:.4g} Hz")
    return math.sqrt(denominator / (1 - ratio ** 2))


def single_pole(freq, corner):
    return 1 / np.sqrt(1 + (np.asarray(freq) / corner) ** 2)


def highpass(freq, corner):
    ratio = np.asarray(freq) / corner
    return ratio / np.sqrt(1 + ratio ** 2)


def output_response(freq, zload, zout, fif, load_slope, follower_slope):
    """Load pole, coupling corner, output pole and mid-band factor from the output path's .ac.

    zload and zout are the magnitudes of the load and output differential voltages over a
    differential current into the load nodes. The coupling corner is the -3 dB point of output
    over load below mid-band. The poles take their magnitudes from mid-band to the IF, and kmid
    sets the model's gain at the IF to the measured one (the follower's bias resistor loads the
    load above the coupling corner)."""
    freq = np.asarray(freq, dtype=float)
    zload = np.asarray(zload, dtype=float)
    zout = np.asarray(zout, dtype=float)
    _finite("output path response", freq, zload, zout)
    if len(freq) != len(zload) or len(freq) != len(zout):
        raise MeasurementError("output path response: columns of unequal length")
    if np.any(np.diff(freq) <= 0) or not freq[0] < fif < freq[-1]:
        raise MeasurementError("output path response: frequencies must rise and span the IF")
    middle = int(np.argmax(zout))
    fmid = freq[middle]
    if not freq[0] < fmid < freq[-1]:
        raise MeasurementError("output path response: no mid-band inside the sweep")

    share = zout / zload
    below = share[:middle + 1] / share[middle]
    if below[0] > 1 / math.sqrt(2):
        raise MeasurementError("output path response: the sweep does not reach below the coupling corner")
    index = int(np.nonzero(below <= 1 / math.sqrt(2))[0][-1])
    weight = (1 / math.sqrt(2) - below[index]) / (below[index + 1] - below[index])
    fcouple = math.exp(math.log(freq[index]) + weight * (math.log(freq[index + 1]) - math.log(freq[index])))

    at_if = {name: _interpolate_log(freq, values, fif) for name, values in (("zload", zload), ("zout", zout))}
    if not fmid < fif:
        raise MeasurementError(f"output path response: mid-band at {fmid:.4g} Hz is not below the IF")
    fload = pole(fmid, at_if["zload"] / zload[middle], fif)
    corrected = share / highpass(freq, fcouple)
    fout = pole(fmid, _interpolate_log(freq, corrected, fif) / corrected[middle], fif)

    model = abs(load_slope) * follower_slope * highpass(fif, fcouple) * single_pole(fif, fload) * single_pole(fif, fout)
    return {"fload": fload, "fcouple": fcouple, "fout": fout, "kmid": float(at_if["zout"] / model)}


# LO edges

def _phase(times, reference, period):
    """Mean of times folded to within half a period of reference."""
    offsets = (times - reference + period / 2) % period - period / 2
    if np.ptp(offsets) > period / 8:
        raise MeasurementError("LO crossings wander by more than an eighth of a period")
    return reference + float(np.mean(offsets))


def lo_edges(table, vdd, fif, begin):
    """Rising and falling crossing, edge time and crossing level of each LO pair after begin.

    An edge time is that of a straight ramp from -vdd to vdd with the slope of the pair's
    differential between -vdd/2 and vdd/2. Crossing times are folded into one IF period from the
    first rising crossing of lo0."""
    period = 1 / fif
    time = np.asarray(table["time"], dtype=float)
    if not time[-1] - begin > 1.5 * period:
        raise MeasurementError("the LO run holds less than 1.5 IF periods after its start")
    edges = {}
    reference = None
    for pair in PAIRS:
        plus, minus = np.asarray(table[f"{pair}_p"]), np.asarray(table[f"{pair}_n"])
        _finite(f"LO pair {pair}", plus, minus)
        differential = plus - minus
        times, senses = crossings(time, differential)
        keep = times > begin
        times, senses = times[keep], senses[keep]
        rising, falling = times[senses > 0], times[senses < 0]
        if len(rising) < 1 or len(falling) < 1:
            raise MeasurementError(f"LO pair {pair} does not switch both ways after {begin * 1e9:.3f} ns")
        if reference is None:
            reference = rising[0]

        spans = {}
        lower, lower_sense = crossings(time, differential, -vdd / 2)
        upper, upper_sense = crossings(time, differential, vdd / 2)
        for sense, name in ((1, "rise"), (-1, "fall")):
            starts = (lower if sense > 0 else upper)
            starts = starts[((lower_sense if sense > 0 else upper_sense) == sense) & (starts > begin)]
            ends = (upper if sense > 0 else lower)
            ends = ends[(upper_sense if sense > 0 else lower_sense) == sense]
            durations = []
            for start in starts:
                later = ends[ends > start]
                if len(later) and later[0] - start < period / 4:
                    durations.append(later[0] - start)
            if not durations:
                raise MeasurementError(f"LO pair {pair} has no whole {name} edge after {begin * 1e9:.3f} ns")
            spans[name] = 2 * float(np.mean(durations))

        ideal = reference + PAIRS.index(pair) * period / 8
        rise = _phase(rising, ideal, period)
        fall = _phase(falling, rise + period / 2, period)
        level = np.interp(rising, time, (plus + minus) / 2)
        edges[pair] = {"rise": rise, "fall": fall, "rise_edge": spans["rise"], "fall_edge": spans["fall"],
                       "level": float(np.mean(level))}

    # skew of each pair's mean crossing from its slot after lo0's
    first = edges[PAIRS[0]]
    for index, pair in enumerate(PAIRS):
        edge = edges[pair]
        edge["skew"] = (edge["rise"] + edge["fall"] - first["rise"] - first["fall"]) / 2 - index * period / 8
    return edges


def lo_sources(edges, vdd, fif):
    """Pulse parameters of each pair's p line (n is its complement) that give the measured edges."""
    period = 1 / fif
    sources = {}
    for pair, edge in edges.items():
        rise, fall = edge["rise_edge"], edge["fall_edge"]
        delay = (edge["rise"] - rise / 2) % period
        width = (edge["fall"] - edge["rise"]) % period - rise / 2 - fall / 2
        if not 0 < width < period - rise - fall:
            raise MeasurementError(f"LO pair {pair}: its edges leave no pulse")
        sources[pair] = {"delay": delay, "rise": rise, "fall": fall, "width": width, "period": period}
    return sources
