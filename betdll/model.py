"""Sampled z-domain model of the betdll loop at the update rate."""
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

TAPS = 8
CODE_MAX = 255
BANDS = 4

RESET, BAND_SETTLE, BAND_SAMPLE, ACQUIRE, LOCK, FORCED, BAND_ERR, HARMONIC = range(8)

# estimates, because ngspice devices are silent in transient and the sampler has no .noise run
SAMPLER_NOISE = 0.5e-12
REFERENCE_JITTER = 1e-12

LOCK_TOLERANCE = 25e-12
HOLD_UPDATES = 256


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    reset_updates: int = 16
    settle_updates: int = 24
    samples: int = 16
    accept: int = 12
    k_acq: int = 2
    k_lock: int = 5
    lock_window: int = 32
    balance_votes: int = 256
    balance_limit: int = 64
    rail_updates: int = 64
    harmonic_samples: int = 16
    harmonic_fails: int = 8
    trial_fails: int = 2
    restart_limit: int = 3
    strobe_sel: int = 2
    strobe_fine: int = 0


@dataclass
class Params:
    bands: dict
    offset: float = 0.0
    hysteresis: float = 0.0
    sign: int = 1
    duty_error: float = 0.0
    settle_tau: float = 0.0
    div_ratio: int = 4
    latency: int = 2
    sampler_noise: float = SAMPLER_NOISE
    reference_jitter: float = REFERENCE_JITTER
    rules: Rules = field(default_factory=Rules)


def _array(name, value, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name}: not numeric ({error})") from None
    if shape is not None and array.shape != shape:
        raise ModelError(f"{name}: shape {array.shape}, expected {shape}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name}: empty or not finite")
    return array


def _number(name, value):
    if isinstance(value, bool):
        raise ModelError(f"{name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name}: {number} is not finite")
    return number


class Band:
    """One band of the line table: delay and tap errors against code, interpolated in code."""

    def __init__(self, band, entry):
        if not isinstance(entry, dict):
            raise ModelError(f"band {band}: expected a table, got {type(entry).__name__}")
        for key in ("codes", "delay", "taps"):
            if key not in entry:
                raise ModelError(f"band {band}: no '{key}'")
        codes = _array(f"band {band} codes", entry["codes"])
        if codes.ndim != 1 or codes.size < 2 or np.any(np.diff(codes) <= 0):
            raise ModelError(f"band {band}: codes must rise, got {codes}")
        if codes[0] > 0 or codes[-1] < CODE_MAX:
            raise ModelError(f"band {band}: codes {codes[0]:g} to {codes[-1]:g} do not span 0 to {CODE_MAX}")
        delay = _array(f"band {band} delay", entry["delay"], codes.shape)
        if np.any(delay <= 0):
            raise ModelError(f"band {band}: delays must be positive")
        taps = _array(f"band {band} taps", entry["taps"], (codes.size, TAPS))
        skew = _number(f"band {band} clock_skew", entry.get("clock_skew", 0.0))

        grid = np.arange(CODE_MAX + 1)
        self.delay = PchipInterpolator(codes, delay)(grid)

        if np.any(np.abs(taps[:, -1] - delay) > 0.01 * delay):
            raise ModelError(f"band {band}: tap8 does not match the delay")

        # tap errors against an even split of the measured line
        errors = taps - np.outer(delay, np.arange(1, TAPS + 1)) / TAPS
        errors[:, -1] = 0.0
        self.tap_errors = np.column_stack([np.interp(grid, codes, errors[:, i]) for i in range(TAPS)])
        self.clock_skew = skew


class Line:
    def __init__(self, bands):
        if not isinstance(bands, dict) or not bands:
            raise ModelError("line table: expected {band: table}")
        missing = [band for band in range(BANDS) if band not in bands]
        if missing:
            raise ModelError(f"line table: bands {missing} missing")
        self.bands = [Band(band, bands[band]) for band in range(BANDS)]

    def delay(self, band, code):
        return self.bands[band].delay[code]

    def positions(self, band, code, delay):
        """Tap rise times after tap0 (tap1 to tap8) for a line of the given delay."""
        return delay * np.arange(1, TAPS + 1) / TAPS + self.bands[band].tap_errors[code]


