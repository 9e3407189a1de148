"""Sampled five-path model: the bank as a linear periodic system driven by the fitted gates.

Each path k is the ladder

    in --[g_in,k(t) + R1]-- v1 --[R2]-- v2 --[g_out,k(t)]-- out
                            C1          C2

where g(t) is the switch's on-resistance law applied to its gate voltage
p_k(t), a trapezoid of fitted peak, width, edges and position. The input node
(source Rs and the switches' junctions, C_in) and the output node (load,
junctions and wiring, C_out) are states of their own, so the output node
carries the previous path's charge into the next. With the period cut into M
steps, in each of which every conductance is held, the states

    x = [v_in, v1_1..v1_5, v2_1..v2_5, v_out],   C x' = -G(t) x + b u(t)

are a linear periodic system. For an input u = exp(jwt) the output is

    v_out(t) = sum_n Y_n(w) exp(j (w + n ws) t),

Y_0 being the transfer at the tone's own frequency and Y_n (n = -4..4) the
harmonic responses. Within a step the solution is exact, so the only
approximation is holding each conductance for one step.
"""

from dataclasses import dataclass, replace

import numpy as np

PHASES = 5
OFFSET_HZ = 1.5e9
HARMONICS = range(-4, 5)


class ModelError(Exception):
    """Terms that cannot make a model."""


@dataclass(frozen=True)
class Switch:
    """On-conductance law g = beta (vg - vt)^alpha above vt, zero below."""

    beta: float
    vt: float
    alpha: float

    def conductance(self, vg):
        overdrive = np.maximum(np.asarray(vg, dtype=float) - self.vt, 0.0)
        return np.where(overdrive > 0, self.beta * overdrive ** self.alpha, 0.0)

    def resistance(self, vg):
        with np.errstate(divide="ignore"):
            return 1.0 / self.conductance(vg)


@dataclass(frozen=True)
class Pulse:
    """Trapezoid gate: width between the half-peak points, full 0-to-peak edges, centre time."""

    peak: float
    width: float
    rise: float
    fall: float
    centre: float

    def voltage(self, time, period):
        # time from the centre, wrapped into one period
        t = (np.asarray(time, dtype=float) - self.centre + period / 2) % period - period / 2
        up = np.clip((t + self.width / 2) / self.rise + 0.5, 0, 1) if self.rise > 0 \
            else (t >= -self.width / 2).astype(float)
        down = np.clip((self.width / 2 - t) / self.fall + 0.5, 0, 1) if self.fall > 0 \
            else (t < self.width / 2).astype(float)
        return self.peak * np.minimum(up, down)


@dataclass(frozen=True)
class Path:
    r1: float
    c1: float
    r2: float
    c2: float
    switch_in: Switch
    switch_out: Switch


@dataclass(frozen=True)
class Terms:
    """Every term of the model at one corner."""

    fc: float
    paths: tuple
    pulses: tuple
    c_in: float
    c_out: float
    r_source: float = 50.0
    tune_v: tuple = ()
    tune_hz: tuple = ()

    def check(self):
        if len(self.paths) != PHASES or len(self.pulses) != PHASES:
            raise ModelError(f"{len(self.paths)} paths and {len(self.pulses)} pulses, expected {PHASES} of each")
        values = [self.fc, self.c_in, self.c_out, self.r_source]
        for path in self.paths:
            values += [path.r1, path.c1, path.r2, path.c2]
        if not all(np.isfinite(values)) or min(values) < 0:
            raise ModelError("a term is negative or not finite")
        if not self.fc > 0 or not self.c_out > 0 or not self.c_in > 0 or not self.r_source > 0:
            raise ModelError("fc, C_in, C_out and the source resistance must be positive")
        if not all(path.r2 > 0 for path in self.paths):
            raise ModelError("R2 must be positive in every path")
        return self

    @property
    def period(self):
        return 1.0 / self.fc


# Periodic conductances

def gate_voltages(terms, times):
    """p_k(t) for every phase, shape (PHASES, len(times))."""
    return np.array([pulse.voltage(times, terms.period) for pulse in terms.pulses])


