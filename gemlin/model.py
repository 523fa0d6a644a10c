# ---------------------------------------------------------------------------
# model.py    Phase-domain model of the Gemlin loop
# ---------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS    = 32
TAPS     = 4
WINDOW   = 0.30        # Vdiff reach of the control window (V)

# The charge follows the small-signal gain near balance and the measured
# curve beyond a few times this error.
SMALL_SIGNAL_REACH = 10e-12

# Half-width of tap_sampler's near window around the sampling edge
NEAR_WINDOW = 25e-12

# Patterns the search takes as a line shorter than the period. 0000 is left
# out, because static nodes read it too.
FAST_PATTERNS = ((0, 0, 0, 1), (0, 0, 1, 1))


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass
class Parameters:
    """Loop parameters of one corner, in SI units.

    pump_up is the current on each control node while an up pulse shortens
    the line, pump_down while a dn pulse lengthens it, both against Vdiff.
    charge is what the detector and pumps put on each control node in one
    cycle (shortening positive) against the tap4 error in charge_error,
    measured at charge_vdiff. small_signal_gain is the slope of that charge
    near zero error while the error shrinks by a tenth a cycle, at
    small_signal_vdiff, the lock point of the band where it was measured
    (None in a set that refers it to charge_vdiff). Each tuning curve is a
    dict of band, frequency (Hz), vdiff (V) and delay (s). Each loss row is a dict of ratio (line delay over
    period) and levels, the node level of s1 to s4 from that ratio on, or
    None where the node still toggles. The line's bias follows Vdiff after
    bias_delay through one pole of time constant bias_tau.
    supply_sensitivity is the whole line's delay change per volt of vdd at
    fixed Vdiff (s/V, signed), in the band and at the Vdiff of lock at
    500 MHz, or None where the bench that wrote the set did not measure it.
    """

    corner:            str
    run:               dict
    vdd:               float
    capacitance:       float
    pump_vdiff:        list
    pump_up:           list
    pump_down:         list
    charge_vdiff:      float
    charge_error:      list
    charge:            list
    small_signal_gain: float
    band_delay:        list
    tuning:            list
    loss:              list
    flag_high:         float
    flag_low:          float
    start_vdiff:       float
    preset_tau:        float
    bias_tau:          float
    bias_delay:        float
    supply_sensitivity: object
    small_signal_vdiff: object = None

    @property
    def gain_vdiff(self):
        """Vdiff at which small_signal_gain holds."""
        return self.charge_vdiff if self.small_signal_vdiff is None else self.small_signal_vdiff

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError("%s: no parameter set (%s)" % (path, error)) from error
        if not isinstance(data, dict):
            raise ValueError("%s: not a parameter set" % path)
        names = {item.name for item in fields(cls)}
        optional = {"small_signal_vdiff"}
        missing = sorted(names - optional - set(data))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ValueError("%s: missing %s, unknown %s" % (path, missing or "none", unknown or "none"))
        parameters = cls(**data)
        parameters.check()
        return parameters

    def check(self):
        scalars = ("vdd", "capacitance", "charge_vdiff", "small_signal_gain", "flag_high", "flag_low",
                   "start_vdiff", "preset_tau", "bias_tau", "bias_delay")
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError("%s must be a finite number, not %r" % (name, value))
        sensitivity = self.supply_sensitivity
        if sensitivity is not None and (isinstance(sensitivity, bool) or not isinstance(sensitivity, (int, float))
                                        or not abs(sensitivity) < 1e-6):
            raise ValueError("supply_sensitivity must be None or a finite delay per volt below 1 us/V, not %r"
                             % (sensitivity,))
        if not 0 <= self.bias_delay < 20e-9:
            raise ValueError("bias_delay must lie between 0 and 20 ns, not %r" % self.bias_delay)
        for name in ("vdd", "capacitance", "small_signal_gain", "preset_tau", "bias_tau"):
            if getattr(self, name) <= 0:
                raise ValueError("%s must be positive" % name)
        if not isinstance(self.run, dict) or not {"corner", "commit", "command"} <= set(self.run):
            raise ValueError("run must name the corner, commit and command that measured the set")
        if not self.flag_low < 0 < self.flag_high:
            raise ValueError("the window flags must lie either side of Vdiff = 0")

        pump = [np.asarray(getattr(self, name), dtype=float) for name in ("pump_vdiff", "pump_up", "pump_down")]
        if not (pump[0].ndim == 1 and pump[0].size >= 2 and all(p.shape == pump[0].shape for p in pump)):
            raise ValueError("pump tables must be equal lists of two points or more")
        if not all(np.all(np.isfinite(p)) for p in pump) or np.any(np.diff(pump[0]) <= 0):
            raise ValueError("pump_vdiff must rise and every pump figure be finite")
        if np.any(pump[1] < 0) or np.any(pump[2] < 0):
            raise ValueError("pump currents must not be negative")

        error = np.asarray(self.charge_error, dtype=float)
        charge = np.asarray(self.charge, dtype=float)
        if error.ndim != 1 or error.shape != charge.shape or error.size < 4 or np.any(np.diff(error) <= 0):
            raise ValueError("charge_error must rise and match charge, four points or more")
        if not np.all(np.isfinite(charge)) or not charge[0] < 0 < charge[-1]:
            raise ValueError("charge must change sign over charge_error")
        if not pump[0][0] <= self.charge_vdiff <= pump[0][-1]:
            raise ValueError("charge_vdiff lies outside the pump tables")
        held = self.small_signal_vdiff
        if held is not None and (isinstance(held, bool) or not isinstance(held, (int, float))
                                 or not pump[0][0] <= held <= pump[0][-1]):
            raise ValueError("small_signal_vdiff must be None or a Vdiff within the pump tables, not %r" % (held,))

        # a band that was not measured holds NaN
        delays = np.asarray(self.band_delay, dtype=float)
        known = delays[~np.isnan(delays)] if delays.shape == (BANDS,) else delays
        if delays.shape != (BANDS,) or known.size == 0 or np.any(known <= 0) or not np.all(np.isfinite(known)) \
                or np.any(np.diff(known) <= 0):
            raise ValueError("band_delay must hold %d positive delays that rise, NaN where not measured" % BANDS)

        if not self.tuning:
            raise ValueError("no tuning curve")
        for curve in self.tuning:
            vdiff = np.asarray(curve["vdiff"], dtype=float)
            delay = np.asarray(curve["delay"], dtype=float)
            if not 0 <= int(curve["band"]) < BANDS or not curve["frequency"] > 0:
                raise ValueError("tuning curve with band %r, frequency %r" % (curve["band"], curve["frequency"]))
            if vdiff.shape != delay.shape or vdiff.size < 3 or np.any(np.diff(vdiff) <= 0):
                raise ValueError("tuning curve of band %d needs rising vdiff points" % curve["band"])
            if not np.all(np.isfinite(delay)) or np.any(delay <= 0) or not vdiff[0] < 0 < vdiff[-1]:
                raise ValueError("tuning curve of band %d must span Vdiff = 0 with positive delays" % curve["band"])

        ratios = [row["ratio"] for row in self.loss]
        if np.any(np.diff(ratios) <= 0) or any(not r > 0 for r in ratios):
            raise ValueError("loss rows must rise in ratio")
        for row in self.loss:
            if len(row["levels"]) != TAPS or any(level not in (0, 1, None) for level in row["levels"]):
                raise ValueError("loss levels must be 0, 1 or None for each of %d taps" % TAPS)

    @classmethod
    def plan(cls):
        """Design values of the plan, for tests and development only.

        The plan gives no edge loss, preset time constant or pump dynamics:
        the loss rows, preset_tau and a charge that is exactly the pump
        current times the error (small_signal_gain the pump current) here
        are round values that keep the tests' cases apart. The supply
        sensitivity is the largest that a line bench has measured before
        the supply-independent starving reference (-3.9 ps/mV at
        ss_125C_1v14, CI run at commit 17c859a), not the plan's budget.
        """
        bands = [1.4e-9 * (1 + 0.1 * band) for band in range(BANDS)]
        vdiff = [-0.6, -0.3, 0.0, 0.3, 0.6]
        return cls(
            corner="plan",
            run={"corner": "plan", "commit": "none", "command": "Parameters.plan()"},
            vdd=1.2,
            capacitance=0.9e-12,
            pump_vdiff=[-0.70, -0.60, -0.45, 0.45, 0.60, 0.70],
            pump_up=[0.0, 0.0, 30e-6, 30e-6, 30e-6, 30e-6],
            pump_down=[30e-6, 30e-6, 30e-6, 30e-6, 0.0, 0.0],
            charge_vdiff=0.0,
            charge_error=[step * 50e-12 for step in range(-2, 3)],
            charge=[step * 50e-12 * 30e-6 for step in range(-2, 3)],
            small_signal_gain=30e-6,
            band_delay=bands,
            tuning=[{"band": 4, "frequency": 500e6, "vdiff": vdiff,
                     "delay": [bands[4] * (1 + v * 0.25 / WINDOW) for v in vdiff]}],
            loss=[{"ratio": 2.2, "levels": [None, None, None, 0]},
                  {"ratio": 2.8, "levels": [None, 1, 1, 1]},
                  {"ratio": 3.4, "levels": [1, 1, 1, 1]}],
            flag_high=0.9 * WINDOW,
            flag_low=-0.9 * WINDOW,
            start_vdiff=-WINDOW,
            preset_tau=12e-9,
            bias_tau=1.6e-9,
            bias_delay=0.0,
            supply_sensitivity=-3.9e-9)


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