def settle_tau(line, settle_updates, period=1 / 533e6, div_ratio=4):
    """Line time constant from the measured settling after the jump from code 255 to 16 in band 0.

    The jump decays to one code step in settle_updates updates at 533 MHz.
    """
    updates = _number("settle_updates", settle_updates)
    if updates < 0:
        raise ModelError(f"settle_updates: {updates} is negative")
    band = line.bands[0]
    jump = abs(band.delay[16] - band.delay[CODE_MAX])
    step = abs(band.delay[16] - band.delay[17])
    if updates == 0 or step <= 0 or jump <= step:
        return 0.0
    return updates * div_ratio * period / math.log(jump / step)


def params_for_corner(line_table, detector, div_ratio, settle_updates, duty_error=0.0, latency=2, **extra):
    """Model parameters from the block measurements of one corner."""
    for key in ("offset", "hysteresis", "sign"):
        if key not in detector:
            raise ModelError(f"detector: no '{key}'")
    sign = detector["sign"]
    if sign not in (1, -1):
        raise ModelError(f"detector sign {sign!r} is neither 1 nor -1")
    ratio = _number("div_ratio", div_ratio)
    if ratio < 1 or ratio != int(ratio):
        raise ModelError(f"div_ratio {div_ratio!r} is not a whole number of reference cycles")
    line = Line(line_table)
    return Params(
        bands=line_table,
        offset=_number("offset", detector["offset"]),
        hysteresis=_number("hysteresis", detector["hysteresis"]),
        sign=int(sign),
        duty_error=_number("duty_error", duty_error),
        settle_tau=settle_tau(line, settle_updates, div_ratio=int(ratio)),
        div_ratio=int(ratio),
        latency=int(latency),
        **extra,
    )