def branch_conductances(terms, times):
    """Input branch (switch in series with R1) and output switch conductances, (PHASES, len(times))."""
    gates = gate_voltages(terms, times)
    g_in = np.array([path.switch_in.conductance(gate) for path, gate in zip(terms.paths, gates)])
    g_out = np.array([path.switch_out.conductance(gate) for path, gate in zip(terms.paths, gates)])
    r1 = np.array([path.r1 for path in terms.paths])[:, None]
    return g_in / (1 + g_in * r1), g_out


def harmonic_weights(terms, harmonics=range(0, 5), steps=2000, phase=0):
    """|c_l / c_0|^2 of one path's input switching function, its Fourier series.

    For a rectangular pulse of duty D this is sinc^2(l D), the weight of the
    passband at l fc against the one at DC."""
    times = (np.arange(steps) + 0.5) * terms.period / steps
    g_in, _ = branch_conductances(terms, times)
    switching = g_in[phase]
    coefficients = np.array([np.mean(switching * np.exp(-2j * np.pi * l * np.arange(steps) / steps))
                             for l in harmonics])
    if coefficients[0] == 0:
        raise ModelError("the switch never conducts")
    return np.abs(coefficients / np.mean(switching)) ** 2


# State matrices

IN = 0
OUT = 2 * PHASES + 1
STATES = 2 * PHASES + 2


def _v1(k):
    return 1 + k


def _v2(k):
    return 1 + PHASES + k


def conductance_matrices(terms, g_in, g_out):
    """G for every step (steps, STATES, STATES) from the branch conductances (PHASES, steps)."""
    steps = g_in.shape[1]
    G = np.zeros((steps, STATES, STATES))

    def branch(a, b, g):
        G[:, a, a] += g
        G[:, b, b] += g
        G[:, a, b] -= g
        G[:, b, a] -= g

    G[:, IN, IN] += 1 / terms.r_source
    for k, path in enumerate(terms.paths):
        branch(IN, _v1(k), g_in[k])
        branch(_v1(k), _v2(k), np.full(steps, 1 / path.r2))
        branch(_v2(k), OUT, g_out[k])
    return G


def capacitances(terms):
    c = np.empty(STATES)
    c[IN] = terms.c_in
    c[OUT] = terms.c_out
    for k, path in enumerate(terms.paths):
        c[_v1(k)] = path.c1
        c[_v2(k)] = path.c2
    if not (c > 0).all():
        raise ModelError("every node needs a positive capacitance")
    return c


@dataclass
class Periodic:
    """The system over one period: per step eigenvectors, eigenvalues and input weights."""

    terms: Terms
    steps: int
    h: float
    vectors: np.ndarray       # V, (steps, N, N), A = V diag(lam) V^-1
    inverse: np.ndarray       # V^-1
    rates: np.ndarray         # lam, (steps, N)
    drive: np.ndarray         # V^-1 b / C, (steps, N)
    transitions: np.ndarray   # Phi_m = exp(A_m h)


def periodic_system(terms, steps=400):
    terms.check()
    h = terms.period / steps
    middles = (np.arange(steps) + 0.5) * h
    g_in, g_out = branch_conductances(terms, middles)
    G = conductance_matrices(terms, g_in, g_out)
    c = capacitances(terms)

    # A = -C^-1 G is similar to the symmetric S = -D^-1 G D^-1 with D = sqrt(C),
    # so its eigenvalues are real and eigh is safe.
    d = np.sqrt(c)
    S = -G / d[None, :, None] / d[None, None, :]
    rates, Q = np.linalg.eigh(S)
    vectors = Q / d[None, :, None]
    inverse = np.transpose(Q, (0, 2, 1)) * d[None, None, :]
    b = np.zeros(STATES)
    b[IN] = 1 / (terms.r_source * terms.c_in)
    drive = inverse @ b
    transitions = (vectors * np.exp(rates * h)[:, None, :]) @ inverse
    return Periodic(terms, steps, h, vectors, inverse, rates, drive, transitions)