class Line:
    """Line delay against band and Vdiff, from the band table and the tuning curves."""

    def __init__(self, parameters):
        self.band_delay = np.asarray(parameters.band_delay, dtype=float)
        self.curves = []
        for curve in parameters.tuning:
            shape = PchipInterpolator(curve["vdiff"], curve["delay"], extrapolate=True)
            self.curves.append((int(curve["band"]), float(curve["frequency"]), shape))
        self._chosen = {}

    def curve(self, band, frequency):
        key = (band, frequency)
        if key not in self._chosen:
            # the band's own curve at the nearest frequency, else the nearest band's scaled
            def distance(item):
                return (abs(item[0] - band), abs(math.log(item[1] / frequency)) if frequency else 0)
            measured, _, shape = min(self.curves, key=distance)
            scale = 1.0 if measured == band else self.band_delay[band] / float(shape(0.0))
            self._chosen[key] = (shape, scale)
        return self._chosen[key]

    def delay(self, band, vdiff, frequency):
        shape, scale = self.curve(band, frequency)
        return scale * float(shape(vdiff))

    def gain(self, band, vdiff, frequency):
        shape, scale = self.curve(band, frequency)
        return scale * float(shape.derivative()(vdiff))


def pump_current(parameters, vdiff, up):
    """DC current of the pumps on each node, zero beyond the ends of the table."""
    table = parameters.pump_up if up else parameters.pump_down
    return float(np.interp(vdiff, parameters.pump_vdiff, table, left=0.0, right=0.0))


