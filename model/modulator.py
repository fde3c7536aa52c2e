"""The loop of model/loop.py with the circuit's errors and noise, and the DWA pointer."""

import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np

from . import dwa, loop, spectrum

FS = spectrum.FS
BAND = spectrum.BAND
OSR = FS / (2 * BAND)           # 64
CU = 375e-15                    # F, unit capacitor cap_mim_m3_1
BOLTZMANN = 1.380649e-23        # J/K
FLICKER_EDGE = 10.0             # Hz, lower band edge of the flicker noise
RECORD = 2 ** 14                # samples of a sine measurement
LEAD = 128                      # cycles run before the record
TONE_HZ = 6.5e3                 # target tone: 2nd and 3rd harmonics in band
SNDR_DBFS = -3.5
SFDR_DBFS = -6.0
DC_RESET_CYCLES = 3             # dc bench: RST_N rises at 1 us, after the decision of cycle 2


@dataclass(frozen=True)
class Params:
    """Every term of the model. The defaults are the ideal loop of model/loop.py.

    Capacitances are per side. A term is ideal at its default: infinite gain,
    zero time constant, zero noise, no clip, zero offset.
    """

    # INTEGRATOR 1 (int1 schematic, or its extraction)
    cs1: float = 4 * CU                 # F, sampling capacitor
    ci1: float = 8 * CU                 # F, integrating capacitor
    c_dac_unit: float = CU              # F, mean of the four DAC units
    dac_weights: tuple = (1.0, 1.0, 1.0, 1.0)  # each DAC unit over their mean (mean 1)
    cp1: float = 0.0                    # F, at the summing node, int1 extraction
    gain1_db: float = math.inf          # ota1 DC gain at rest, ota1_ac at the corner
    gain1_swing: tuple = ()             # ((V differential output, dB), ...): ota1's gain off rest
    offset1: float = 0.0                # V referred to u: int1's drift a cycle over b1
    vmax1: float = math.inf             # V differential, clip: ota1 output range (0.6 V budgeted)

    # INTEGRATOR 2 (int2 schematic)
    cs2: float = 250e-15                # F
    ci2: float = 250e-15                # F
    cp2: float = 0.0                    # F, at the summing node, int2 wire load
    gain2_db: float = math.inf          # ota2 DC gain, ota2_ac at the corner
    vmax2: float = math.inf             # V differential, clip: ota2 output range

    # SETTLING: a fraction exp(-t/tau) of each step left at the phase's end
    t_sample: float = 190e-9            # s, phase 1 (clkgen)
    t_integrate: float = 190e-9         # s, phase 2 from the charge's arrival (clkgen)
    tau1_sample: float = 0.0            # s, Cs1 charging to u through its switches
    tau1_integrate: float = 0.0         # s, int1 closed loop, from settle
    tau2_sample: float = 0.0            # s, Cs2 charging to x1 through its switches
    tau2_integrate: float = 0.0         # s, int2 closed loop, from ota2_ac

    # QUANTIZER: qsum capacitors Cq x (1, 4, 2, 1) and the comparators
    cq_u: float = 25e-15                # F, qsum schematic
    cq_x1: float = 100e-15              # F
    cq_x2: float = 50e-15               # F
    cq_th: float = 25e-15               # F
    vref: float = loop.VREF             # V differential, DAC reference and ladder
    cmp_offsets: tuple = (0.0, 0.0, 0.0, 0.0)  # V referred to y, untrimmed, quant
    decision_shift: float = 0.0         # V referred to y, toward the last decision, quant

    # NOISE
    temperature_k: float = 0.0          # K, of the corner; 0 turns 8kT/Cs off
    ota_thermal_vrms: float = 0.0       # V in band, input-referred, noise bench (.noise)
    flicker_vrms: float = 0.0           # V in 10 Hz .. 20 kHz, ota1 input-referred, noise bench

    def __post_init__(self):
        for name in ("dac_weights", "cmp_offsets"):
            if isinstance(getattr(self, name), list):
                object.__setattr__(self, name, tuple(getattr(self, name)))
        object.__setattr__(self, "gain1_swing", tuple(tuple(point) for point in self.gain1_swing))
        for f in fields(self):
            value = getattr(self, f.name)
            values = value if isinstance(value, tuple) else (value,)
            if f.name == "gain1_swing":
                values = [item for point in value for item in point]
            for item in values:
                if not isinstance(item, numbers.Real) or math.isnan(item):
                    raise ValueError(f"{f.name} = {value!r} is not a number")
        for name in ("cs1", "ci1", "c_dac_unit", "cs2", "ci2", "cq_u", "cq_x1", "cq_x2", "cq_th",
                     "vref", "t_sample", "t_integrate"):
            value = getattr(self, name)
            if not 0 < value < math.inf:
                raise ValueError(f"{name} = {value!r} must be positive and finite")
        for name in ("cp1", "cp2", "tau1_sample", "tau1_integrate", "tau2_sample", "tau2_integrate",
                     "decision_shift", "temperature_k", "ota_thermal_vrms", "flicker_vrms"):
            value = getattr(self, name)
            if not 0 <= value < math.inf:
                raise ValueError(f"{name} = {value!r} must be zero or positive and finite")
        for name in ("gain1_db", "gain2_db", "vmax1", "vmax2"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} = {getattr(self, name)!r} must be positive (inf for ideal)")
        if len(self.dac_weights) != dwa.UNITS or len(self.cmp_offsets) != len(loop.THRESHOLDS):
            raise ValueError("dac_weights and cmp_offsets take four values each")
        if not all(0 < w < math.inf for w in self.dac_weights):
            raise ValueError(f"dac_weights {self.dac_weights!r} must be positive and finite")
        if abs(sum(self.dac_weights) / dwa.UNITS - 1) > 1e-9:
            raise ValueError(f"dac_weights {self.dac_weights!r} must have mean 1; "
                             "their mean capacitance goes in c_dac_unit")
        if not all(math.isfinite(v) for v in self.cmp_offsets):
            raise ValueError(f"cmp_offsets {self.cmp_offsets!r} must be finite")
        if not math.isfinite(self.offset1):
            raise ValueError(f"offset1 = {self.offset1!r} must be finite")
        if self.gain1_swing:
            outputs = [point[0] for point in self.gain1_swing]
            if any(len(point) != 2 for point in self.gain1_swing) or len(outputs) < 2:
                raise ValueError(f"gain1_swing {self.gain1_swing!r} takes two or more (V, dB) pairs")
            if outputs != sorted(set(outputs)) or not all(math.isfinite(v) for v in outputs):
                raise ValueError(f"gain1_swing outputs {outputs!r} must rise and be finite")
            if not all(0 < point[1] < math.inf for point in self.gain1_swing):
                raise ValueError(f"gain1_swing gains {self.gain1_swing!r} must be positive and finite")


