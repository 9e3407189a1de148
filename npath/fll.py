"""Loop model: the frequency-locked loop's algorithm on counts, and the lock it gives."""

from dataclasses import dataclass, replace
import math

import numpy as np

REF_HZ = 38.4e6
PRESCALE = 16
CODES = 64
TOP_CODE = CODES - 1
RESET_CODE = 32
SEARCH_BITS = 6
SEARCH_WINDOW = 256
TRACK_WINDOW = 512
LOCK_WINDOWS = 4
# Once locked, each counted window is followed by this many windows with the
# clock tap shut, which count nothing.
REST_WINDOWS = 3

# Gated reference cycles a window takes beyond its gate: two of ck_en before
# the gate opens, then four from its close to the read, and the read itself.
GATE_OPEN = 2
READ_DELAY = 4
WINDOW_OVERHEAD = GATE_OPEN + READ_DELAY + 1

# Reference cycles from lock_en rising to the first gated clock edge: the
# two-flop synchroniser and the clock gate's latch.
START_CYCLES = 3


class LoopError(ValueError):
    """A law or a target that the loop model cannot take."""


def target_count(n, window):
    """The count of a ring exactly at N f_ref over a window: N W / P."""
    return n * window // PRESCALE


def dead_band(n):
    """Half-width of the tracking band in counts, N/16 + 1."""
    return n // 16 + 1


def window_count(ring_hz, window, phase=0.0):
    """ckdiv edges counted over a window of reference cycles.

    The gate lasts W / f_ref and the prescaled ring runs at f / P, so the count is
    the whole number of ckdiv periods in the gate, or one more, as the phase of
    the first ckdiv edge in the gate falls (phase in [0, 1))."""
    if not 0.0 <= phase < 1.0:
        raise LoopError(f"count phase {phase} is outside [0, 1)")
    return math.floor(window * ring_hz / (PRESCALE * REF_HZ) + phase)


@dataclass(frozen=True)
class State:
    """What the loop logic holds between windows."""
    code: int = RESET_CODE
    search_bit: int = SEARCH_BITS - 1
    in_band: int = 0
    locked: bool = False
    slow: bool = False
    fast: bool = False
    search_window: int = SEARCH_WINDOW
    track_window: int = TRACK_WINDOW

    @property
    def searching(self):
        return self.search_bit >= 0

    @property
    def window(self):
        return self.search_window if self.searching else self.track_window

    @property
    def windows_to_next_count(self):
        """Windows from one counted window's start to the next's."""
        return 1 + REST_WINDOWS if self.locked else 1

    @property
    def flag(self):
        """-1 while slow, +1 while fast, 0 otherwise."""
        return int(self.fast) - int(self.slow)


def step(state, count, n):
    """The state after one kept window that counted `count`, for target N."""
    if state.searching:
        # A ring still too fast keeps the bit on trial, because a higher code is
        # a higher tune and a slower ring.
        bit = state.search_bit
        code = state.code if count > target_count(n, state.search_window) else state.code & ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        return replace(state, code=code, search_bit=bit - 1)

    target, band = target_count(n, state.track_window), dead_band(n)
    above = count > target + band
    below = count + band < target
    code = state.code
    if above and code < TOP_CODE:
        code += 1
    if below and code > 0:
        code -= 1
    in_band = 0 if (above or below) else min(state.in_band + 1, LOCK_WINDOWS)
    return replace(state, code=code, search_bit=-1, in_band=in_band, locked=in_band == LOCK_WINDOWS,
                   slow=below and state.code == 0, fast=above and state.code == TOP_CODE)


@dataclass(frozen=True)
class Window:
    """One window of a lock: the state it started from, its count and the state after it."""
    start_s: float
    before: State
    count: int
    after: State


@dataclass(frozen=True)
class Lock:
    """A lock from reset: its windows, where it settled and how long it took."""
    n: int
    windows: tuple
    ring_hz: float
    settle_s: float

    @property
    def state(self):
        return self.windows[-1].after

    @property
    def error_pct(self):
        return 100 * (self.ring_hz / (self.n * REF_HZ) - 1)