def charge(parameters, error, vdiff, period, reach=50e-12):
    """Charge that the detector and pumps put on each control node in one cycle.

    The measured curve is extended beyond its ends along the chord to the
    point reach inside each end. Near the error at which it balances the
    charge follows small_signal_gain instead, and joins the curve over
    SMALL_SIGNAL_REACH. Each is scaled by the pump current at this Vdiff
    against that where it was measured, and the charge is held below what
    the pumps give in a whole period.
    """
    errors, charges = np.asarray(parameters.charge_error), np.asarray(parameters.charge)
    balance = float(np.interp(0.0, charges, errors))
    up = error > balance
    if error < errors[0]:
        slope = (float(np.interp(errors[0] + reach, errors, charges)) - charges[0]) / reach
        measured = charges[0] + max(slope, 0.0) * (error - errors[0])
    elif error > errors[-1]:
        slope = (charges[-1] - float(np.interp(errors[-1] - reach, errors, charges))) / reach
        measured = charges[-1] + max(slope, 0.0) * (error - errors[-1])
    else:
        measured = float(np.interp(error, errors, charges))

    # near lock the curve's descent runs faster than the loop
    current = pump_current(parameters, vdiff, up)
    curve_scale = current / pump_current(parameters, parameters.charge_vdiff, up)
    gain_scale = current / pump_current(parameters, parameters.gain_vdiff, up)
    weight = math.exp(-abs(error - balance) / SMALL_SIGNAL_REACH)
    measured = (weight * parameters.small_signal_gain * (error - balance) * gain_scale
                + (1 - weight) * measured * curve_scale)
    return float(np.clip(measured, -current * period, current * period))