def _step_integral(rates, omega, h):
    """int_0^h exp(lam (h - tau)) exp(j w tau) dtau = (exp(j w h) - exp(lam h)) / (j w - lam).

    Close to j w = lam the difference cancels, so the series form
    h exp(lam h) expm1(x) / x with x = (j w - lam) h is used there."""
    s = 1j * omega[:, None] - rates[None, :]
    x = s * h
    near = np.abs(x) < 1e-3
    safe_s = np.where(near, 1.0, s)
    safe_x = np.where(near, x, 1.0)
    direct = (np.exp(1j * omega * h)[:, None] - np.exp(rates * h)[None, :]) / safe_s
    tiny = np.abs(safe_x) < 1e-12
    ratio = np.where(tiny, 1.0, np.expm1(safe_x) / np.where(tiny, 1.0, safe_x))
    series = h * np.exp(rates * h)[None, :] * ratio
    return np.where(near, series, direct)


def harmonic_responses(system, freqs, harmonics=HARMONICS):
    """Y_n(f) for each n in harmonics: output at f + n fc per unit input at f, (len(harmonics), F)."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    omega = 2 * np.pi * freqs
    steps, h = system.steps, system.h
    times = np.arange(steps) * h
    rotate = np.exp(-1j * omega * h)[:, None]

    # forced part from a zero start, and the output row of the free part
    z = np.zeros((freqs.size, STATES), dtype=complex)
    forced = np.empty((steps, freqs.size), dtype=complex)
    free_row = np.empty((steps, STATES))
    product = np.eye(STATES)
    for m in range(steps):
        forced[m] = z[:, OUT]
        free_row[m] = product[OUT]
        weights = _step_integral(system.rates[m], omega, h) * system.drive[m][None, :]
        z = rotate * (z @ system.transitions[m].T + weights @ system.vectors[m].T)
        product = system.transitions[m] @ product

    # periodic steady state: z_M = z_0
    loop = np.eye(STATES)[None] - np.exp(-1j * omega * system.terms.period)[:, None, None] * product[None]
    start = np.linalg.solve(loop, z[:, :, None])[:, :, 0]

    # z_m[out] = forced_m + exp(-j w t_m) (row_m . z_0)
    free = np.exp(-1j * np.outer(times, omega)) * (free_row @ start.T)
    samples = forced + free
    fs = system.terms.fc
    return np.array([np.mean(samples * np.exp(-2j * np.pi * n * fs * times)[:, None], axis=0)
                     for n in harmonics])


def simulate(system, source, periods):
    """Output for a source voltage u(t) given as a function of time, from rest.

    Each step holds u at its middle, so x_{m+1} = Phi_m x_m + V (exp(lam h) - 1) / lam V^-1 b u_m."""
    steps, h = system.steps, system.h
    rates = system.rates
    held = np.where(np.abs(rates) * h < 1e-12, h, np.expm1(rates * h) / np.where(rates == 0, 1.0, rates))
    inputs = np.einsum("mij,mj->mi", system.vectors, held * system.drive)
    count = int(periods) * steps
    times = np.arange(count + 1) * h
    u = source(times[:-1] + h / 2)
    out = np.empty(count + 1)
    x = np.zeros(STATES)
    out[0] = 0.0
    for index in range(count):
        m = index % steps
        x = system.transitions[m] @ x + inputs[m] * u[index]
        out[index + 1] = x[OUT]
    return times, out


def transfer(system, freqs):
    """Y_0(f), the output at the input's own frequency."""
    return harmonic_responses(system, freqs, harmonics=[0])[0]


def gain_db(transfer_values):
    """Gain relative to half the source's open-circuit voltage."""
    with np.errstate(divide="ignore"):
        return 20 * np.log10(2 * np.abs(transfer_values))


# Figures

