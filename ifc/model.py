"""Model of the IF channel: the biquad, the master's law, the passives and the BER estimate."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize, stats

from ifc import measure, trim

# unit counts of the loop transconductors
UNITS = {"gm1": 5, "gm2": 5, "gm3": 1, "gm5": 1, "master": 5}
REFERENCE_TEMP = 27.0


# res_high_po: body R = sheet * L / W, and both heads together add head / W
def resistance(length, width, sheet, head):
    return (sheet * length + head) / width


def fit_resistor(lengths, width, resistances):
    """Sheet (ohm/sq) and head (ohm um) from devices of one width."""
    lengths = np.asarray(lengths, dtype=float)
    if len(set(lengths.tolist())) < 2:
        raise ValueError("a sheet and head fit needs two lengths")
    slope, intercept = np.polyfit(lengths, np.asarray(resistances, dtype=float) * width, 1)
    return float(slope), float(intercept)


def temperature_terms(temps, sheets):
    """tc1 and tc2 of the sheet about 27 C, fitted to three or more temperatures."""
    temps = np.asarray(temps, dtype=float) - REFERENCE_TEMP
    sheets = np.asarray(sheets, dtype=float)
    if len(temps) < 3:
        raise ValueError("tc1 and tc2 need three temperatures")
    tc2, tc1, base = np.polyfit(temps, sheets, 2)
    return float(base), float(tc1 / base), float(tc2 / base)


def sheet_at(sheet27, tc1, tc2, temp):
    dt = temp - REFERENCE_TEMP
    return sheet27 * (1 + tc1 * dt + tc2 * dt * dt)


# cap_mim_m3_1: area term per um2 and fringe term per um of perimeter
def mim(width, length, area, fringe):
    return area * width * length + fringe * 2 * (width + length)


def fit_mim(sizes, capacitances):
    """Area (F/um2) and fringe (F/um) from square or rectangular units."""
    rows = np.array([[w * l, 2 * (w + l)] for w, l in sizes], dtype=float)
    if np.linalg.matrix_rank(rows) < 2:
        raise ValueError("an area and fringe fit needs two shapes")
    (area, fringe), *_ = np.linalg.lstsq(rows, np.asarray(capacitances, dtype=float), rcond=None)
    return float(area), float(fringe)


# master: five units balance the injected current against the tap voltage,
# 5 g V_R / 2 = I_inj, and V_R / 2 = I_string R_tap, so g = k_inj / (5 R_tap)
def master_unit_gm(k_inj, r_tap):
    return k_inj / (UNITS["master"] * r_tap)


@dataclass(frozen=True)
class Biquad:
    """Half-circuit biquad: B is the output, A the internal node.

    gm is one unit's transconductance and tau its excess delay, so a group of
    n units is n gm exp(-s tau). go_a and go_b are the conductances on A and B,
    ca and cb their capacitance with B or A held, cx the capacitance from A to B
    and cin the feedthrough from the input to B.
    """

    gm: float
    tau: float
    go_a: float
    go_b: float
    ca: float
    cb: float
    cx: float = 0.0
    cin: float = 0.0
    counts: tuple = (UNITS["gm1"], UNITS["gm2"], UNITS["gm3"], UNITS["gm5"])

    def scaled(self, gm_factor=1.0, c_factor=1.0):
        return replace(self, gm=self.gm * gm_factor, go_a=self.go_a * gm_factor,
                       go_b=self.go_b * gm_factor, ca=self.ca * c_factor, cb=self.cb * c_factor,
                       cx=self.cx * c_factor)


def admittances(b, freq):
    """Nodal matrix of A and B and the input column, current leaving each node."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    unit = b.gm * np.exp(-s * b.tau)
    gm1, gm2, gm3, gm5 = b.counts
    y_aa = s * b.ca + b.go_a
    y_ab = gm1 * unit - s * b.cx
    y_ba = -gm2 * unit - s * b.cx
    y_bb = s * b.cb + b.go_b + gm3 * unit
    y_bv = -gm5 * unit - s * b.cin
    return y_aa, y_ab, y_ba, y_bb, y_bv


def response(b, freq):
    """v_B / v_in with no current into A or B from outside."""
    y_aa, y_ab, y_ba, y_bb, y_bv = admittances(b, freq)
    return -y_bv * y_aa / (y_aa * y_bb - y_ab * y_ba)


def ideal(b):
    """f0, Q and centre gain of the lossless, delay-free biquad."""
    gm1, gm2, gm3, gm5 = (count * b.gm for count in b.counts)
    w0 = math.sqrt(gm1 * gm2 / (b.ca * b.cb))
    return {"f0_hz": w0 / (2 * math.pi), "q": w0 * b.cb / gm3, "gain": gm5 / gm3}


def figures(b, lowest=7e6, highest=50e6, points=2000):
    freq = np.geomspace(lowest, highest, points)
    return measure.bandpass(freq, response(b, freq))


def from_admittances(freq, y_aa, y_ab, y_ba, y_bb, y_bv):
    """Biquad parameters from a nodal matrix measured at one frequency.

    The unit's gm and delay come from the Gm2 group, whose current into B is
    free of A's own load; the coupling from A to B is the part of y_ab and y_ba
    that is common to both, as a capacitor is.
    """
    w = 2 * math.pi * freq
    # y_ab = 5 u - jw cx, y_ba = -5 u - jw cx
    unit = (y_ab - y_ba) / (UNITS["gm1"] + UNITS["gm2"])
    cx = -((y_ab + y_ba) / 2).imag / w
    gm = abs(unit)
    tau = -np.angle(unit) / w
    rest_b = y_bb - UNITS["gm3"] * unit
    cin = -(y_bv + UNITS["gm5"] * unit).imag / w
    return Biquad(gm=float(gm), tau=float(tau), go_a=float(y_aa.real), go_b=float(rest_b.real),
                  ca=float(y_aa.imag / w), cb=float(rest_b.imag / w), cx=float(cx), cin=float(cin))


