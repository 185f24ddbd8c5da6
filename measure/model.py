"""Fit of the macro's Verilog-A model from the records and figures of its block testbenches."""

import math
import re

import numpy as np

from measure.waveform import MeasurementError, period_samples, read_wrdata, uniform_step

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")

# the bias starts as tau db/dt = (b + seed)(1 - b), so (b + seed) / (1 - b) = seed exp((1 + seed) t / tau)


def start_times(seed):
    """Times to 50% and 90% of the bias start-up, in units of tau / (1 + seed)."""
    return math.log((1 + 2 * seed) / seed), math.log(10 * (0.9 + seed) / seed)


def read_figures(path, names):
    """The `name = number` lines of an ngspice log, of which every name in `names` must be present."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: {match.group(1)} is not a number ({match.group(2)})") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def period_means(time, values, f0, start):
    """Mean of `values` over each whole period of f0 after `start`, with the period's end time."""
    period = period_samples(uniform_step(time), f0)
    first = int(np.searchsorted(time, start - 1e-15))
    count = (len(time) - first) // period
    if count < 2:
        raise MeasurementError("fewer than two periods after the start")
    block = values[first:first + count * period].reshape(count, period)
    ends = time[first + period - 1:first + count * period:period]
    return ends, block.mean(axis=1)


def envelope_time_constant(time, vos, f0, step_time, final_periods=16):
    """Time constant of Vos after a step of the drive, from the per-period means that lie between
    half the step and 3 mV from the final value, on a straight line of their logarithm."""
    ends, means = period_means(time, vos, f0, step_time)
    if len(means) < 2 * final_periods:
        raise MeasurementError(f"{len(means)} periods after the step, {2 * final_periods} are needed")
    final = means[-final_periods:].mean()
    before_ends, before = period_means(time[time < step_time], vos[time < step_time], f0,
                                       step_time - final_periods / f0)
    step = final - before.mean()
    if abs(step) < 10e-3:
        raise MeasurementError(f"Vos steps by {step * 1e3:.2f} mV, too little to fit")
    distance = np.abs(means - final)
    chosen = (distance < abs(step) / 2) & (distance > 3e-3)
    chosen[-final_periods:] = False
    if chosen.sum() < 4:
        raise MeasurementError("fewer than four periods on the tail of the step")
    slope, _ = np.polyfit(ends[chosen] - step_time, np.log(distance[chosen]), 1)
    if slope >= 0:
        raise MeasurementError("Vos does not approach its final value")
    return -1 / slope, step


def bias_start(time, enable, supply):
    """Time constant and seed of the bias start-up that reach 50% and 90% of the rail current's
    first peak when the transistors' rail current does, counted from the 50% point of EN."""
    high, low = float(np.max(enable)), float(np.min(enable))
    if high - low < 0.5:
        raise MeasurementError("EN does not switch")
    middle = (high + low) / 2
    rising = np.flatnonzero((enable[:-1] < middle) & (enable[1:] >= middle))
    if len(rising) != 1:
        raise MeasurementError(f"EN crosses its midpoint upwards {len(rising)} times")
    start = time[rising[0]]
    asleep = float(np.mean(supply[:max(rising[0], 1)]))
    peak = int(np.argmax(supply))
    if peak > 0.8 * len(time):
        raise MeasurementError("the rail current is still rising at the end of the record")
    rise = float(supply[peak]) - asleep
    if rise <= 0:
        raise MeasurementError("the rail current does not rise after EN")

    def reach(fraction):
        above = np.flatnonzero(supply[:peak + 1] >= asleep + fraction * rise)
        return float(time[above[0]] - start)

    t50, t90 = reach(0.5), reach(0.9)
    if t50 <= 0:
        raise MeasurementError("the rail current reaches half its peak before EN rises")
    ratio = t90 / t50
    high_seed, low_seed = 1.0, 1e-12
    if not start_times(low_seed)[1] / start_times(low_seed)[0] < ratio < start_times(high_seed)[1] / start_times(high_seed)[0]:
        raise MeasurementError(f"a 90% to 50% time ratio of {ratio:.3f} is outside the start-up's reach")
    for _ in range(200):
        seed = math.sqrt(high_seed * low_seed)
        x50, x90 = start_times(seed)
        if x90 / x50 > ratio:
            high_seed = seed
        else:
            low_seed = seed
    x50, _ = start_times(seed)
    return (1 + seed) * t50 / x50, seed