def band(system, span=None, step=2e6):
    """-3 dB band about fc under the peak near fc, and the group delay inside it.

    The search runs to half of fc on each side, short of the passbands at DC
    and 2 fc."""
    fc = system.terms.fc
    span = 0.5 * fc if span is None else span
    offsets = np.arange(-span, span + step / 2, step)
    values = transfer(system, fc + offsets)
    gains = gain_db(values)
    near = np.abs(offsets) <= 0.3 * span
    top = int(np.flatnonzero(near)[np.argmax(gains[near])])
    peak = gains[top]

    def edge(direction):
        index = top
        while 0 <= index + direction < offsets.size:
            index += direction
            if gains[index] < peak - 3:
                before = index - direction
                return offsets[before] + (peak - 3 - gains[before]) * \
                    (offsets[index] - offsets[before]) / (gains[index] - gains[before])
        raise ModelError(f"the gain does not fall 3 dB within {span / 1e9:g} GHz of fc")

    lower, upper = edge(-1), edge(+1)
    phase = np.unwrap(np.angle(values))
    delay = -np.gradient(phase, 2 * np.pi * offsets)
    inside = (offsets >= lower) & (offsets <= upper)
    return {
        "peak_db": peak,
        "bw_lo_ghz": lower / 1e9,
        "bw_hi_ghz": upper / 1e9,
        "bw_ghz": (upper - lower) / 1e9,
        "gd_centre_ps": float(np.interp(0.0, offsets, delay)) * 1e12,
        "gd_variation_ps": float(delay[inside].max() - delay[inside].min()) * 1e12,
    }


def centre_figures(system, offset=OFFSET_HZ):
    fc = system.terms.fc
    centre, lower, upper = transfer(system, [fc, fc - offset, fc + offset])
    figures = {
        "gain_db": float(gain_db(centre)),
        "reject_lo_db": float(gain_db(centre) - gain_db(lower)),
        "reject_hi_db": float(gain_db(centre) - gain_db(upper)),
    }
    figures["reject_db"] = min(figures["reject_lo_db"], figures["reject_hi_db"])
    return figures


def image(system):
    """A real tone exactly at fc also reaches fc from its -fc half through Y_2.

    Its share depends on the tone's phase against the clock, so the gain of a
    real tone at fc lies within 2 (|Y_0| -+ |Y_2(-fc)|)."""
    fc = system.terms.fc
    centre = transfer(system, [fc])[0]
    folded = harmonic_responses(system, [-fc], harmonics=[2])[0][0]
    with np.errstate(divide="ignore"):
        return {
            "image_db": float(20 * np.log10(abs(folded) / abs(centre))),
            "gain_phase_min_db": float(gain_db(abs(centre) - abs(folded))),
            "gain_phase_max_db": float(gain_db(abs(centre) + abs(folded))),
        }


def noise_folding(system, harmonics=range(-10, 11)):
    """Source noise folded onto fc from every harmonic band, over the source noise at fc alone.

    The output at fc collects the input at fc - n fc through Y_n, so the
    source's white noise reaches it sum_n |Y_n(fc - n fc)|^2 times, against
    |Y_0(fc)|^2 for the signal. Five matched paths fold only from n a multiple
    of five (4 fc and 6 fc onto fc), so the sum runs past n = 5."""
    fc = system.terms.fc
    total = 0.0
    for n in harmonics:
        total += abs(harmonic_responses(system, [fc - n * fc], harmonics=[n])[0][0]) ** 2
    signal = abs(transfer(system, [fc])[0]) ** 2
    return total / signal


def tuning_law(terms):
    """Quadratic through the fitted ring frequencies against tune voltage."""
    if len(terms.tune_v) < 3:
        raise ModelError("the tuning law needs three tune voltages")
    return np.polyfit(terms.tune_v, terms.tune_hz, 2)


def tuning_span_pct(terms):
    law = tuning_law(terms)
    low, high = np.polyval(law, min(terms.tune_v)), np.polyval(law, max(terms.tune_v))
    return 100 * (low - high) / np.polyval(law, 0.95)


# Idealised terms, for the error budget

