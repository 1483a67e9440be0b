"""Zinchop's continuous-time loop, solved exactly between the events of each clock period.

Every quantity is differential. The states are the input-pole midpoint vm, the first virtual
ground vx, OTA1's internal states (v1 is their output) and the second integrator's states (v2
is their output). Between events the loop is linear and time-invariant, so each stretch of a
period is one matrix product with inputs held (errors) or ramped (input signal, DAC edge):

    vm'               = ((vin - vm)/R1 - (vm - vx)/R2i) / (2 Cin)
    (C1 + Cx) vx'     = C1 v1' + (vm - vx)/R2i + (vd1 - vx)/Rd1 - (v2 + vx)/Rg
    v1                = -A1(s) (vx + e1)
    v2                = H2(s) (v1 + vd2 R2/Rd2 + n2)
    vc                = (Rb v2 - Ra vd2) / (Ra + Rb),   bit = sign(vc) at the rising edge
    vd1 = -L1 bit,    vd2 = +L2 bit,   each moving on a straight edge of its own for each direction

A1 is OTA1's loaded gain, measured in situ as -v1/vx, with the feedthrough of C1 that it shows
past its own bandwidth. H2 is the second integrator's whole transfer v2/v1, measured in situ:
OTA2's own in-situ ratio -v2/vx2 holds right-half-plane poles that no stable fit follows, and
both inputs of the second integrator reach its virtual ground through resistors alike.

The events of a period are, from the rising clock edge at the pin: the comparator decision,
the chopping edge of the one path that flips in that period (its gates swap between vx1p and
vx1n and dump their charge into vx), and the edges of the two DACs, each at its own time for
each direction of the bit. e1 holds each path's chopped offset and noise, OTA1's unchopped
offset and noise; n2 carries OTA2's noise and the second stage's resistor noise, referred to
its input, and the input noise the first stage's resistors.
"""

import functools
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from zinchop import chopping

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 208e6
PERIOD = 1 / SAMPLE_RATE
FULL_SCALE = 0.4  # V, differential peak of a full-scale sine (0.8 Vppd)
PATHS = ("a", "b", "c")

# inputs of the state-space model
VIN, VD1, VD2, E1, E2, N2 = range(6)
INPUTS = 6

# directions of the bit, as the DAC edges are measured
RISE, FALL = 0, 1
DIRECTIONS = ("rise", "fall")

# inputs of one period, q
Q_VIN = 0
Q_OLD, Q_NEW, Q_ERROR_BEFORE, Q_ERROR_AFTER, Q_ERROR2, Q_NOISE2, Q_GATES, Q_ONE = range(5, 13)
QUANTITIES = 13

FIT_LIMIT_HZ = 1e9
NEAR_LIMIT_HZ = 3e8
SECOND_STAGE_LIMITS_HZ = (3e8, 2e8, 1.5e8, 1e8)
SECOND_STAGE_ORDERS = ((0, 2), (0, 3), (1, 3))
FEEDTHROUGH_BAND_HZ = (1e9, 2.1e9)
FIT_ITERATIONS = 40
FIT_ERROR_LIMIT = 0.1
FIT_ORDERS = ((1, 2), (1, 3), (2, 3), (2, 4), (3, 4))
LOG_BOUND = 40.0
MAX_POLE = 1e3  # in units of 2 pi 100 MHz, so 100 GHz


class ModelError(Exception):
    pass


# OTA response

def feedthrough(freq, gain, capacitor, node_capacitance):
    """High-frequency limit of the in-situ ratio -v(out)/v(in), carried by the feedback capacitor.

    Past the OTA's own bandwidth the output follows the virtual ground through the feedback
    capacitor, so the ratio tends to about -1. The model's virtual ground then keeps
    node + capacitor (1 + limit) of capacitance, which must stay positive: the limit is held
    where that would fall below half the node's own capacitance.
    """
    band = (freq >= FEEDTHROUGH_BAND_HZ[0]) & (freq <= FEEDTHROUGH_BAND_HZ[1])
    if not np.any(band):
        raise ModelError("the OTA response does not reach the feedthrough band of 1 to 2 GHz")
    limit = float(np.median(gain[band].real))
    return max(limit, -1 - 0.5 * node_capacitance / capacitor)


def stable_denominator(poles):
    """Ascending coefficients of the monic-at-zero polynomial with these roots, each moved into
    the left half-plane."""
    poles = np.where(np.real(poles) > 0, -np.conj(poles), poles)
    poles = np.where(np.abs(np.real(poles)) < 1e-9, poles - 1e-6, poles)
    descending = np.real(np.poly(poles))
    return descending[::-1] / descending[-1]