IDEAL = Params()


def dac_from_caps(caps):
    """(c_dac_unit, dac_weights) for four measured DAC unit capacitances."""
    caps = tuple(float(c) for c in caps)
    mean = sum(caps) / len(caps)
    return mean, tuple(c / mean for c in caps)


# Terms of the noise breakdown: the fields that turn each one on
TERMS = {
    "finite_gain": ("gain1_db", "gain1_swing", "gain2_db", "cp1", "cp2"),
    "offset": ("offset1",),
    "settling": ("t_sample", "t_integrate", "tau1_sample", "tau1_integrate", "tau2_sample",
                 "tau2_integrate"),
    "coefficients": ("cs1", "ci1", "c_dac_unit", "cs2", "ci2", "cq_u", "cq_x1", "cq_x2", "cq_th"),
    "dac": ("dac_weights", "vref"),
    "swing": ("vmax1", "vmax2"),
    "comparator_offsets": ("cmp_offsets",),
    "decision_error": ("decision_shift",),
    "switch_noise": ("temperature_k",),
    "ota_thermal": ("ota_thermal_vrms",),
    "ota1_flicker": ("flicker_vrms",),
}
NOISE_TERMS = ("switch_noise", "ota_thermal", "ota1_flicker")


def only(params, term):
    """The ideal parameters with one term of the breakdown taken from params.

    A noise term keeps the ideal loop; its sequence is drawn from the full
    params (simulate's noise argument), so that it sees the real capacitors.
    """
    if term in NOISE_TERMS:
        return IDEAL
    return replace(IDEAL, **{name: getattr(params, name) for name in TERMS[term]})