def pattern(delay, period):
    """Sampler outputs s1 to s4 (line-node levels) for a line of this delay.

    Node k is the receiver's output delayed by k D / 4, high for the first
    half of each period after the sampling edge.
    """
    return tuple(int((-k * delay / (TAPS * period)) % 1.0 < 0.5) for k in range(1, TAPS + 1))


def lost_levels(parameters, delay, period):
    """Static level of each node whose edges the line has lost, None where it toggles."""
    levels = [None] * TAPS
    for row in parameters.loss:
        if delay / period >= row["ratio"]:
            levels = list(row["levels"])
    return levels


# ---------------------------------------------------------------------------
# Plant
# ---------------------------------------------------------------------------

@dataclass
class Observation:
    s:      tuple
    win_hi: int
    win_lo: int
    ref_ok: int
    near:   int
    error:  float
    vdiff:  float


class Plant:
    """The analog top, one reference cycle a step.

    A step takes the cycle's edge pair at the line's present bias, then lets
    the detector and pumps (or the preset network) move Vdiff, which the
    line's bias follows with its own time constant. error is NaN while tap4
    has no edges. Writing vdiff sets the line's bias to it as well.

    noise is the rms of a Gaussian timing error (s) added each cycle to the
    delay that the sampler sees, drawn from numpy's Generator seeded with
    seed. It moves s1 to s4 and near but not the detector's error.

    supply is vdd's departure from the corner's supply (V); the line's
    delay follows it by the parameter set's supply_sensitivity. offset is
    a phase error (s) that the detector does not see, so that the loop
    settles with tap4 that much late.
    """

    def __init__(self, parameters, period, noise=0.0, seed=None):
        if isinstance(noise, bool) or not isinstance(noise, (int, float)) or not 0 <= noise < math.inf:
            raise ValueError("sample noise must be a finite rms of 0 s or more, not %r" % (noise,))
        self.parameters = parameters
        self.period = period
        self.noise = float(noise)
        self.random = np.random.default_rng(seed)
        self.stuck_delay = None
        self.offset = 0.0
        self._supply = 0.0
        self.line = Line(parameters)
        self._vdiff = self._bias = 0.0
        self._history = [0.0]
        self._pairing = None
        self._samples = (0, 0, 0, 0)
        self._near = 0
        self._last_period = period

    @property
    def vdiff(self):
        return self._vdiff

    @vdiff.setter
    def vdiff(self, value):
        self._vdiff = self._bias = float(value)
        self._history = [self._vdiff]

    @property
    def supply(self):
        return self._supply

    @supply.setter
    def supply(self, value):
        if value and self.parameters.supply_sensitivity is None:
            raise ValueError("the parameter set of %s holds no supply sensitivity" % self.parameters.corner)
        self._supply = float(value)

    def delay(self, band):
        if self.stuck_delay is not None:
            return self.stuck_delay
        delay = self.line.delay(band, self._bias, 1.0 / self.period)
        if self._supply:
            delay += self.parameters.supply_sensitivity * self._supply
        return delay

    def step(self, band, preset, start, en):
        p = self.parameters
        if self.period is None:
            return self._stopped(preset, start)
        period = self._last_period = self.period

        # edge pair of this cycle, and the delay that the sampler sees
        delay = self.delay(band)
        seen = delay + self.noise * self.random.standard_normal() if self.noise else delay
        levels = lost_levels(p, delay, period) if en else [0] * TAPS
        toggling = pattern(seen, period)
        self._samples = tuple(toggling[k] if levels[k] is None else levels[k] for k in range(TAPS))
        edges = en and levels[TAPS - 1] is None
        self._near = int(bool(edges) and abs(self._wrapped(seen, period)) <= NEAR_WINDOW)

        # preset network, or detector and pumps
        if preset or not en:
            self._pairing = None
            error = self._wrapped(delay, period) if edges else math.nan
            if preset:
                self._hold(start, period)
        elif not edges:
            # a reference edge with no tap edge to end it holds up for the whole cycle
            self._pairing = None
            error = math.nan
            self._pump(pump_current(p, self._vdiff, True) * period)
        else:
            # the detector sees the edge pair less the offset it cannot see
            detected = delay - self.offset
            if self._pairing is None:
                # released halfway between sampling edges: the first edges after
                # the release are paired, which wraps the error into half a period
                self._pairing = math.floor(detected / period + 0.5)
            seen_error = detected - self._pairing * period
            if abs(seen_error) >= period:
                # a second edge of one input before the other ends the pulse
                self._pairing += int(math.copysign(1, seen_error))
                self._pump(math.copysign(pump_current(p, self._vdiff, seen_error > 0) * period, seen_error))
            else:
                self._pump(charge(p, seen_error, self._vdiff, period))
            error = seen_error + self.offset

        self._bias, self._history = follow_bias(self._bias, self._history, self._vdiff, p.bias_tau,
                                                p.bias_delay, period)
        return self._observe(1, error, en)

    def _pump(self, charge_on_node):
        # Vdiff moves by 2 Q / C, down while the pumps shorten the line
        self._vdiff -= 2 * charge_on_node / self.parameters.capacitance

    def _stopped(self, preset, start):
        # no edges: the detector loses its pairing and the samplers hold
        self._pairing = None
        if preset and self._last_period:
            self._hold(start, self._last_period)
            self.vdiff = self._vdiff
        return self._observe(0, math.nan, True)

    def _hold(self, start, period):
        target = self.parameters.start_vdiff if start else 0.0
        self._vdiff = target + (self._vdiff - target) * math.exp(-period / self.parameters.preset_tau)

    @staticmethod
    def _wrapped(delay, period):
        return (delay + period / 2) % period - period / 2

    def _observe(self, ref_ok, error, en):
        p = self.parameters
        return Observation(s=self._samples,
                           win_hi=int(bool(en) and self._vdiff > p.flag_high),
                           win_lo=int(bool(en) and self._vdiff < p.flag_low),
                           ref_ok=ref_ok, near=self._near, error=error, vdiff=self._vdiff)