# Groups whose outputs and inputs sit on A and B, as the design intends
OUTPUTS = {"a": ("gm1",), "b": ("gm2", "gm3", "gm5")}
INPUTS = {"a": ("gm2",), "b": ("gm1", "gm3")}


def from_laws(unit, fixed_a, fixed_b, cx=0.0):
    """Biquad from one unit's block figures and the fixed part of each node.

    unit holds g (the unit's slope at zero input), tau, g_out, c_out and c_in,
    all per unit and half circuit. fixed_a and fixed_b hold c (MIM, wiring and
    other gates) and g (other conductance) on A and B.
    """
    for name in ("g", "tau", "g_out", "c_out", "c_in"):
        value = unit.get(name)
        if value is None or not math.isfinite(value):
            raise ValueError(f"the unit block gave no {name}")
    if unit["g"] <= 0:
        raise ValueError("the unit's g is not positive")
    nodes = {}
    for node, fixed in (("a", fixed_a), ("b", fixed_b)):
        if not all(math.isfinite(fixed.get(k, math.nan)) for k in ("c", "g")):
            raise ValueError(f"node {node.upper()} lacks its fixed capacitance or conductance")
        outputs = sum(UNITS[k] for k in OUTPUTS[node])
        inputs = sum(UNITS[k] for k in INPUTS[node])
        nodes[node] = (fixed["c"] + outputs * unit["c_out"] + inputs * unit["c_in"],
                       fixed["g"] + outputs * unit["g_out"])
    return Biquad(gm=unit["g"], tau=unit["tau"], go_a=nodes["a"][1], go_b=nodes["b"][1],
                  ca=nodes["a"][0], cb=nodes["b"][0], cx=cx)


def error_pct(model_hz, channel_hz):
    return abs(model_hz / channel_hz - 1) * 100


def nearest_code(f0_by_code, target_hz):
    return trim.nearest_code(f0_by_code, target_hz)


# Bit-error rate, an estimate. The detector's input is the carrier of peak
# amplitude nu plus narrowband Gaussian noise of sigma in each quadrature, so
# its envelope is Rician (Rayleigh without carrier). The slicer sets DATA
# when the envelope passes a_on, the detector input amplitude at which env
# reaches envref plus the slicer's set level. A 1 is missed when the envelope
# stays below a_on, and a 0 reads as 1 when noise alone lifts it past a_on.
def false_one_rate(a_on, sigma):
    """Rayleigh tail of the noise envelope above a_on."""
    if sigma <= 0:
        raise ValueError("the noise must be positive")
    return math.exp(-a_on * a_on / (2 * sigma * sigma))


def bit_error_rate(nu, sigma, a_on):
    if sigma <= 0:
        raise ValueError("the noise must be positive")
    missed_one = stats.rice.cdf(a_on / sigma, nu / sigma)
    return 0.5 * (float(missed_one) + false_one_rate(a_on, sigma))


def shaped_noise(freq, density, offsets, response, centre):
    """RMS of a noise density (per root hertz, at `freq`) seen by the envelope:
    each component at f counts with the detector's envelope response at
    |f - centre|, relative to its response at the lowest offset given."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    gain = np.abs(np.asarray(response))
    if freq.size < 2 or density.shape != freq.shape:
        raise ValueError("the noise spectrum needs matching frequencies and densities")
    if offsets.size < 2 or gain.shape != offsets.shape or np.any(np.diff(offsets) <= 0):
        raise ValueError("the detector's response needs rising offsets")
    if np.any(density < 0) or not np.all(np.isfinite(density)) or gain[0] <= 0:
        raise ValueError("negative or undefined noise or response")
    distance = np.abs(freq - centre)
    if distance.max() > offsets[-1]:
        raise ValueError("the detector's response does not reach the noise band's edge")
    weight = (np.interp(distance, offsets, gain) / gain[0]) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2)))


def response_edge(freq, response):
    """First frequency at which a low-pass response is 3 dB below its value at
    the lowest frequency, interpolated on a log scale."""
    freq = np.asarray(freq, dtype=float)
    level = np.abs(np.asarray(response)) / abs(response[0])
    below = np.flatnonzero(level < 1 / math.sqrt(2))
    if freq.size < 2 or below.size == 0 or below[0] == 0:
        raise ValueError("the response does not fall by 3 dB inside its sweep")
    k = below[0]
    share = (level[k - 1] - 1 / math.sqrt(2)) / (level[k - 1] - level[k])
    return float(freq[k - 1] * (freq[k] / freq[k - 1]) ** share)


def detector_amplitude(amplitudes, rises, level):
    """Detector input amplitude at which the envelope rises by `level`."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if np.any(np.diff(rises) <= 0):
        raise ValueError("the envelope does not rise with the amplitude")
    if not rises[0] <= level <= rises[-1]:
        raise ValueError(f"an envelope rise of {level * 1e3:.1f} mV is outside the measured curve")
    return float(np.interp(level, rises, amplitudes))


def amplitude_at_ber(ber_of_amplitude, target, low, high):
    """Input amplitude at which the BER estimate falls to target (log bisection)."""
    f = lambda a: math.log(ber_of_amplitude(a)) - math.log(target)
    if f(low) < 0 or f(high) > 0:
        raise ValueError("the target BER is not bracketed")
    return float(optimize.brentq(f, low, high, xtol=1e-7))