def integrator(cs, ci, cp, c_extra, gain_db):
    """Leak and gain of a delaying SC integrator with a finite-gain OTA.

    Charge balance at the summing node, vx = -vo/A, with Cs and c_extra (the
    DAC units, bottom plates d_i) joined to it in phase 2 only:

        vo[n+1] = p vo[n] + g (Cs vin - sum Cd_i d_i) / Ci
        D = Ci + (Ci + Cp + Cs + c_extra) / A = Ci (1 + 1/(A beta))
        p = (Ci + (Ci + Cp) / A) / D,   g = Ci / D

    with beta = Ci / (Ci + Cp + Cs + c_extra), the feedback factor in phase 2.
    """
    a = 10 ** (gain_db / 20)
    d = ci + (ci + cp + cs + c_extra) / a
    return (ci + (ci + cp) / a) / d, ci / d


def summing_node(points, span=2.0, step=1e-3):
    """Table of E(v) = integral from 0 to v of dv'/A(v'): ota1's differential input
    at output v, whose incremental gain A falls off rest (ota1_ac's swing points).

    1/A is linear in v between the points and held at the end points beyond
    them. Returns (v0, 1/step, E at v0 + k step) over -span .. +span.
    """
    grid = np.arange(-span, span + step / 2, step)
    outputs = [v for v, _ in points]
    inverse = np.interp(grid, outputs, [10 ** (-db / 20) for _, db in points])
    table = np.concatenate(([0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * step)))
    table -= np.interp(0.0, grid, table)
    return float(grid[0]), 1 / step, table.tolist()


def dac_levels(params):
    """The DAC's level (V differential) for each 4-bit select word: the selected
    units on VREFP, the others on VREFN, each weighted by its capacitance."""
    return [params.vref / dwa.UNITS * sum((2 * (s >> i & 1) - 1) * w for i, w in enumerate(params.dac_weights))
            for s in range(1 << dwa.UNITS)]


def left(t, tau):
    """Fraction of a linear-settling step left after t: exp(-t/tau)."""
    return math.exp(-t / tau) if tau > 0 else 0.0