def follow_bias(bias, history, vdiff, bias_tau, bias_delay, period):
    """The line's bias after one cycle that ends with Vdiff at vdiff, and the Vdiff history kept.

    The bias follows Vdiff bias_delay ago, taken between the values left at
    the ends of past cycles, through one pole of time constant bias_tau.
    """
    cycles = bias_delay / period
    whole = int(cycles)
    history = (list(history) + [vdiff])[-(whole + 2):]
    padded = [history[0]] * (whole + 2 - len(history)) + history
    part = cycles - whole
    delayed = (1 - part) * padded[-1 - whole] + part * padded[-2 - whole]
    return bias + (delayed - bias) * (1 - math.exp(-period / bias_tau)), history


def bias_path(start, vdiff, bias_tau, bias_delay, period):
    """The line's bias in each cycle as Plant moves it, for Vdiff left at the end of each cycle.

    The bias and Vdiff start at start. Returns the bias that the delay of
    each cycle sees, one more value than vdiff holds: the first is start,
    the last follows vdiff's last.
    """
    bias, history = [float(start)], [float(start)]
    for value in vdiff:
        following, history = follow_bias(bias[-1], history, float(value), bias_tau, bias_delay, period)
        bias.append(following)
    return np.array(bias)


# ---------------------------------------------------------------------------
# Loop figures
# ---------------------------------------------------------------------------

def search_band(parameters, period):
    """Band that the binary search picks at Vdiff = 0: a bit stays set while the line reads short."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        plant = Plant(parameters, period)
        if plant.step(code | bit, preset=1, start=0, en=1).s in FAST_PATTERNS:
            code |= bit
    return code


def lock_vdiff(parameters, band, period):
    """Vdiff at which the band's line spans one period."""
    from scipy.optimize import brentq

    line = Line(parameters)
    low, high = parameters.pump_vdiff[0], parameters.pump_vdiff[-1]
    excess = lambda v: line.delay(band, v, 1.0 / period) - period
    if excess(low) * excess(high) > 0:
        raise ValueError("band %d does not span %.4g s within the pump range" % (band, period))
    return brentq(excess, low, high, xtol=1e-7)