def detector_line(points):
    """Vos = vos_zero + vos_slope (A - a_zero) + vos_curve (A - a_zero)^2 through three (A, Vos)
    points, centred on the middle drive."""
    points = sorted(points)
    amplitudes = [a for a, _ in points]
    if len(points) != 3 or min(np.diff(amplitudes)) <= 1e-3:
        raise MeasurementError("the detector fit needs three distinct drive amplitudes")
    a_zero, vos_zero = points[1]
    shifted = [a - a_zero for a in amplitudes]
    curve, slope, offset = np.polyfit(shifted, [v for _, v in points], 2)
    return {"a_zero": a_zero, "vos_zero": float(offset), "vos_slope": float(slope),
            "vos_curve": float(curve)}


def line_before_and_after(time, values, f0, order, step_time, periods=16):
    """Amplitude of harmonic `order` over the last whole periods before `step_time` and over the
    last whole periods of the record."""
    period = period_samples(uniform_step(time), f0)
    count = period * periods
    before = int(np.searchsorted(time, step_time - 1e-15))
    if before < count or len(time) - before < count:
        raise MeasurementError(f"fewer than {periods} periods on one side of the step")
    phase = 2 * math.pi * order * np.arange(count) / period
    return tuple(float(2 * abs(np.mean(window * np.exp(-1j * phase))))
                 for window in (values[before - count:before], values[-count:]))


def read_record(path, names):
    time, columns = read_wrdata(path, names)
    return time, dict(zip(names, columns))


class Knob:
    """One model parameter turned until one figure of the model matches the transistors'.

    A knob of kind "log" moves on a power law (the figure scales with the parameter), one of
    kind "linear" on a straight line, and one of kind "angle" on a straight line to a figure in
    degrees, read within half a turn of its target so that a phase near 180 degrees does not wrap
    into a step of a whole turn. Each step is a secant through the last two trials, with the
    slope held within a factor of 4 of the first guess and the step within `largest`, because the
    other knobs move the figure too.
    """

    def __init__(self, name, value, target, kind="log", slope=1.0, low=None, high=None, largest=None):
        if kind not in ("log", "linear", "angle"):
            raise ValueError(f"unknown knob kind {kind}")
        if kind == "log" and (value <= 0 or target <= 0):
            raise MeasurementError(f"{name}: a power-law knob needs positive value and target")
        self.name, self.value, self.target, self.kind = name, value, target, kind
        self.slope, self.guess, self.low, self.high = slope, slope, low, high
        self.largest = largest if largest is not None else (math.log(2) if kind == "log" else math.inf)
        self.last = None

    def _map(self, x):
        return math.log(x) if self.kind == "log" else x

    def error(self, figure):
        if not math.isfinite(figure):
            raise MeasurementError(f"{self.name}: the model's figure is {figure}")
        if self.kind == "log":
            if figure <= 0:
                raise MeasurementError(f"{self.name}: the model's figure is {figure}")
            return math.log(self.target / figure)
        if self.kind == "angle":
            return (self.target - figure + 180) % 360 - 180
        return self.target - figure

    def update(self, figure):
        x = self._map(self.value)
        y = self.target - self.error(figure) if self.kind == "angle" else self._map(figure)
        if self.last is not None:
            dx, dy = x - self.last[0], y - self.last[1]
            if abs(dx) > 1e-12 * max(abs(x), 1e-30):
                slope = dy / dx
                if slope / self.guess > 0:
                    self.slope = min(max(slope / self.guess, 0.25), 4.0) * self.guess
        self.last = (x, y)
        step = (self._map(self.target) - y) / self.slope
        self.move(x + max(min(step, self.largest), -self.largest))

    def move(self, x):
        value = math.exp(x) if self.kind == "log" else x
        if self.low is not None:
            value = max(value, self.low)
        if self.high is not None:
            value = min(value, self.high)
        self.value = value