class Controller:
    """The controller's rules on clk_upd, one call of step() per rising edge."""

    def __init__(self, rules=None):
        self.rules = rules or Rules()
        self.reset()

    def reset(self):
        self.state = RESET
        self.timer = 0
        self.band = 0
        self.code = CODE_MAX
        self.k = self.rules.k_acq
        self.up = 0
        self.down = 0
        self.flush = False
        self.carry_age = self.expired
        self.borrow_age = self.expired
        self.window = 0
        self.balance = 0
        self.rail = 0
        self.tries = []
        self.hits = 0
        self.checks = 0
        self.check_fails = 0
        self.trial = False
        self.failed_trials = 0
        self.locked = False
        self.lol = False
        self.band_err = False
        self.harmonic = False
        self.carry = False
        self.borrow = False
        self.restarts = 0
        self.restarts_since_lock = 0

    @property
    def expired(self):
        return self.rules.lock_window - 1

    def preset(self, band, code):
        self.band, self.code = band, code
        self._close()

    def _close(self):
        self.state = ACQUIRE
        self.k = self.rules.k_acq
        self.up = self.down = 0
        self.flush = False
        self.carry_age = self.borrow_age = self.expired
        self.window = self.balance = 0
        self.rail = 0
        self.checks = self.check_fails = 0
        self.trial = False
        self.failed_trials = 0
        self.locked = False

    def _search(self):
        self.tries = [(0, 16), (1, 16), (2, 16), (3, 16), (3, 0)]
        self._try_next()

    def _try_next(self):
        self.band, self.code = self.tries.pop(0)
        self.state = BAND_SETTLE
        self.timer = 0
        self.locked = False
        self.k = self.rules.k_acq

    @staticmethod
    def accepted(word):
        """(q1, q2, q5, q8) = (0, 0, 1, 0), word bit i - 1 holding q_i."""
        return (word & 0b10010011) == 0b00010000

    @staticmethod
    def harmonic_free(word):
        """(q2, q6) = (0, 1) and (q3, q5) = (0, 1)."""
        return (word & 0b00110110) == 0b00110000

    def step(self, word):
        rules = self.rules
        self.carry = self.borrow = False

        if self.state == RESET:
            self.timer += 1
            if self.timer >= rules.reset_updates:
                self._search()
            return

        if self.state == BAND_SETTLE:
            self.timer += 1
            if self.timer >= rules.settle_updates:
                self.state = BAND_SAMPLE
                self.timer = 0
                self.hits = 0
            return

        if self.state == BAND_SAMPLE:
            self.hits += self.accepted(word)
            self.timer += 1
            if self.timer < rules.samples:
                return
            if self.hits >= rules.accept:
                self._close()
            elif self.tries:
                self._try_next()
            else:
                self.state = BAND_ERR
                self.band_err = True
                self.band, self.code = 0, CODE_MAX
            return

        if self.state in (BAND_ERR, FORCED):
            return

        if self.state == HARMONIC:
            self.tries = [(1, 16), (2, 16), (3, 16), (3, 0)]
            self.state = BAND_SETTLE
            self.timer = 0
            return

        self._kcounter(word)

    def _kcounter(self, word):
        rules = self.rules
        late = not word & 0x80

        # rail rule in every closed state, judged on the code before this update
        pushing_out = (self.code == 0 and not late) or (self.code == CODE_MAX and late)
        if pushing_out and self.rail >= rules.rail_updates - 1:
            self.lol = True
            self._restart(harmonic=False)
            return
        self.rail = self.rail + 1 if pushing_out else 0

        # false-lock blocks in lock, and in acquisition from a lock condition
        block_fails = None
        if self.state == LOCK or self.trial:
            self.checks += 1
            self.check_fails += not self.harmonic_free(word)
            if self.checks >= rules.harmonic_samples:
                block_fails = self.check_fails
                self.checks = self.check_fails = 0
                failed_trials = self.failed_trials + 1 if self.trial and block_fails else 0
                self.failed_trials = 0
                if block_fails >= rules.harmonic_fails or failed_trials >= rules.trial_fails:
                    self.harmonic = True
                    self._restart(harmonic=True)
                    return

        # counters and code
        modulus = 1 << self.k
        if self.flush:
            carry, borrow = self.up >= modulus, self.down >= modulus
            self.up = self.down = 0
        elif late:
            carry, borrow = self.up + 1 >= modulus, False
            self.up = 0 if carry else self.up + 1
        else:
            carry, borrow = False, self.down + 1 >= modulus
            self.down = 0 if borrow else self.down + 1
        self.carry, self.borrow = carry, borrow
        if carry and not borrow and self.code < CODE_MAX:
            self.code += 1
        elif borrow and not carry and self.code > 0:
            self.code -= 1
        was_flush = self.flush
        self.flush = False

        if self.state == ACQUIRE:
            if was_flush:
                return
            lock = (carry or self.carry_age != self.expired) and (borrow or self.borrow_age != self.expired)
            self.carry_age = 0 if carry else min(self.carry_age + 1, self.expired)
            self.borrow_age = 0 if borrow else min(self.borrow_age + 1, self.expired)

            # a clean trial declares lock, and a failed one waits for the next condition
            if block_fails is not None:
                self.trial = False
                if block_fails == 0:
                    self._declare()
                else:
                    self.failed_trials = failed_trials
            elif lock and not self.trial:
                self.trial = True
            return

        # balance window in lock
        self.balance += 1 if not late else -1
        self.window += 1
        if self.window >= rules.balance_votes:
            if abs(self.balance) > rules.balance_limit:
                self.lol = True
                self._drop()
                return
            self.window = self.balance = 0

    def _declare(self):
        self.state = LOCK
        self.locked = True
        self.k = self.rules.k_lock
        self.window = self.balance = 0
        self.restarts_since_lock = 0

    def _restart(self, harmonic):
        """Band search again after a harmonic or rail restart, or band_err once the restarts without a lock run out."""
        self.locked = False
        self.trial = False
        self.failed_trials = 0
        self.checks = self.check_fails = 0
        self.k = self.rules.k_acq
        if self.restarts_since_lock >= self.rules.restart_limit - 1:
            self.state = BAND_ERR
            self.band_err = True
            self.band, self.code = 0, CODE_MAX
            return
        self.restarts += 1
        self.restarts_since_lock += 1
        if harmonic:
            self.state = HARMONIC
            self.band, self.code = 0, 16
        else:
            self._search()

    def _drop(self):
        self.state = ACQUIRE
        self.locked = False
        self.k = self.rules.k_acq
        self.flush = True
        self.carry_age = self.borrow_age = self.expired
        self.window = self.balance = 0