def loop_gain(parameters, band, period, span=10e-12):
    """beta = 2 g Kdl / C at the lock point, and the pole of the line's bias.

    g is small_signal_gain scaled by the pumps' droop from the Vdiff where
    it holds to the lock point. curve_slope is the charge curve's
    least-squares slope within span of the error at which it balances (four
    points at least), scaled from charge_vdiff alike, for comparison.
    """
    vdiff = lock_vdiff(parameters, band, period)
    kdl = Line(parameters).gain(band, vdiff, 1.0 / period)
    droop = lambda held: sum(pump_current(parameters, vdiff, up) / pump_current(parameters, held, up)
                             for up in (True, False)) / 2

    errors, charges = np.asarray(parameters.charge_error), np.asarray(parameters.charge)
    balance = float(np.interp(0.0, charges, errors))
    distance = np.abs(errors - balance)
    near = distance <= max(span, np.sort(distance)[3])
    slope = np.polyfit(errors[near], charges[near], 1)[0] * droop(parameters.charge_vdiff)

    gain = parameters.small_signal_gain * droop(parameters.gain_vdiff)
    beta = 2 * gain * kdl / parameters.capacitance
    return dict(vdiff=vdiff, kdl=kdl, small_signal_gain=gain, curve_slope=slope, static_error=balance,
                beta=beta, pole=math.exp(-period / parameters.bias_tau), delay=parameters.bias_delay / period)


def closed_loop(beta, pole, z, delay=0.0):
    """Line delay against reference period in the sampled loop, at z.

    In each cycle the pumps put g e on each node for a tap4 error e, Vdiff
    moves by -2 g e / C, the bias follows Vdiff from delay cycles before
    (interpolated between whole cycles, D(z) = z^-n ((1 - f) + f z^-1) for
    delay = n + f) through its pole a = exp(-T / bias_tau), and the next
    cycle's delay moves by Kdl times the bias. The loop gain is

        L(z) = beta (1 - a) z D(z) / ((z - 1) (z - a))

    with beta = 2 g Kdl / C, and H = L / (1 + L). The tap4 error against
    the period is H - 1.
    """
    z = np.asarray(z, dtype=complex)
    whole, part = int(delay), delay - int(delay)
    lag = z ** -whole * ((1 - part) + part / z)
    forward = beta * (1 - pole) * z * lag
    return forward / ((z - 1) * (z - pole) + forward)


def closed_loop_poles(beta, pole, delay=0.0):
    """Roots of z^(n+1) (z - 1) (z - a) + beta (1 - a) ((1 - f) z^2 + f z)."""
    whole, part = int(delay), delay - int(delay)
    characteristic = np.polymul(np.poly1d([1.0] + [0.0] * (whole + 1)), np.poly1d([1.0, -(1 + pole), pole]))
    characteristic = characteristic + np.poly1d([beta * (1 - pole) * (1 - part), beta * (1 - pole) * part, 0.0])
    return np.roots(characteristic.coeffs)


def settling_cycles(beta, pole, delay=0.0):
    """Time constant in cycles of the slowest closed-loop pole, or of a pair's envelope."""
    return -1.0 / math.log(float(np.max(np.abs(closed_loop_poles(beta, pole, delay)))))


def bandwidth(beta, frequency, bias_tau=0.0, bias_delay=0.0):
    """Frequency at which |H| of closed_loop first falls to 1/sqrt(2) of its DC value.

    The closed loop can peak above its DC value before it falls. Without the
    bias pole (bias_tau = 0) the loop is the first-order
    beta z^-1 / (1 - (1 - beta) z^-1), close to beta fref / 2 pi.
    """
    from scipy.optimize import brentq

    pole = math.exp(-1.0 / (frequency * bias_tau)) if bias_tau > 0 else 0.0
    delay = bias_delay * frequency
    if not beta > 0 or np.max(np.abs(closed_loop_poles(beta, pole, delay))) >= 1:
        raise ValueError("beta %.4g with the bias pole at z = %.4g and %.3g cycles of delay is not a stable loop"
                         % (beta, pole, delay))
    level = lambda f: np.abs(closed_loop(beta, pole, np.exp(2j * np.pi * f / frequency), delay)) - 1 / math.sqrt(2)
    grid = np.linspace(0.0, frequency / 2, 4001)
    below = np.flatnonzero(level(grid) < 0)
    if below.size == 0:
        return frequency / 2
    k = below[0]
    return brentq(lambda f: float(level(f)), grid[k - 1], grid[k], xtol=1e-9 * frequency)