def scaled(knobs, figures, tolerance):
    """Parameters in units of the change that moves their own figure by its tolerance at the first
    guess of the slope, the errors left in tolerances, and the size of that unit."""
    names = list(knobs)
    unit = np.array([tolerance[name] / abs(knobs[name].guess) for name in names])
    x = np.array([knobs[name]._map(knobs[name].value) for name in names]) / unit
    wanted = np.array([knobs[name].error(figures[name]) / tolerance[name] for name in names])
    return x, wanted, unit


def place(knobs, x, unit):
    for knob, value in zip(knobs.values(), x * unit):
        knob.move(value)


def probe(knobs, figures, tolerance, run):
    """Jacobian of the figures on the parameters, both scaled, from one run with each knob moved by
    half its largest step; a knob that its bound stops is moved the other way."""
    x, wanted, unit = scaled(knobs, figures, tolerance)
    jacobian = np.zeros((len(x), len(x)))
    for index, knob in enumerate(knobs.values()):
        for sign in (1, -1):
            moved = x.copy()
            moved[index] += sign * knob.largest / 2 / unit[index]
            place(knobs, moved, unit)
            shift = knob._map(knob.value) / unit[index] - x[index]
            if shift * sign > 0:
                break
        if shift != 0:
            jacobian[:, index] = (wanted - scaled(knobs, run(), tolerance)[1]) / shift
        place(knobs, x, unit)
    return jacobian


def coupled_step(knobs, figures, tolerance, state):
    """Moves knobs whose figures each follow several of them by one Newton step on a Jacobian that
    each run corrects by the rank-one change that explains its last step (Broyden's update). The
    step is shortened as a whole, keeping its direction, until no knob moves further than its
    `largest`. `state` carries the Jacobian and the last run from one call to the next."""
    x, wanted, unit = scaled(knobs, figures, tolerance)
    if "x" in state:
        moved = x - state["x"]
        if moved @ moved > 0:
            jacobian = state["jacobian"]
            change = state["wanted"] - wanted
            state["jacobian"] = jacobian + np.outer(change - jacobian @ moved, moved) / (moved @ moved)
    state["x"], state["wanted"] = x, wanted
    step = np.linalg.lstsq(state["jacobian"], wanted, rcond=None)[0]
    largest = np.array([knob.largest for knob in knobs.values()]) / unit
    over = np.max(np.abs(step) / largest)
    if over > 1:
        step = step / over
    place(knobs, x + step, unit)


def calibrate(knobs, simulate, tolerance, iterations, coupled=False):
    """Turn every knob together until each figure is within its tolerance, or the runs run out.

    `knobs` maps a figure name to its Knob, `simulate` takes {parameter: value} and returns the
    model's figures, `tolerance` maps a figure name to the largest error left (relative for
    power-law knobs, absolute for linear ones). Each knob takes its own secant step, or with
    `coupled` all of them take Newton steps together, on a Jacobian probed from the first run.
    Returns the parameters of the best run, its figures, its residual (the largest error over its
    tolerance, 1 or less when converged) and the number of runs.
    """
    state = {"count": 0, "best": None}

    def run():
        parameters = {knob.name: knob.value for knob in knobs.values()}
        figures = simulate(parameters)
        missing = [name for name in knobs if name not in figures]
        if missing:
            raise MeasurementError(f"the model run gave no {', '.join(missing)}")
        residual = max(abs(knob.error(figures[name])) / tolerance[name] for name, knob in knobs.items())
        if state["best"] is None or residual < state["best"][2]:
            state["best"] = (parameters, figures, residual)
        state["count"] += 1
        return figures

    while state["count"] < iterations:
        figures = run()
        if state["best"][2] <= 1 or state["count"] >= iterations:
            break
        if not coupled:
            for name, knob in knobs.items():
                knob.update(figures[name])
            continue
        if "jacobian" not in state:
            if state["count"] + len(knobs) >= iterations:
                break
            state["jacobian"] = probe(knobs, figures, tolerance, run)
        coupled_step(knobs, figures, tolerance, state)
    parameters, figures, residual = state["best"]
    return parameters, figures, residual, state["count"]