def flicker(vrms, length, seed):
    """A seeded 1/f sequence whose power from 10 Hz to 20 kHz is vrms^2.

    Synthesised over M = 2^19 samples or more (bins of 4.9 Hz at 2.56 MHz):
    complex Gaussian bins scaled by 1/sqrt(f) for f >= 10 Hz up to fs/2, then
    scaled so that sum over 10 Hz .. 20 kHz of 2 |X_b|^2 / M^2 = vrms^2. The
    first `length` samples are returned; a record shorter than 0.1 s sees the
    part below 1/record as a slow drift.
    """
    m = max(2 ** 19, 1 << (max(length, 1) - 1).bit_length())
    rng = np.random.default_rng([seed, 3])
    b = np.arange(m // 2 + 1)
    f = b * FS / m
    shaped = f >= FLICKER_EDGE
    count = int(shaped.sum())
    bins = np.zeros(b.size, dtype=complex)
    bins[shaped] = (rng.standard_normal(count) + 1j * rng.standard_normal(count)) / np.sqrt(f[shaped])
    in_band = shaped & (f <= BAND)
    power = np.sum(2 * np.abs(bins[in_band]) ** 2) / m ** 2
    sequence = np.fft.irfft(bins, m) * (vrms / math.sqrt(power) if vrms > 0 else 0.0)
    return sequence[:length]


def noise(params, length, seed, terms=NOISE_TERMS):
    """Per-cycle noise at int1's input (V, referred to u) and at int2's input (V, on x1).

    8kT/Cs: white, variance 8 k T / Cs at each integrator's input.
    OTA thermal: white at int1's input, sigma = vrms sqrt(OSR), so its in-band
    share is vrms^2. ota1 flicker: flicker() at int1's input. Each term draws
    from its own seeded stream, so turning one off leaves the others as they were.
    """
    at_u = np.zeros(length)
    at_x1 = np.zeros(length)
    if "switch_noise" in terms and params.temperature_k > 0:
        rng = np.random.default_rng([seed, 1])
        kt8 = 8 * BOLTZMANN * params.temperature_k
        at_u += rng.normal(0.0, math.sqrt(kt8 / params.cs1), length)
        at_x1 += rng.normal(0.0, math.sqrt(kt8 / params.cs2), length)
    if "ota_thermal" in terms and params.ota_thermal_vrms > 0:
        rng = np.random.default_rng([seed, 2])
        at_u += rng.normal(0.0, params.ota_thermal_vrms * math.sqrt(OSR), length)
    if "ota1_flicker" in terms and params.flicker_vrms > 0:
        at_u += flicker(params.flicker_vrms, length, seed)
    return at_u, at_x1


@dataclass(frozen=True)
class Run:
    codes: np.ndarray           # decision of each cycle, 0..4 comparators high
    dout: np.ndarray            # the logic's output during each cycle
    sel: np.ndarray             # DAC units selected in each cycle's phase 2
    x1: np.ndarray              # V, the states that y of each cycle was formed from
    x2: np.ndarray              # V


def simulate(params, u, seed=0, reset_cycles=0, use_dwa=True, noise_terms=NOISE_TERMS, loop_params=None):
    """Clock the loop once a sample of u (V differential) and return a Run.

    Reset state: x1 = x2 = 0, comparators holding code 2 (c = 0011), pointer 0.
    With reset_cycles = 0 the logic is already released, so that ideal params
    give the codes of loop.run(u). With reset_cycles = R, RST_N is low at the
    start of cycles 0 .. R-1 (integrators shorted, code 2) and rises after the
    decision of cycle R-1; the logic leaves reset on the second lclk edge
    after it (dwa.Pointer), so the DAC applies code 2 in cycle R.

    Each cycle, with s the selected units and th_k the thresholds:
        y  = u + a1 x1 + a2 x2,  a1 = Cq_x1/Cq_u,  a2 = Cq_x2/Cq_u
        comparator k high when y > th_k (vref/0.9) (Cq_th/Cq_u) + offset_k -+ shift
        v  = (vref/4) sum_i (2 s_i - 1) w_i
        x1 <- p1 x1 + g1 (Cs1/Ci1 (u + u_os + n1)(1 - e1s) - 4 Cdac/Ci1 v), settled to within e1i of its step
        x2 <- p2 x2 + g2 (Cs2/Ci2 (x1 + n2)(1 - e2s)), settled to within e2i
    and both states clipped at +-vmax. With gain1_swing, ota1's gain follows
    its output: the summing node sits at -E(x1) (summing_node), and the
    charge balance of integrator() reads
        Ci x1' + (Ci + Cp + Cs + Cdac) E(x1') = Ci x1 + (Ci + Cp) E(x1) + Ci (b_in u - b_dac v)
    with E(x1') taken as E(x1) + (x1' - x1)/A(x1), whose error is of the order
    of the step squared times the change of 1/A along it.
    loop_params (default params) sets the loop; params sets the noise of noise_terms.
    """
    loop_params = params if loop_params is None else loop_params
    p = loop_params
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a flat sequence of finite volts")
    if not (isinstance(reset_cycles, int) and reset_cycles >= 0):
        raise ValueError(f"reset_cycles = {reset_cycles!r} must be a whole number >= 0")
    length = u.size

    # COEFFICIENTS
    leak1, gain1 = integrator(p.cs1, p.ci1, p.cp1, dwa.UNITS * p.c_dac_unit, p.gain1_db)
    leak2, gain2 = integrator(p.cs2, p.ci2, p.cp2, 0.0, p.gain2_db)
    b_in = p.cs1 / p.ci1
    b_dac = dwa.UNITS * p.c_dac_unit / p.ci1
    b2 = p.cs2 / p.ci2
    a1 = p.cq_x1 / p.cq_u
    a2 = p.cq_x2 / p.cq_u
    e1 = left(p.t_integrate, p.tau1_integrate)
    e2 = left(p.t_integrate, p.tau2_integrate)
    keep1 = 1.0 - left(p.t_sample, p.tau1_sample)
    keep2 = 1.0 - left(p.t_sample, p.tau2_sample)
    scale = (p.cq_th / p.cq_u) * (p.vref / loop.VREF)
    after_low = [t * scale + off + p.decision_shift for t, off in zip(loop.THRESHOLDS, p.cmp_offsets)]
    after_high = [t * scale + off - p.decision_shift for t, off in zip(loop.THRESHOLDS, p.cmp_offsets)]
    t0, t1, t2, t3 = zip(after_low, after_high)
    level = dac_levels(p)
    vmax1, vmax2 = p.vmax1, p.vmax2

    swing = bool(p.gain1_swing)
    if swing:
        e_start, e_scale, e_table = summing_node(p.gain1_swing)
        e_last = len(e_table) - 2
        e_slope = [(e_table[k + 1] - e_table[k]) * e_scale for k in range(e_last + 1)]
        c_i = p.ci1
        c_held = p.ci1 + p.cp1
        c_total = p.ci1 + p.cp1 + p.cs1 + dwa.UNITS * p.c_dac_unit

    at_u, at_x1 = noise(params, length, seed, noise_terms)
    into1 = ((u + at_u + p.offset1) * keep1).tolist()
    n2 = at_x1.tolist()
    us = u.tolist()

    codes = [0] * length
    dout = [0] * length
    sels = [0] * length
    x1s = [0.0] * length
    x2s = [0.0] * length
    ones = [dwa.popcount(c) for c in range(1 << dwa.UNITS)]
    rotated = [[dwa.selection(ptr, k) for k in range(dwa.UNITS + 1)] for ptr in range(dwa.UNITS)]
    mid = dwa.selection(dwa.RESET_PTR, dwa.RESET_CODE)

    # dwa.Pointer runs the logic until its reset is released; the tables of
    # dwa.selection then rotate it, for speed
    pointer = dwa.Pointer()
    if reset_cycles == 0:
        pointer.released = dwa.RELEASE_EDGES
    in_reset = pointer.in_reset
    ptr, out = pointer.ptr, pointer.dout
    word, code = mid, dwa.RESET_CODE
    x1 = x2 = 0.0
    for n in range(length):
        if n < reset_cycles:
            codes[n], dout[n], sels[n] = dwa.RESET_CODE, dwa.RESET_CODE, mid
            continue
        if n >= max(reset_cycles, 1):
            if in_reset:
                pointer.clock(word)
                in_reset, ptr, out = pointer.in_reset, pointer.ptr, pointer.dout
            else:
                ptr, out = (ptr + code) % dwa.UNITS, code
        dout[n] = out

        # quantizer, each comparator leaning toward its last decision
        y = us[n] + a1 * x1 + a2 * x2
        word = ((y > t0[word & 1]) | (y > t1[word >> 1 & 1]) << 1
                | (y > t2[word >> 2 & 1]) << 2 | (y > t3[word >> 3]) << 3)
        code = ones[word]
        s = mid if in_reset else rotated[ptr if use_dwa else 0][code]
        codes[n], sels[n], x1s[n], x2s[n] = code, s, x1, x2

        # phase 2: both integrators take their charge
        if swing:
            at = (x1 - e_start) * e_scale
            k = min(max(int(at), 0), e_last)
            inverse = e_slope[k]
            e1_now = e_table[k] + (x1 - e_start - k / e_scale) * inverse
            rhs = c_i * x1 + c_held * e1_now + c_i * (b_in * into1[n] - b_dac * level[s])
            target1 = (rhs - c_total * (e1_now - inverse * x1)) / (c_i + c_total * inverse)
        else:
            target1 = leak1 * x1 + gain1 * (b_in * into1[n] - b_dac * level[s])
        target2 = leak2 * x2 + gain2 * (b2 * ((x1 + n2[n]) * keep2))
        x1 = target1 - e1 * (target1 - x1)
        x2 = target2 - e2 * (target2 - x2)
        x1 = min(max(x1, -vmax1), vmax1)
        x2 = min(max(x2, -vmax2), vmax2)

    return Run(np.array(codes), np.array(dout), np.array(sels), np.array(x1s), np.array(x2s))


def is_prime(k):
    return k > 1 and all(k % d for d in range(2, math.isqrt(k) + 1))


def tone_bin(length, target_hz=TONE_HZ):
    """The prime cycle count nearest target_hz that does not divide the length."""
    centre = round(target_hz * length / FS)
    for step in range(centre):
        for k in (centre - step, centre + step):
            if is_prime(k) and length % k:
                return k
    raise ValueError(f"no prime cycle count near {target_hz} Hz for {length} samples")


def coherent_sine(dbfs, length=RECORD, lead=LEAD, target_hz=TONE_HZ):
    """(u, tone_hz): a sine of dbfs (0 dBFS = 0.9 V amplitude) with k prime
    cycles in the `length` samples after `lead` cycles of run-in."""
    k = tone_bin(length, target_hz)
    amplitude = spectrum.FULL_SCALE * 10 ** (dbfs / 20)
    phase = 2 * math.pi * k * (np.arange(lead + length) - lead) / length
    return amplitude * np.sin(phase), k * FS / length


def injected(params, u, tone_hz, seed, flicker_v2=0.0):
    """Each noise term's own sequence in band (uVrms), referred to u (int2's
    switch noise through int1: (n2[n+1] - n2[n]) Ci1/Cs1), added to the sine u
    and measured as the runs are; flicker_v2 as spectrum.measure takes it."""
    figures = {}
    for term in NOISE_TERMS:
        at_u, at_x1 = noise(params, u.size, seed, (term,))
        referred = at_u + np.append(np.diff(at_x1), 0.0) * params.ci1 / params.cs1
        known = flicker_v2 if term == "ota1_flicker" else 0.0
        figures[term] = spectrum.measure(u[LEAD:] + referred[LEAD:], tone_hz, flicker_v2=known).noise_vrms * 1e6
    return figures


@dataclass(frozen=True)
class Figures:
    sndr_db: float              # at -3.5 dBFS, every term on
    sfdr_dbc: float             # at -6 dBFS, every term on
    tone_dbfs: float            # of the -3.5 dBFS run
    noise_uvrms: float          # in band, the -3.5 dBFS run
    quantization_uvrms: float   # in band, ideal loop
    terms_uvrms: dict           # each term: in-band noise of the run with only it on
    shares_uvrms: dict          # each term: sqrt(P_term - P_quantization), signed
    injected_uvrms: dict        # each noise term: its own sequence in band, referred to u


def measure_sine(params, seed=0, length=RECORD, use_dwa=True):
    """SNDR at -3.5 dBFS and SFDR at -6 dBFS, and each term's in-band noise.

    A term at its ideal value is not run again: its figure is the ideal
    loop's. A share is negative when the run with the term came out quieter
    than the ideal loop: each record's quantization noise is a new draw, with
    a scatter of about 0.8 dB in a 2^14 record, so a share well below the
    quantization noise is not resolved. A noise term's injected figure has no
    such scatter: its sequence over the record, referred to u (int2's
    switch noise through int1: (n2[n+1] - n2[n]) Ci1/Cs1), added to the sine
    and measured as the runs are.
    """
    u, tone_hz = coherent_sine(SNDR_DBFS, length)
    u6, tone6_hz = coherent_sine(SFDR_DBFS, length)

    def spectrum_of(loop_params, noise_terms, sine=u, tone=tone_hz):
        run = simulate(params, sine, seed, use_dwa=use_dwa, noise_terms=noise_terms,
                       loop_params=loop_params)
        return spectrum.measure_codes(run.codes[LEAD:], tone)

    full = spectrum_of(params, NOISE_TERMS)
    spurs = spectrum_of(params, NOISE_TERMS, u6, tone6_hz)
    ideal = spectrum_of(IDEAL, ())
    terms, shares = {}, {}
    for term, names in TERMS.items():
        if all(getattr(params, name) == getattr(IDEAL, name) for name in names):
            result = ideal
        else:
            result = spectrum_of(only(params, term), (term,) if term in NOISE_TERMS else ())
        terms[term] = result.noise_vrms * 1e6
        excess = result.noise_vrms ** 2 - ideal.noise_vrms ** 2
        shares[term] = math.copysign(math.sqrt(abs(excess)), excess) * 1e6
    return Figures(full.sndr_db, spurs.sfdr_dbc, full.tone_dbfs, full.noise_vrms * 1e6,
                   ideal.noise_vrms * 1e6, terms, shares, injected(params, u, tone_hz, seed))


@dataclass(frozen=True)
class Measured:
    sndr_db: float              # at -3.5 dBFS
    sfdr_dbc: float             # at -6 dBFS
    tone_dbfs: float            # of the -3.5 dBFS run
    noise_uvrms: float          # in band, the -3.5 dBFS run
    terms_uvrms: dict           # in band, referred to u: each noise sequence, and the DAC's error


def dac_error(params, run):
    """The DAC's level less the ideal level of each cycle's code (V, referred to u):
    the unit mismatch that DWA shapes."""
    return np.array(dac_levels(params))[run.sel] - (run.codes - 2) * params.vref / 2


def measure(params, seed=0, length=RECORD, sfdr_length=RECORD, use_dwa=True):
    """The sign-off figures of one mismatch draw and noise seed: SNDR at
    -3.5 dBFS and SFDR at -6 dBFS, every term on, and the in-band size of each
    noise sequence and of the DAC's error, each measured alone beside the same
    sine as the run (no loop run a term).

    ota1's flicker is 1/f from FLICKER_EDGE: its part under the DC lobe is
    added from its known density (spectrum.measure).
    """
    flicker_v2 = params.flicker_vrms ** 2
    u, tone_hz = coherent_sine(SNDR_DBFS, length)
    run = simulate(params, u, seed, use_dwa=use_dwa)
    full = spectrum.measure_codes(run.codes[LEAD:], tone_hz, flicker_v2=flicker_v2)
    u6, tone6_hz = coherent_sine(SFDR_DBFS, sfdr_length)
    spurs = spectrum.measure_codes(simulate(params, u6, seed, use_dwa=use_dwa).codes[LEAD:], tone6_hz,
                                   flicker_v2=flicker_v2)
    terms = injected(params, u, tone_hz, seed, flicker_v2)
    terms["dac"] = spectrum.measure(u[LEAD:] - dac_error(params, run)[LEAD:], tone_hz).noise_vrms * 1e6
    return Measured(full.sndr_db, spurs.sfdr_dbc, full.tone_dbfs, full.noise_vrms * 1e6, terms)


def dc_mean(params, dcin_fraction, first_cycle, cycles, seed=0, reset_cycles=DC_RESET_CYCLES):
    """Mean DOUT over cycles first_cycle .. first_cycle + cycles - 1 at u = dcin_fraction x 0.9 V.

    Cycles are counted from the clock's start, as the dc bench counts them
    (window 19 .. 138, RST_N released in cycle 2); DOUT in cycle n is the
    decision of cycle n - 1.
    """
    if not math.isfinite(dcin_fraction):
        raise ValueError(f"dcin_fraction = {dcin_fraction!r} is not finite")
    if not (isinstance(first_cycle, int) and isinstance(cycles, int) and first_cycle >= 0 and cycles > 0):
        raise ValueError(f"window {first_cycle!r}, {cycles!r} must be whole numbers, cycles > 0")
    if first_cycle < reset_cycles + dwa.RELEASE_EDGES:
        raise ValueError(f"window from cycle {first_cycle} starts before the logic leaves reset "
                         f"(cycle {reset_cycles + dwa.RELEASE_EDGES})")
    u = np.full(first_cycle + cycles, dcin_fraction * loop.VREF)
    run = simulate(params, u, seed, reset_cycles=reset_cycles)
    return float(np.mean(run.dout[first_cycle:]))