class Loop:
    """The line, the samplers and the controller, stepped once an update."""

    def __init__(self, params, period, seed=1):
        self.params = params
        if params.sign not in (1, -1):
            raise ModelError(f"detector sign {params.sign!r} is neither 1 nor -1")
        self.line = Line(params.bands)
        self.controller = Controller(params.rules)
        self.random = np.random.default_rng(seed)
        self.sigma = math.hypot(params.sampler_noise, math.sqrt(2) * params.reference_jitter)
        self.set_period(period)
        self.gain = 1.0
        self.history = [(self.controller.band, self.controller.code)] * max(params.latency, 1)
        self.delay = self.line.delay(0, CODE_MAX)
        self.previous = np.zeros(TAPS, dtype=bool)

    def preset(self, band, code):
        self.controller.preset(band, code)
        self.history = [(band, code)] * max(self.params.latency, 1)
        self.delay = self.line.delay(band, code)

    def sample(self, band, code):
        """Sampler word q[8:1] as an integer, bit i - 1 holding q_i."""
        params = self.params
        positions = self.line.positions(band, code, self.delay)
        skew = self.line.bands[band].clock_skew
        high = self.period / 2 + params.duty_error

        # decision point as data minus clock skew, moved by half the hysteresis after each sampler's last decision
        point = params.offset + np.where(self.previous, -params.hysteresis / 2, params.hysteresis / 2)
        point = point + self.sigma * self.random.standard_normal(TAPS)
        lead = np.mod(skew - positions, self.period)
        risen = np.mod(lead + point, self.period) < high
        self.previous = risen.copy()
        if params.sign < 0:
            risen = ~risen
        return int(np.dot(risen, 1 << np.arange(TAPS)))

    def set_period(self, period):
        self.period = _number("period", period)
        if self.period <= 0:
            raise ModelError("period must be positive")
        tau = self.params.settle_tau
        self.alpha = math.exp(-self.period / tau) if tau > 0 else 0.0

    def sense(self, band, code):
        """The line settles towards (band, code) for one update, then the samplers vote."""
        target = self.line.delay(band, code) * self.gain
        errors = []
        for _ in range(self.params.div_ratio):
            self.delay = target + (self.delay - target) * self.alpha
            errors.append(self.delay - self.period)
        return self.sample(band, code), errors

    def step(self):
        """One update of the closed loop, the controller acting on the vote."""
        latency = self.params.latency
        band, code = self.history[-latency] if latency > 0 else (self.controller.band, self.controller.code)
        word, errors = self.sense(band, code)
        self.controller.step(word)
        self.history.append((self.controller.band, self.controller.code))
        del self.history[:-max(latency, 1)]
        return word, errors, (band, code)

    def strobe(self, band, code):
        """Strobe delay after the tap0 edge that launched it, at the controller's strobe select."""
        rules = self.params.rules
        positions = np.concatenate(([self.line.positions(band, code, self.delay)[-1] - self.period],
                                    self.line.positions(band, code, self.delay)))
        start = positions[rules.strobe_sel]
        end = positions[rules.strobe_sel + 1]
        return start + rules.strobe_fine / 8 * (end - start)