def law_check(law_hz):
    law = np.asarray(law_hz, dtype=float)
    if law.shape != (CODES,):
        raise LoopError(f"a law has {CODES} frequencies, one a code, not {law.shape}")
    if not np.all(np.isfinite(law)) or np.any(law <= 0):
        raise LoopError("a law's frequencies must be finite and positive")
    return law


def lock(law_hz, n, phase=0.0, max_windows=40, search_window=SEARCH_WINDOW, track_window=TRACK_WINDOW):
    """Run the loop from reset on a ring whose frequency at each code is law_hz.

    It runs until `locked`, `slow` or `fast` rises, or for max_windows windows.
    settle_s is the time from lock_en rising to the read of that window, or
    infinite if none rose."""
    law = law_check(law_hz)
    if not 1 <= n <= 255:
        raise LoopError(f"target N = {n} is outside 1 to 255")
    state = State(search_window=search_window, track_window=track_window)
    time = START_CYCLES / REF_HZ
    windows = []
    settle = math.inf
    for _ in range(max_windows):
        count = window_count(law[state.code], state.window, phase)
        after = step(state, count, n)
        windows.append(Window(time, state, count, after))
        time += (state.window + WINDOW_OVERHEAD) / REF_HZ
        state = after
        if state.locked or state.slow or state.fast:
            settle = time
            break
    return Lock(n=n, windows=tuple(windows), ring_hz=float(law[state.code]), settle_s=settle)


COUNT_PHASES = (0.0, 0.25, 0.5, 0.75)


def worst_lock(law_hz, n):
    """The lock with the largest frequency error over the count's phases."""
    locks = [lock(law_hz, n, phase) for phase in COUNT_PHASES]
    return max(locks, key=lambda result: (abs(result.error_pct), result.settle_s))


def ring_law(tune_v, tune_hz, dac_v):
    """Ring frequency at each code: the tuning law, a parabola through the ring's
    three tune points, taken at the DAC's level for that code."""
    tune_v, tune_hz, dac_v = (np.asarray(a, dtype=float) for a in (tune_v, tune_hz, dac_v))
    if tune_v.shape != (3,) or tune_hz.shape != (3,):
        raise LoopError("the tuning law needs three tune points")
    if dac_v.shape != (CODES,):
        raise LoopError(f"the DAC's law has {CODES} levels, not {dac_v.shape}")
    coefficients = np.polyfit(tune_v, tune_hz, 2)
    return law_check(np.polyval(coefficients, dac_v))


def law_offsets_pct(tune_v, tune_hz, core_v, core_hz):
    """The tuning law against the extracted core's ring at the core's tune
    points, in percent, and the one farthest from zero, sign kept."""
    tune_v, tune_hz, core_v, core_hz = (np.asarray(a, dtype=float) for a in (tune_v, tune_hz, core_v, core_hz))
    if tune_v.shape != (3,) or tune_hz.shape != (3,):
        raise LoopError("the tuning law needs three tune points")
    if core_v.shape != core_hz.shape or core_v.size == 0:
        raise LoopError("the core's tune points and frequencies do not pair up")
    if not (np.isfinite(core_hz).all() and (core_hz > 0).all()):
        raise LoopError("the core's ring frequencies must be positive")
    law = np.polyval(np.polyfit(tune_v, tune_hz, 2), core_v)
    offsets = 100 * (law / core_hz - 1)
    return offsets, float(offsets[np.argmax(np.abs(offsets))])


def in_range_target(law_hz):
    """The N nearest the middle of the law's frequency range."""
    law = law_check(law_hz)
    return int(round((law.max() + law.min()) / 2 / REF_HZ))


def lock_range(law_hz):
    """Every N that the loop locks on this law at each of the count's phases."""
    law = law_check(law_hz)
    # A target more than one N outside the law's range can't fall in the band.
    lowest = max(1, math.floor(law.min() / REF_HZ) - 2)
    highest = min(255, math.ceil(law.max() / REF_HZ) + 2)
    return [n for n in range(lowest, highest + 1)
            if all(lock(law, n, phase).state.locked for phase in COUNT_PHASES)]