def fit_response(freq, gain, through=0.0, orders=FIT_ORDERS, limit=FIT_LIMIT_HZ, direct=True):
    """See fit_once; fits are kept for the life of the process, so that the budget's runs on
    one set of parameters share them."""
    freq = np.ascontiguousarray(freq, dtype=float)
    gain = np.ascontiguousarray(gain, dtype=complex)
    fit = _fits(freq.tobytes(), gain.tobytes(), float(through), tuple(orders), float(limit), direct)
    if isinstance(fit, ModelError):
        raise ModelError(str(fit))
    return fit


@functools.lru_cache(maxsize=16)
def _fits(freq, gain, through, orders, limit, direct):
    # A refusal is kept as well, because the second integrator is tried at falling limits and
    # each refused fit costs about a second.
    try:
        return fit_once(np.frombuffer(freq), np.frombuffer(gain, dtype=complex), through, orders, limit, direct)
    except ModelError as refusal:
        return refusal


def fit_once(freq, gain, through=0.0, orders=FIT_ORDERS, limit=FIT_LIMIT_HZ, direct=True):
    """Rational fit A(s) = through + N(s)/D(s) of a measured response, N/D strictly proper and stable.

    Sanathanan-Koerner iterations on the error relative to the whole response give a start,
    with s normalised to 100 MHz, up to limit. Its poles are moved into the left half-plane, and
    a least-squares fit of log(A) then refines numerator and poles, with the denominator kept a
    product of factors whose coefficients are all positive. The fit of least worst-case
    relative error is kept. Without direct, N/D must stay strictly proper once poles above
    MAX_POLE are pruned. Returns (numerator, denominator, scale, error), coefficients in
    ascending powers of s/scale.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    keep = (freq > 0) & (freq <= limit) & np.isfinite(gain) & (np.abs(gain) > 0)
    if np.count_nonzero(keep) < 12:
        raise ModelError("the response has too few points to fit")
    freq, gain = freq[keep], gain[keep]
    target = gain - through
    scale = 2 * np.pi * 1e8
    s = 1j * 2 * np.pi * freq / scale

    def evaluate(numerator, denominator):
        return through + np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)

    best = None
    for zeros, poles in orders:
        denominator_previous = np.ones_like(s)
        for _ in range(FIT_ITERATIONS):
            weight = 1 / (np.abs(gain) * np.abs(denominator_previous))
            columns = [s ** k for k in range(zeros + 1)] + [-target * s ** k for k in range(1, poles + 1)]
            matrix = np.array(columns).T * weight[:, None]
            stacked = np.vstack([matrix.real, matrix.imag])
            rhs = target * weight
            solution, *_ = np.linalg.lstsq(stacked, np.concatenate([rhs.real, rhs.imag]), rcond=None)
            denominator = np.concatenate([[1.0], solution[zeros + 1:]])
            denominator_previous = np.polyval(denominator[::-1], s)
        denominator = stable_denominator(np.roots(denominator[::-1]))
        numerator = refit_numerator(s, target, gain, denominator, zeros)
        real_start = stable_denominator(-np.logspace(-3, 1, poles))
        real_numerator = refit_numerator(s, target, gain, real_start, zeros)
        for candidate in ((numerator, denominator), refine(s, gain, through, numerator, denominator),
                          refine(s, gain, through, real_numerator, real_start)):
            candidate = prune(*candidate)
            if not direct and len(candidate[0]) >= len(candidate[1]) > 1:
                # pruning left a direct term, which this response must not have
                bottom = candidate[1]
                top = refit_numerator(s, target, gain, bottom, len(bottom) - 2)
                candidate = prune(*refine(s, gain, through, top, bottom))
                if len(candidate[0]) >= len(candidate[1]):
                    continue
            with np.errstate(all="ignore"):
                error = float(np.max(np.abs(evaluate(*candidate) - gain) / np.abs(gain)))
            if plausible(candidate[1]) and np.isfinite(error) and (best is None or error < best[3]):
                best = (*candidate, scale, error)
    if best is None:
        raise ModelError("no fit of the response")
    if best[3] > FIT_ERROR_LIMIT:
        raise ModelError(f"the response fits only within {best[3] * 100:.0f} %")
    return best


def prune(numerator, denominator):
    """Drop poles above MAX_POLE, which act as 1 at every frequency the loop sees; the fit may
    then hold as many zeros as poles, which realise turns into a direct term."""
    roots = np.roots(denominator[::-1])
    kept = roots[np.abs(roots) < MAX_POLE]
    descending = np.real(np.poly(kept)) if kept.size else np.array([1.0])
    denominator = descending[::-1] / descending[-1]
    return np.asarray(numerator)[:len(denominator)], denominator


def plausible(denominator):
    """At least one pole, every pole in the left half-plane and damped (a fitted pole pair that
    barely decays would ring in the loop)."""
    roots = np.roots(denominator[::-1])
    return bool(roots.size and np.all(roots.real < 0) and np.all(-roots.real > 0.1 * np.abs(roots)))


def refit_numerator(s, target, gain, denominator, zeros):
    """Least-squares numerator for a fixed denominator, on the relative error."""
    weight = 1 / (np.abs(gain) * np.abs(np.polyval(denominator[::-1], s)))
    matrix = np.array([s ** k for k in range(zeros + 1)]).T * weight[:, None]
    rhs = target * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([rhs.real, rhs.imag]), rcond=None)
    return solution


def refine(s, gain, through, numerator, denominator):
    """Least squares on log(fit/measured), with the denominator as positive-coefficient factors."""
    roots = np.roots(denominator[::-1])
    pairs = [root for root in roots if root.imag > 1e-12]
    singles = [root for root in roots if abs(root.imag) <= 1e-12]
    # factor (1 + a s + b s^2) for each pair, (1 + c s) for each real root
    start = [np.log(-2 * root.real / abs(root) ** 2) for root in pairs] + \
            [np.log(1 / abs(root) ** 2) for root in pairs] + [np.log(-1 / root.real) for root in singles]
    count = len(pairs)

    def build(parameters):
        factors = np.array([1.0])
        for k in range(count):
            factors = np.convolve(factors, [1.0, np.exp(parameters[k]), np.exp(parameters[count + k])])
        for value in parameters[2 * count:2 * count + len(singles)]:
            factors = np.convolve(factors, [1.0, np.exp(value)])
        return parameters[2 * count + len(singles):], factors

    def residual(parameters):
        top, bottom = build(parameters)
        with np.errstate(all="ignore"):
            value = np.log((through + np.polyval(top[::-1], s) / np.polyval(bottom[::-1], s)) / gain)
        value = np.where(np.isfinite(value), value, 1e3)
        return np.concatenate([value.real, value.imag])

    initial = np.concatenate([np.clip(np.real(start), -LOG_BOUND + 1, LOG_BOUND - 1), numerator])
    lower = np.concatenate([np.full(len(start), -LOG_BOUND), np.full(len(numerator), -np.inf)])
    upper = np.concatenate([np.full(len(start), LOG_BOUND), np.full(len(numerator), np.inf)])
    try:
        solution = least_squares(residual, initial, bounds=(lower, upper), max_nfev=60 * len(initial))
    except ValueError:
        return numerator, denominator
    return build(solution.x)


def realise(numerator, denominator, scale):
    """Controllable canonical state space (A, B, C, D) of N(s)/D(s) in s/scale, in real time."""
    order = len(denominator) - 1
    numerator = np.asarray(numerator, dtype=float)
    direct = 0.0
    if len(numerator) > order:
        direct = numerator[order] / denominator[order]
        numerator = numerator[:order] - direct * np.asarray(denominator[:order])
    leading = denominator[-1]
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1, :] = -np.asarray(denominator[:-1]) / leading
    b = np.zeros(order)
    b[-1] = 1 / leading
    c = np.zeros(order)
    c[:len(numerator)] = numerator
    return a * scale, b * scale, c, direct


def response(params):
    """Complex loaded OTA response from a params entry with freq, gain_re, gain_im."""
    try:
        freq = np.asarray(params["freq"], dtype=float)
        gain = np.asarray(params["gain_re"], dtype=float) + 1j * np.asarray(params["gain_im"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"OTA response unreadable: {error}") from error
    if freq.shape != gain.shape or freq.size == 0:
        raise ModelError("OTA response: frequency and gain differ in length")
    return freq, gain


# noise

def noise_sequence(psd_freq, psd, periods, rng):
    """A sequence at the sample rate, held for each period, whose spectrum follows psd (V^2/Hz).

    The PSD is interpolated on log axes and held flat past its ends, except that below its
    first point it follows the slope of its first two points (1/f noise).
    """
    psd_freq = np.asarray(psd_freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if psd_freq.size < 2 or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("noise spectrum unreadable")
    bins = np.fft.rfftfreq(periods, PERIOD)
    log_freq, log_psd = np.log(psd_freq), np.log(np.maximum(psd, 1e-40))
    slope = (log_psd[1] - log_psd[0]) / (log_freq[1] - log_freq[0])
    level = np.interp(np.log(np.maximum(bins, 1e-3)), log_freq, log_psd)
    low = bins < psd_freq[0]
    level[low] = log_psd[0] + slope * (np.log(np.maximum(bins[low], 1e-3)) - log_freq[0])
    density = np.exp(level)
    amplitude = np.sqrt(periods * SAMPLE_RATE * density / 2)
    spectrum = amplitude * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / np.sqrt(2)
    spectrum[0] = 0
    if periods % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, n=periods)


def white_part(psd_freq, psd):
    """The flat floor of a noise spectrum: its value at the highest frequency below 20 MHz."""
    psd_freq, psd = np.asarray(psd_freq), np.asarray(psd)
    below = psd_freq <= 20e6
    return float(psd[below][-1]) if np.any(below) else float(psd[0])


# the loop

@dataclass
class Options:
    """What the model includes; the budget switches these one at a time."""
    ota_noise: bool = True
    flicker: bool = True
    resistor_noise: bool = True
    offsets: bool = True
    path_mismatch: bool = True
    dac_asymmetry: bool = True
    clip: bool = True
    noise_scale: float = 1.0
    mismatch_scale: float = 1.0
    seed: int = 1
    # white noise at the input pins (V/rtHz, differential), as from a source; no bench sets it
    input_noise: float = 0.0


@dataclass
class Result:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    vx: np.ndarray
    clipped: int
    notes: list = field(default_factory=list)


class Loop:
    def __init__(self, params, options=None):
        self.params = params
        self.options = options or Options()
        self.notes = []
        self._build()

    # parameters

    def _value(self, *keys):
        item = self.params
        for key in keys:
            try:
                item = item[key]
            except (KeyError, TypeError, IndexError) as error:
                raise ModelError(f"params has no {'.'.join(map(str, keys))}") from error
        try:
            value = float(item)
        except (TypeError, ValueError) as error:
            raise ModelError(f"params {'.'.join(map(str, keys))} is not a number") from error
        if not np.isfinite(value):
            raise ModelError(f"params {'.'.join(map(str, keys))} is not finite")
        return value

    def _build(self):
        value, options = self._value, self.options
        rin = value("resistors", "rin")
        self.r1, self.r2i = rin / 2, rin / 2
        self.rd1 = value("resistors", "rdac1")
        self.rg = value("resistors", "rg")
        self.r2 = value("resistors", "r2")
        self.rd2 = value("resistors", "rd2")
        self.rcm2 = value("resistors", "rcm2")
        self.ra = value("resistors", "ra")
        self.rb = value("resistors", "rb")
        self.cin = value("capacitors", "cin")
        self.c1 = value("capacitors", "c1")
        self.c2 = value("capacitors", "c2")
        self.cx1 = value("ota1", "vx_cap")
        self.swing1 = value("ota1", "swing")
        self.swing2 = value("ota2", "swing")
        self.temperature = value("temp") + 273.15

        # OTA responses; OTA1's fits in the order of their error, the first that leaves the loop
        # filter stable is taken when the state space is built
        self.ota = {}
        freq, gain = response(self.params.get("ota1", {}))
        ota1_fits = self._ota_fits("ota1", freq, gain, self.c1, self.cx1)
        # The ratio v2/v1 turns erratic where v1 of the in-situ run is small, near 1 GHz, so the
        # second integrator is fitted up to the highest of these limits that it follows.
        freq, gain = response(self.params.get("int2", {}))
        for limit in SECOND_STAGE_LIMITS_HZ:
            try:
                numerator, denominator, scale, error = fit_response(freq, gain, orders=SECOND_STAGE_ORDERS,
                                                                    limit=limit, direct=False)
                break
            except ModelError as failure:
                refusal = failure
        else:
            raise ModelError(f"int2: {refusal}")
        self.ota["int2"] = realise(numerator, denominator, scale)
        self.notes.append(f"int2 fitted with {len(numerator) - 1} zeros and {len(denominator) - 1} poles, "
                          f"worst error {error * 100:.1f} % up to {limit / 1e6:.0f} MHz")

        # paths
        cg = np.array([value("paths", path, "cg") for path in PATHS])
        offset = np.array([value("paths", path, "offset") for path in PATHS])
        chop = np.array([value("chop", path) for path in PATHS])
        spread = options.mismatch_scale if options.path_mismatch else 0.0
        cg, chop = (np.mean(item) + spread * (item - np.mean(item)) for item in (cg, chop))
        offset = offset * (options.mismatch_scale if options.offsets else 0.0)
        self.cg, self.path_offset, self.chop_delay = cg, offset, chop
        self.load_offset = value("paths", "load_offset") * options.mismatch_scale if options.offsets else 0.0

        # DAC levels
        self.level1 = value("dac", "level1")
        self.level2 = value("dac", "level2")
        self.dac_offset1 = 0.0
        if options.dac_asymmetry and "level1_pos" in self.params.get("dac", {}):
            self.level1 = (value("dac", "level1_pos") + value("dac", "level1_neg")) / 2
            self.dac_offset1 = options.mismatch_scale * (value("dac", "level1_pos") - value("dac", "level1_neg")) / 2

        # DAC edges, one straight ramp for each DAC and each direction of the bit. The ramp is
        # centred on the edge's area time, so that it moves the same charge as the measured
        # edge, and is as wide as its 10-90 % time over 0.8.
        skew = options.mismatch_scale if options.dac_asymmetry else 0.0
        self.edges = {}
        for dac in (1, 2):
            if f"area{dac}_rise" in self.params.get("dac", {}):
                centres = np.array([value("dac", f"area{dac}_{direction}") for direction in DIRECTIONS])
                widths = np.array([value("dac", f"edge{dac}_{direction}") for direction in DIRECTIONS]) / 0.8
            else:
                centres = np.full(2, value("dac", "delay"))
                widths = np.full(2, value("dac", "edge") / 0.8)
            centres, widths = (np.mean(item) + skew * (item - np.mean(item)) for item in (centres, widths))
            self.edges[dac] = [(centre - width / 2, centre + width / 2) for centre, width in zip(centres, widths)]
        if "area1_rise" not in self.params.get("dac", {}):
            self.notes.append("params holds no DAC edges per direction, so both DACs take DAC1's mean "
                              "delay and edge in both directions")
        # the input signal is sampled at DAC1's mean edge, which no direction moves
        self.signal_edge = tuple(np.mean([self.edges[1][RISE], self.edges[1][FALL]], axis=0))
        starts = [start for dac in (1, 2) for start, _ in self.edges[dac]]
        stops = [stop for dac in (1, 2) for _, stop in self.edges[dac]]
        if not (0 < chop.max() < min(starts) and max(stops) < PERIOD):
            raise ModelError(f"events out of order: chopping at {chop.max() * 1e9:.2f} ns, DAC edges "
                             f"{min(starts) * 1e9:.2f} to {max(stops) * 1e9:.2f} ns in a "
                             f"{PERIOD * 1e9:.3f} ns period")

        for rank, fit in enumerate(ota1_fits):
            self._take_fit("ota1", fit)
            try:
                self._state_space()
                break
            except ModelError as failure:
                if rank == len(ota1_fits) - 1:
                    raise
                self.notes.append(f"ota1's closest fit left the loop filter unstable ({failure}), so the "
                                  f"next one is taken")
        self.notes.append(self._fit_note)
        self._segments()

    def _take_fit(self, name, fit):
        through, numerator, denominator, scale, error, limit = fit
        a, b, c, direct = realise(numerator, denominator, scale)
        self.ota[name] = (a, b, c, through + direct)
        self.ota[name + "_fit_error"] = error
        self.ota[name + "_dc_gain"] = float(numerator[0] + through)
        self._fit_note = (f"{name} fitted with {len(numerator) - 1} zeros, {len(denominator) - 1} poles and a "
                          f"feedthrough of {through:.3f}, worst error {error * 100:.1f} % up to "
                          f"{limit / 1e6:.0f} MHz")

    def _ota_fits(self, name, freq, gain, capacitor, node):
        """Two fits, the better first, judged up to NEAR_LIMIT_HZ where the loop's timing lives.

        One carries the feedthrough of the feedback capacitor and follows the response to 1 GHz.
        The other has none and follows it to NEAR_LIMIT_HZ only, for a ratio whose feedthrough
        band holds right-half-plane poles that a stable fit cannot follow. A fit whose error
        exceeds FIT_ERROR_LIMIT is left out.
        """
        candidates = []
        for through, limit in ((feedthrough(freq, gain, capacitor, node), FIT_LIMIT_HZ), (0.0, NEAR_LIMIT_HZ)):
            try:
                numerator, denominator, scale, _ = fit_response(freq, gain, through, limit=limit)
            except ModelError:
                continue
            # a fit whose direct term would leave the virtual ground without capacitance is no model
            if capacitor * (1 + through + realise(numerator, denominator, scale)[3]) + node < 0.5 * node:
                continue
            near = (freq > 0) & (freq <= NEAR_LIMIT_HZ)
            s = 1j * 2 * np.pi * freq[near] / scale
            fitted = through + np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
            error = float(np.max(np.abs(fitted / gain[near] - 1)))
            candidates.append((error, through, numerator, denominator, scale, limit))
        if not candidates:
            raise ModelError(f"{name}: no stable fit of its response")
        candidates.sort(key=lambda item: item[0])
        if candidates[0][0] > FIT_ERROR_LIMIT:
            raise ModelError(f"{name}: its response fits only within {candidates[0][0] * 100:.0f} %")
        return [(through, numerator, denominator, scale, error, limit)
                for error, through, numerator, denominator, scale, limit in candidates
                if error <= FIT_ERROR_LIMIT]

    def _state_space(self):
        a1, b1, c1o, d1 = self.ota["ota1"]
        a2, b2, c2o, d2 = self.ota["int2"]
        n1, n2 = len(b1), len(b2)
        size = 2 + n1 + n2
        vm, vx, z1, z2 = 0, 1, slice(2, 2 + n1), slice(2 + n1, 2 + n1 + n2)
        a = np.zeros((size, size))
        b = np.zeros((size, INPUTS))

        # outputs: v1 = C z1 - D1 (vx + e1) and v2 = C z2 + D2 (v1 + ...), the error and noise
        # terms left out of the readout, and the DAC2 term of v2 added where v2 is read
        v1_row, v2_row = np.zeros(size), np.zeros(size)
        v1_row[z1], v1_row[vx] = c1o, -d1
        v2_row[z2] = c2o
        v2_row += d2 * v1_row
        self.v2_dac = d2 * self.r2 / self.rd2

        # input pole
        a[vm, vm] = -(1 / self.r1 + 1 / self.r2i) / (2 * self.cin)
        a[vm, vx] = 1 / (self.r2i * 2 * self.cin)
        b[vm, VIN] = 1 / (self.r1 * 2 * self.cin)

        # OTA1: z1' = A z1 - B (vx + e1)
        a[z1, z1] = a1
        a[z1, vx] = -b1
        b[z1, E1] = -b1

        # first virtual ground. C1 v1' holds -C1 D1 vx', which moves to the left side.
        total = self.c1 * (1 + d1) + self.cx1
        if total < 0.5 * self.cx1:
            raise ModelError("the first virtual ground is left with less than half its own capacitance")
        a[vx, :] += self.c1 * (c1o @ a[z1, :]) / total
        b[vx, :] += self.c1 * (c1o @ b[z1, :]) / total
        a[vx, vm] += 1 / (self.r2i * total)
        a[vx, vx] -= (1 / self.r2i + 1 / self.rd1 + 1 / self.rg) / total
        a[vx, :] -= v2_row / (self.rg * total)
        b[vx, VD1] += 1 / (self.rd1 * total)
        b[vx, VD2] -= self.v2_dac / (self.rg * total)

        # second integrator: z2' = A z2 + B (v1 + vd2 R2/Rd2 + n2), with OTA2's input noise
        # referred to the input by the resistors at its virtual ground
        a[z2, :] += np.outer(b2, v1_row)
        a[z2, z2] += a2
        b[z2, VD2] = b2 * self.r2 / self.rd2
        b[z2, N2] = b2
        b[z2, E2] = b2 * self.r2 * (1 / self.r2 + 1 / self.rd2 + 1 / self.rcm2)

        self.a, self.b = a, b
        self.size = size
        self.index = {"vm": vm, "vx": vx, "z1": z1, "z2": z2}
        self.v1_row, self.v2_row = v1_row, v2_row
        self.node_capacitance = total

        # Without the quantizer the loop filter holds the resonator, a pair of slowly growing
        # modes near 0.73 MHz. Anything faster that grows is a bad fit.
        growth = np.linalg.eigvals(a).real.max()
        if growth > 2 * np.pi * 5e6:
            raise ModelError(f"the fitted loop filter has a mode growing at {growth / (2 * np.pi) / 1e6:.3g} MHz")

    def _discrete(self, length):
        """[Phi, Gamma_held, Gamma_ramp] of one stretch: x(h) = Phi x + Gh u0 + Gr (u1 - u0)."""
        size = self.size
        block = np.zeros((size + 2 * INPUTS, size + 2 * INPUTS))
        block[:size, :size] = self.a * length
        block[:size, size:size + INPUTS] = self.b * length
        block[size:size + INPUTS, size + INPUTS:] = np.eye(INPUTS)
        return expm(block)[:size, :]

    def _inputs(self, time, chopped, samples, edges):
        """The inputs u at one time of the period as a map of q, for one path's signal samples
        and one direction's DAC edges; chopped tells whether the chopping edge has passed."""
        u = np.zeros((INPUTS, QUANTITIES))
        u[VIN, Q_VIN:Q_VIN + len(samples)] = [np.interp(time, samples, weight) for weight in np.eye(len(samples))]
        for row, level, (start, stop) in ((VD1, -self.level1, edges[0]), (VD2, self.level2, edges[1])):
            moved = np.clip((time - start) / (stop - start), 0.0, 1.0)
            u[row, Q_OLD], u[row, Q_NEW] = level * (1 - moved), level * moved
        u[VD1, Q_ONE] = self.dac_offset1
        u[E1, Q_ERROR_AFTER if chopped else Q_ERROR_BEFORE] = 1
        u[E2, Q_ERROR2] = 1
        u[N2, Q_NOISE2] = 1
        return u

    def _segments(self):
        """Each path's whole period as one affine map, x(T) = M x(0) + H q, for each direction
        of the bit.

        q holds the period's inputs: the input signal at five instants (the period's start, the
        chopping edge, the start and the end of DAC1's mean edge, the period's end), the old and
        the new bit, OTA1's error before and after the chopping edge, OTA2's error, the second
        stage's resistor noise, the gates' sampled noise and a constant 1. Every input is a
        straight line between the breakpoints, so each stretch is exact. M and every column of
        H but the two bits' are the same in both directions.
        """
        vx = self.index["vx"]
        self.times, self.maps = {}, {}
        for k, chop in enumerate(self.chop_delay):
            samples = (0.0, chop, *self.signal_edge, PERIOD)
            for direction in (RISE, FALL):
                edges = (self.edges[1][direction], self.edges[2][direction])
                breaks = np.unique(np.concatenate([samples, *edges]))
                matrix = np.eye(self.size)
                drive = np.zeros((self.size, QUANTITIES))
                for begin, end in zip(breaks[:-1], breaks[1:]):
                    chopped = begin >= chop
                    held = self._inputs(begin, chopped, samples, edges)
                    ramped = self._inputs(end, chopped, samples, edges) - held
                    step = self._discrete(end - begin)
                    phi, gamma_held, gamma_ramp = (step[:, :self.size], step[:, self.size:self.size + INPUTS],
                                                   step[:, self.size + INPUTS:])
                    matrix = phi @ matrix
                    drive = phi @ drive + gamma_held @ held + gamma_ramp @ ramped
                    if end == chop:
                        # the flipping path's gates swap sides and share their charge with vx
                        share = np.eye(self.size)
                        share[vx, vx] = 1 - 2 * self.cg[k] / self.node_capacitance
                        matrix, drive = share @ matrix, share @ drive
                        drive[vx, Q_GATES] += 1
                self.maps[k, direction] = (matrix, drive)
            self.times[k] = samples

    # simulation

    def _noise(self, periods, rng):
        """Per-period sequences: input, OTA1 chopped per path, OTA1 unchopped, OTA2, second stage resistors."""
        options, params = self.options, self.params
        zero = np.zeros(periods)
        noise = {"input": zero, "paths": np.zeros((3, periods)), "ota1": zero, "ota2": zero, "r2": zero,
                 "kt_c": 0.0}
        scale = options.noise_scale
        if options.resistor_noise:
            kt4 = 4 * BOLTZMANN * self.temperature
            rin = self.r1 + self.r2i
            input_psd = 2 * kt4 * rin * (1 + rin / self.rd1 + rin / self.rg)
            second_psd = 2 * kt4 * self.r2 ** 2 * (1 / self.r2 + 1 / self.rd2 + 1 / self.rcm2)
            noise["input"] = scale * rng.standard_normal(periods) * np.sqrt(input_psd * SAMPLE_RATE / 2)
            noise["r2"] = scale * rng.standard_normal(periods) * np.sqrt(second_psd * SAMPLE_RATE / 2)
        if options.ota_noise or options.flicker:
            spectra = params.get("noise", {})
            try:
                freq = np.asarray(spectra["freq"], dtype=float)
                parts = {name: np.asarray(spectra[name], dtype=float)
                         for name in ("ota1_chopped", "ota1_unchopped", "ota2")}
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"noise spectra unreadable: {error}") from error

            def shaped(psd):
                white = white_part(freq, psd)
                if options.ota_noise and options.flicker:
                    return psd
                if options.ota_noise:
                    return np.full_like(psd, white)
                return np.maximum(psd - white, 0) + 1e-30

            for k in range(3):
                noise["paths"][k] = scale * noise_sequence(freq, shaped(parts["ota1_chopped"]) / 3, periods, rng)
            noise["ota1"] = scale * noise_sequence(freq, shaped(parts["ota1_unchopped"]), periods, rng)
            noise["ota2"] = scale * noise_sequence(freq, shaped(parts["ota2"]), periods, rng)
            if options.ota_noise:
                noise["kt_c"] = scale
        if options.input_noise:
            source = np.sqrt(options.input_noise ** 2 * SAMPLE_RATE / 2)
            noise["input"] = noise["input"] + scale * source * rng.standard_normal(periods)
        return noise

    def run(self, periods, signal, start=None, bits_before=1, chop_states=None, chop_before=None, first_period=0,
            seed=None, forced_bits=None):
        """Simulate `periods` clock periods.

        signal(t) gives the differential input in V at any array of times (t = 0 is the first
        rising edge). start optionally sets vm, vx, v1 and v2 at that edge, and OTA1's and the
        second integrator's internal states (ota1_state, int2_state). chop_states, if
        given, is an array (periods, 3) of path states after each period's edge (1 = swapped),
        otherwise the generator's sequence from a frame start is used; chop_before then gives
        the states before the first period. seed, if given, replaces the options' noise seed.
        forced_bits, if given, replaces the comparator's decision at each edge.
        """
        options = self.options
        rng = np.random.default_rng(options.seed if seed is None else seed)
        noise = self._noise(periods, rng)
        index = self.index
        z1, z2 = index["z1"], index["z2"]
        c1o, c2o = self.ota["ota1"][2], self.ota["int2"][2]
        d1, d2 = self.ota["ota1"][3], self.ota["int2"][3]

        x = np.zeros(self.size)
        if start is not None:
            x[index["vm"]] = start.get("vm", start.get("vx", 0.0))
            x[index["vx"]] = start.get("vx", 0.0)
            x[z1] = c1o * (start.get("v1", 0.0) + d1 * x[index["vx"]]) / (c1o @ c1o)
            level_v1 = self.v1_row @ x
            x[z2] = c2o * (start.get("v2", 0.0) - d2 * level_v1) / (c2o @ c2o)
            # internal states of OTA1 and the second integrator, where the caller knows them
            if "ota1_state" in start:
                x[z1] = start["ota1_state"]
            if "int2_state" in start:
                x[z2] = start["int2_state"]

        if chop_states is None:
            sequence = np.array(chopping.states(first_period + periods))[first_period:]
        else:
            sequence = np.asarray(chop_states)
        if chop_before is not None:
            previous = np.asarray(chop_before)
        else:
            previous = np.array(chopping.states(first_period)[-1] if first_period else (0, 0, 0))
        flips = np.argmax(sequence != np.vstack([previous, sequence[:-1]]), axis=1)
        signs_after = 1 - 2 * sequence
        signs_before = np.vstack([1 - 2 * previous, signs_after[:-1]])

        # input at every stretch boundary of every period
        boundaries = np.array([self.times[k] for k in range(3)])[flips]
        instants = (np.arange(periods)[:, None] * PERIOD + boundaries)
        vin = signal(instants) + noise["input"][:, None]

        # every input but the bits, for all periods at once
        paths = self.path_offset[:, None] + noise["paths"]
        quantities = np.zeros((periods, QUANTITIES))
        quantities[:, Q_VIN:Q_VIN + 5] = vin
        quantities[:, Q_ERROR_BEFORE] = np.sum(signs_before.T * paths, axis=0) + self.load_offset + noise["ota1"]
        quantities[:, Q_ERROR_AFTER] = np.sum(signs_after.T * paths, axis=0) + self.load_offset + noise["ota1"]
        quantities[:, Q_ERROR2] = noise["ota2"]
        quantities[:, Q_NOISE2] = noise["r2"]
        if noise["kt_c"]:
            # sampled noise of each swapped gate pair, as charge on vx
            spread = np.sqrt(4 * BOLTZMANN * self.temperature * self.cg[flips]) / self.node_capacitance
            quantities[:, Q_GATES] = noise["kt_c"] * spread * rng.standard_normal(periods)
        quantities[:, Q_ONE] = 1
        quantities[:, Q_OLD] = 0
        quantities[:, Q_NEW] = 0
        driven = np.empty((periods, self.size))
        for k in range(3):
            chosen = flips == k
            driven[chosen] = quantities[chosen] @ self.maps[k, RISE][1].T
        matrices = [self.maps[k, RISE][0] for k in range(3)]
        old_columns = [[self.maps[k, direction][1][:, Q_OLD] for direction in (RISE, FALL)] for k in range(3)]
        new_columns = [[self.maps[k, direction][1][:, Q_NEW] for direction in (RISE, FALL)] for k in range(3)]

        # v1, v2 and vx read from the states in one product
        outputs = np.zeros((3, self.size))
        outputs[0], outputs[1], outputs[2, index["vx"]] = self.v1_row, self.v2_row, 1
        direct = self.ra * self.level2 / (self.ra + self.rb)
        share = self.rb / (self.ra + self.rb)
        corrections = [np.zeros(self.size), np.zeros(self.size)]
        corrections[0][z1] = c1o / (c1o @ c1o)
        corrections[1][z2] = c2o / (c2o @ c2o)
        clip = self.options.clip

        read = np.empty((periods, 3))
        bits = np.empty(periods)
        clipped = 0
        bit = float(bits_before)
        swing1, swing2 = self.swing1, self.swing2
        through = self.v2_dac * self.level2
        for n in range(periods):
            # comparator decision at the rising edge, with the direct path from the DAC2 node
            levels = outputs @ x
            levels[1] += through * bit
            new_bit = 1.0 if share * levels[1] - direct * bit > 0 else -1.0
            if forced_bits is not None:
                new_bit = float(forced_bits[n])
            bits[n] = new_bit
            read[n] = levels

            # the DACs take the edges of the bit's direction; a bit that stays takes either
            k = flips[n]
            direction = RISE if new_bit > 0 else FALL
            x = matrices[k] @ x + (driven[n] + old_columns[k][direction] * bit + new_columns[k][direction] * new_bit)
            bit = new_bit

            # each OTA output held at its swing, checked at the clock edge
            if clip:
                level1, level2 = outputs[:2] @ x
                level2 += through * bit
                if abs(level1) > swing1:
                    x = x + corrections[0] * (np.copysign(swing1, level1) - level1)
                    clipped += 1
                if abs(level2) > swing2:
                    x = x + corrections[1] * (np.copysign(swing2, level2) - level2)
                    clipped += 1
        v1, v2, vx = read.T

        return Result(bits, v1, v2, vx, clipped, list(self.notes))


def tone(amplitude_fs, frequency, phase=0.0):
    """A differential sine input of the given amplitude in FS, starting at the given phase (rad)."""
    peak = amplitude_fs * FULL_SCALE
    return lambda t: peak * np.sin(2 * np.pi * frequency * t + phase)


def constant(volts):
    return lambda t: np.full(np.shape(t), float(volts))