@dataclass
class Trace:
    time: np.ndarray
    code: np.ndarray
    band: np.ndarray
    state: np.ndarray
    k: np.ndarray
    locked: np.ndarray
    error: np.ndarray
    strobe: np.ndarray
    word: np.ndarray
    update_period: float
    flags: dict


def run(params, period, updates, seed=1, preset=None):
    """Run the loop for a number of updates from reset (or from a preset band and code)."""
    loop = Loop(params, period, seed)
    if preset is not None:
        loop.preset(*preset)
    columns = {name: np.zeros(updates, dtype=int) for name in ("code", "band", "state", "k", "locked", "word")}
    error = np.zeros(updates)
    strobe = np.zeros(updates)
    for n in range(updates):
        word, errors, (band, code) = loop.step()
        controller = loop.controller
        columns["code"][n] = controller.code
        columns["band"][n] = controller.band
        columns["state"][n] = controller.state
        columns["k"][n] = controller.k
        columns["locked"][n] = controller.locked
        columns["word"][n] = word
        error[n] = errors[-1]
        strobe[n] = loop.strobe(band, code)
    update_period = params.div_ratio * loop.period
    controller = loop.controller
    flags = {"lol": controller.lol, "band_err": controller.band_err, "harmonic": controller.harmonic,
             "restarts": controller.restarts}
    return Trace(time=(np.arange(updates) + 1) * update_period, error=error, strobe=strobe,
                 update_period=update_period, flags=flags, **columns)


def lock_update(trace, k_lock=5, tolerance=LOCK_TOLERANCE, hold=HOLD_UPDATES):
    """First update from which the loop stays in lock at k_lock to the end, held at least hold updates.

    With a tolerance, |e| must also stay within it from that update on.
    """
    good = (trace.locked == 1) & (trace.k == k_lock)
    if tolerance is not None:
        good &= np.abs(trace.error) <= tolerance
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if len(good) - first < hold:
        return None
    return first


def lock_time(params, period, limit, seed=1, hold=HOLD_UPDATES, tolerance=LOCK_TOLERANCE):
    """Seconds from reset to a held lock at k_lock (within tolerance), or None when the run of limit plus hold has none."""
    update_period = params.div_ratio * period
    updates = int(math.ceil(limit / update_period)) + hold
    trace = run(params, period, updates, seed)
    first = lock_update(trace, params.rules.k_lock, tolerance, hold)
    if first is None:
        return None, trace
    return float(trace.time[first]), trace


def wander(params, period, cycles=100_000, seed=1, limit=40e-6, settle=HOLD_UPDATES):
    """Peak-to-peak strobe phase over cycles reference cycles at k_lock, taken after lock from reset has held settle updates."""
    loop = Loop(params, period, seed)
    controller = loop.controller
    held = 0
    for _ in range(int(math.ceil(limit / (params.div_ratio * loop.period)))):
        loop.step()
        held = held + 1 if controller.locked and controller.k == params.rules.k_lock else 0
        if held >= settle:
            break
    else:
        raise ModelError(f"no lock at {1e-6 / loop.period:.0f} MHz within {limit * 1e6:g} us, so no wander")

    strobe = np.zeros(int(math.ceil(cycles / params.div_ratio)))
    for n in range(strobe.size):
        _, _, (band, code) = loop.step()
        if not (controller.locked and controller.k == params.rules.k_lock):
            raise ModelError(f"lock lost during the wander run at {1e-6 / loop.period:.0f} MHz")
        strobe[n] = loop.strobe(band, code)
    return float(strobe.max() - strobe.min())


def phase_step_run(params, period, band, start_code, cycles, seed=1):
    """Phase error e = D - T for every reference cycle from a preset band and code at k_acq (no band search)."""
    loop = Loop(params, period, seed)
    loop.preset(band, start_code)
    errors = []
    while len(errors) < cycles:
        _, cycle_errors, _ = loop.step()
        errors.extend(cycle_errors)
    errors = np.array(errors[:cycles])
    times = np.arange(cycles) * loop.period
    return times, errors