def mean_path(terms):
    """Every path replaced by the average path, every switch law by the first path's."""
    paths = terms.paths
    average = Path(
        r1=float(np.mean([p.r1 for p in paths])), c1=float(np.mean([p.c1 for p in paths])),
        r2=float(np.mean([p.r2 for p in paths])), c2=float(np.mean([p.c2 for p in paths])),
        switch_in=paths[0].switch_in, switch_out=paths[0].switch_out)
    return replace(terms, paths=(average,) * PHASES)


def no_skew(terms):
    """Pulses centred exactly a fifth of the period apart, in their fitted order."""
    period = terms.period
    order = np.argsort([pulse.centre % period for pulse in terms.pulses])
    first = terms.pulses[order[0]].centre
    pulses = list(terms.pulses)
    for slot, k in enumerate(order):
        pulses[k] = replace(pulses[k], centre=first + slot * period / PHASES)
    return replace(terms, pulses=tuple(pulses))


def no_edges(terms):
    """Rectangular pulses of the fitted half-peak width."""
    return replace(terms, pulses=tuple(replace(p, rise=0.0, fall=0.0) for p in terms.pulses))


def same_pulses(terms):
    """Every pulse given the average peak, width and edges, at its own centre."""
    pulses = terms.pulses
    mean = {name: float(np.mean([getattr(p, name) for p in pulses])) for name in ("peak", "width", "rise", "fall")}
    return replace(terms, pulses=tuple(replace(p, **mean) for p in pulses))


def fixed_switches(terms):
    """Each switch at its on-resistance at the pulse's peak whenever its gate is above threshold."""
    paths = []
    for path, pulse in zip(terms.paths, terms.pulses):
        fixed = {}
        for name in ("switch_in", "switch_out"):
            law = getattr(path, name)
            fixed[name] = Switch(beta=float(law.conductance(pulse.peak)), vt=law.vt, alpha=0.0)
        paths.append(replace(path, **fixed))
    return replace(terms, paths=tuple(paths))


def fifth_pulses(terms):
    """Every pulse a fifth of the period wide at half its peak, edges kept."""
    return replace(terms, pulses=tuple(replace(p, width=terms.period / PHASES) for p in terms.pulses))


def light_output(terms, c_out=1e-15):
    """The output node's charge sharing removed."""
    return replace(terms, c_out=c_out)


IDEALISED = {
    "switch law": fixed_switches,
    "pulse width": fifth_pulses,
    "edges": no_edges,
    "skew": no_skew,
    "pulse spread": same_pulses,
    "path mismatch": mean_path,
    "output node": light_output,
}


def error_budget(terms, steps=400):
    """What each fitted term costs: the model's figures with the term, less with it made ideal."""
    base = centre_figures(periodic_system(terms, steps))
    budget = {}
    for name, idealise in IDEALISED.items():
        other = centre_figures(periodic_system(idealise(terms), steps))
        budget[name] = {key: base[key] - other[key] for key in ("gain_db", "reject_db")}
    return base, budget


def ideal_terms(fc, r_on, r1, c1, r2, c2, c_in, c_out, duty=0.19, r_source=50.0, peak=1.2):
    """Ideal switches of fixed resistance, rectangular pulses of one duty, no skew."""
    law = Switch(beta=1 / r_on, vt=peak / 2, alpha=0.0)
    path = Path(r1=r1, c1=c1, r2=r2, c2=c2, switch_in=law, switch_out=law)
    period = 1 / fc
    pulses = tuple(Pulse(peak=peak, width=duty * period, rise=0.0, fall=0.0,
                         centre=(k / PHASES + duty / 2) * period) for k in range(PHASES))
    return Terms(fc=fc, paths=(path,) * PHASES, pulses=pulses, c_in=c_in, c_out=c_out, r_source=r_source)


def steps_for(duty, minimum=400):
    """A step count that puts the edges of a rectangular pulse on step boundaries."""
    steps = minimum
    while abs(duty * steps - round(duty * steps)) > 1e-9 or steps % PHASES:
        steps += 1
    return steps