def peaking(beta, frequency, bias_tau=0.0, bias_delay=0.0):
    """Largest |H| of closed_loop below fref / 2 against its DC value of one, in dB, and where it lies.

    A loop that does not peak gives 0 dB at 0 Hz.
    """
    from scipy.optimize import minimize_scalar

    pole = math.exp(-1.0 / (frequency * bias_tau)) if bias_tau > 0 else 0.0
    delay = bias_delay * frequency
    magnitude = lambda f: float(np.abs(closed_loop(beta, pole, np.exp(2j * np.pi * f / frequency), delay)))
    grid = np.linspace(0.0, frequency / 2, 4001)
    values = np.abs(closed_loop(beta, pole, np.exp(2j * np.pi * grid / frequency), delay))
    k = int(np.argmax(values))
    if k == 0:
        return 0.0, 0.0
    found = minimize_scalar(lambda f: -magnitude(f), bounds=(grid[k - 1], grid[min(k + 1, grid.size - 1)]),
                            method="bounded", options=dict(xatol=1e-9 * frequency))
    return 20 * math.log10(max(-found.fun, values[k])), float(found.x)


# ---------------------------------------------------------------------------
# Random jitter
# ---------------------------------------------------------------------------

JITTER_BAND = (10e3, 250e6)


def loop_shaping(beta, frequency, f):
    """|H|^2 from each kind of source to the tap4 error in the sampled loop.

    line: a delay added to one edge of the line (high-pass); reference: a
    delay on the detector's reference input (low-pass); control: a Vdiff step
    per unit, before the line's gain (low-pass integrator); direct: ahead of
    both detector inputs.
    """
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / frequency)
    pole = 1 - (1 - beta) / z
    return {"line": np.abs((1 - 1 / z) / pole) ** 2,
            "reference": np.abs(beta / z / pole) ** 2,
            "control": np.abs(1 / z / pole) ** 2,
            "direct": np.ones(z.shape)}


def log_interp(f, frequency, spectrum):
    """Spectrum at f, interpolated on log scales and held flat beyond its ends."""
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(spectrum)))


def split_noise(frequency, spectrum, white_from=200e6, white_to=2e9):
    """White level (the least within white_from to white_to) and the flicker excess above it."""
    frequency, spectrum = np.asarray(frequency, dtype=float), np.asarray(spectrum, dtype=float)
    inside = (frequency >= white_from) & (frequency <= white_to)
    if not np.any(inside):
        raise ValueError("no noise points between %.3g and %.3g Hz" % (white_from, white_to))
    white = float(np.min(spectrum[inside]))
    return white, np.maximum(spectrum - white, 0.0)


def edge_white(white, gamma_squared, frequency):
    """One-sided spectrum (s^2/Hz) of the delay that white current noise adds to each edge.

    Each edge's delay varies by (S/2) times the integral of Gamma^2, and the
    edges are independent, so the variance spreads evenly to fref / 2.
    """
    return white * gamma_squared / frequency


def edge_flicker(flicker, gamma_integral):
    """Spectrum (s^2/Hz) of the delay that slow current noise adds: S(f) times (integral of Gamma)^2."""
    return np.asarray(flicker) * gamma_integral ** 2


def bias_edge(noise, f, frequency):
    """Delay spectrum from bias noise, averaged over the line's transit of one period."""
    return np.asarray(noise) * np.sinc(np.asarray(f) / frequency) ** 2


def control_steps(current_noise, capacitance, frequency):
    """Spectrum (V^2/Hz) of the Vdiff step each cycle from differential noise current on the control nodes."""
    return np.asarray(current_noise) / (capacitance * frequency) ** 2


def rms_jitter(f, spectrum, band=JITTER_BAND):
    """Root of the spectrum integrated over band (f on a fine grid)."""
    f = np.asarray(f, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than ten points within the jitter band")
    return float(math.sqrt(np.trapezoid(np.asarray(spectrum)[inside], f[inside])))
