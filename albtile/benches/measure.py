"""Waveform figures for the oscillator benches."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

MIN_ROWS = 20
START_LEVEL = 0.9
STOP_LEVEL = 0.1
STEADY_SHARE = 0.4
COLLAPSE_GAP = 1.5


class MeasureError(ValueError):
    """A waveform cannot be read or a figure cannot be decided."""


class NoOscillation(MeasureError):
    """The waveform does not oscillate in the window."""


class HalfCycle(NamedTuple):
    peak_time: float
    peak: float
    start: float
    end: float


class Startup(NamedTuple):
    start: float
    stop: float
    amplitude: float
    frequency: float


def read_wrdata(path, min_rows=MIN_ROWS, columns=2):
    """Time and values from an ngspice wrdata file, which writes each vector as a time and value pair.
    columns=2 gives (time, value); columns=2k gives time and the k vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    if columns < 2 or columns % 2:
        raise MeasureError(f"{columns} columns do not make time and value pairs")

    # Parse every field
    rows = []
    width = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            width = len(fields)
        if len(fields) != width:
            raise MeasureError(f"{path} line {number} has {len(fields)} columns, the first row {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # A header row here usually means wr_vecnames was set in the deck
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} has a value that is not finite: {line.strip()[:60]!r}")
        rows.append(values[:columns])

    # Check the shape
    if not rows:
        raise MeasureError(f"{path} is empty")
    if width < columns:
        raise MeasureError(f"{path} has {width} columns, at least {columns} needed")
    if len(rows) < min_rows:
        raise MeasureError(f"{path} has {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, columns, 2):
        if np.any(data[:, column] != time):
            raise MeasureError(f"{path}: vector {column // 2 + 1} has its own time column")

    # Check the time order
    bad = np.nonzero(np.diff(time) <= 0)[0]
    if len(bad):
        raise MeasureError(f"{path}: time does not increase at row {bad[0] + 2}")
    return (time, *(data[:, column] for column in range(1, columns, 2)))


def clip(t, v, t0=None, t1=None):
    """The samples within [t0, t1], with the ends interpolated onto t0 and t1."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    t0 = t[0] if t0 is None else float(t0)
    t1 = t[-1] if t1 is None else float(t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.4g} s to {t1:.4g} s is not inside the record {t[0]:.4g} s to {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def time_mean(t, v):
    # Weight by time: ngspice crowds samples onto the edges
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def rising_crossings(t, v):
    """Times where v rises through zero, interpolated between samples."""
    below = v < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def zero_crossing_frequency(t, v, t0=None, t1=None):
    """Frequency from the first to the last rising crossing of v minus its window mean."""
    t, v = clip(t, v, t0, t1)
    crossings = rising_crossings(t, v - time_mean(t, v))
    if len(crossings) < 4:
        raise NoOscillation(f"{len(crossings)} rising zero crossings in the window, at least 4 needed")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def fft_frequency(t, v, t0=None, t1=None):
    """Frequency of the highest spectral peak of v over the window, Hann windowed."""
    t, v = clip(t, v, t0, t1)
    duration = t[-1] - t[0]
    if np.ptp(v) <= 1e-9 * np.max(np.abs(v)):
        raise NoOscillation("the window is flat")

    # Resample uniformly
    count = 1 << max(12, math.ceil(math.log2(2 * len(t))))
    grid = np.linspace(t[0], t[-1], count)
    uniform = np.interp(grid, t, v)
    uniform = (uniform - uniform.mean()) * np.hanning(count)

    # Find the peak bin
    padding = 4
    spectrum = np.abs(np.fft.rfft(uniform, padding * count))
    step = (count - 1) / duration / (padding * count)

    # Skip the DC main lobe, which reaches two unpadded bins out
    first = 2 * padding + 1
    peak = first + int(np.argmax(spectrum[first:]))
    if peak >= len(spectrum) - 1 or spectrum[peak - 1] >= spectrum[peak]:
        raise NoOscillation("the spectral peak is at the edge of the spectrum")

    # Interpolate on the log magnitude
    low, middle, high = np.log(spectrum[peak - 1 : peak + 2] + 1e-300)
    curve = low - 2 * middle + high
    offset = 0.5 * (low - high) / curve if curve < 0 else 0.0
    return (peak + offset) * step


def agree(first, second, tolerance=0.05):
    """True when second is within tolerance of first, relative to first."""
    return abs(second - first) <= tolerance * abs(first)


def peak_to_peak(t, v, t0=None, t1=None):
    t, v = clip(t, v, t0, t1)
    return float(np.max(v) - np.min(v))


def _segments(t, v):
    # Zero counts as positive so that a flat zero line stays one half cycle
    positive = v >= 0
    index = np.nonzero(positive[1:] != positive[:-1])[0]
    crossings = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    firsts = np.concatenate(([0], index + 1))
    lasts = np.concatenate((index, [len(t) - 1]))
    starts = np.concatenate(([t[0]], crossings))
    ends = np.concatenate((crossings, [t[-1]]))

    # Take the extremum of each half cycle
    segments = []
    for first, last, start, end in zip(firsts, lasts, starts, ends):
        peak = first + int(np.argmax(np.abs(v[first : last + 1])))
        segments.append((int(first), int(last), peak, float(start), float(end)))
    return segments


def half_cycle_peaks(t, v):
    """For each half cycle between zero crossings of v: extremum time, |v| there, start and end.

    The first and last half cycles run from the record start and to the record end.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    return [HalfCycle(float(t[peak]), float(abs(v[peak])), start, end) for _, _, peak, start, end in _segments(t, v)]


def _check_edges(t, t_enable, t_disable):
    if not t[0] <= t_enable < t_disable < t[-1]:
        raise MeasureError(
            f"enable {t_enable:.4g} s and disable {t_disable:.4g} s are not in order inside the record "
            f"{t[0]:.4g} s to {t[-1]:.4g} s"
        )


def _steady(t, v, t_enable, t_disable, share):
    times, values = clip(t, v, t_enable, t_disable)
    cycles = half_cycle_peaks(times, values)[1:-1]
    begin = t_disable - share * (t_disable - t_enable)
    steady = [cycle for cycle in cycles if cycle.peak_time >= begin]
    if len(steady) < 4:
        raise NoOscillation(f"{len(steady)} whole half cycles in the last {share:.0%} of the enabled time, at least 4 needed")
    amplitude = float(np.median([cycle.peak for cycle in steady]))
    if amplitude <= 0:
        raise NoOscillation("the steady amplitude is zero")
    duration = float(np.median([cycle.end - cycle.start for cycle in steady]))
    frequency = len(steady) / (2 * (steady[-1].end - steady[0].start))
    return amplitude, duration, frequency


def steady_amplitude(t, v, t_enable, t_disable, share=STEADY_SHARE):
    """Median |v| extremum of the whole half cycles in the last share of [t_enable, t_disable]."""
    t = np.asarray(t, dtype=float)
    _check_edges(t, t_enable, t_disable)
    return _steady(t, v, t_enable, t_disable, share)[0]


def start_time(t, v, t_enable, t_disable, share=STEADY_SHARE):
    """Time from t_enable to the first instant of |v| >= 0.9 A in the half cycle from which every
    half-cycle extremum up to t_disable holds at 0.9 A or above.

    A is the steady amplitude of the half cycle's own polarity, so a steady offset between the
    positive and negative half cycles does not read as a late start. Every half cycle must hold, so a
    late or interrupted start reads late; the instant is taken on |v| itself, which reads later than
    the envelope, never earlier.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_edges(t, t_enable, t_disable)
    amplitude, duration, _ = _steady(t, v, t_enable, t_disable, share)
    times, values = clip(t, v, t_enable, t_disable)
    segments = _segments(times, values)

    # Drop a last half cycle that disable cut short
    first, last, peak, start, end = segments[-1]
    if len(segments) > 1 and end - start < duration:
        segments = segments[:-1]

    # Take the steady extremum of each polarity
    begin = t_disable - share * (t_disable - t_enable)
    steady = {1.0: [], -1.0: []}
    for _, _, peak, _, _ in segments[1:]:
        if times[peak] >= begin:
            steady[1.0 if values[peak] >= 0 else -1.0].append(abs(values[peak]))
    level = {sign: START_LEVEL * (float(np.median(found)) if found else amplitude) for sign, found in steady.items()}

    # Find the first half cycle that holds
    signs = [1.0 if values[peak] >= 0 else -1.0 for _, _, peak, _, _ in segments]
    failing = [k for k, (segment, sign) in enumerate(zip(segments, signs)) if abs(values[segment[2]]) < level[sign]]
    hold = failing[-1] + 1 if failing else 0
    if hold == len(segments):
        raise MeasureError(f"the last half cycle before disable is under {START_LEVEL:.0%} of the steady amplitude")

    # Interpolate the first instant at the level
    first, last, peak, start, end = segments[hold]
    sign = signs[hold]
    index = first + int(np.argmax(sign * values[first : last + 1] >= level[sign]))
    if index == 0:
        return 0.0
    before, after = sign * values[index - 1], sign * values[index]
    instant = times[index - 1] + (level[sign] - before) * (times[index] - times[index - 1]) / (after - before)
    return float(instant - t_enable)


def stop_time(t, v, t_disable, amplitude, half_period=None):
    """Time from t_disable to the last fall of the oscillation through 0.1 A.

    The fall is the later of the last instant of |v| > 0.1 A and the crossing of the envelope drawn
    through the half-cycle extrema; on a sine the first alone reads early by up to a half period.
    Where the next extremum lies more than 1.5 steady half cycles (half_period) away, the output
    has collapsed rather than decayed, and the envelope is |v| itself.
    A DC level that stays above 0.1 A is not a stopped oscillation: the stop then has not happened
    within the record and the figure cannot be decided, so this raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= t_disable < t[-1]:
        raise MeasureError(f"disable {t_disable:.4g} s is not inside the record {t[0]:.4g} s to {t[-1]:.4g} s")
    if not amplitude > 0:
        raise MeasureError(f"steady amplitude {amplitude} is not positive")
    level = STOP_LEVEL * amplitude
    times, values = clip(t, v, t_disable, None)

    # Find the last instant above the level
    above = np.nonzero(np.abs(values) > level)[0]
    if len(above) == 0:
        return 0.0
    index = int(above[-1])
    if index == len(values) - 1:
        raise MeasureError(
            f"|v| is still above {STOP_LEVEL:.0%} of the steady amplitude at the end of the record, "
            f"{(times[-1] - t_disable) * 1e12:.0f} ps after disable"
        )
    sign = 1.0 if values[index] >= 0 else -1.0
    before, after = sign * values[index], sign * values[index + 1]
    instant = times[index] + (before - level) * (times[index + 1] - times[index]) / (before - after)

    # Cross the envelope between the last extremum above the level and the next one
    cycles = half_cycle_peaks(times, values)
    high = [number for number, cycle in enumerate(cycles) if cycle.peak > level]
    if high and high[-1] + 1 < len(cycles):
        upper, lower = cycles[high[-1]], cycles[high[-1] + 1]
        gap = lower.peak_time - upper.peak_time
        if half_period is not None and gap > COLLAPSE_GAP * half_period:
            # A half cycle this long is no oscillation: the output collapsed, and |v| is its envelope
            envelope = instant
        elif lower.peak > 0:
            # A decaying sine peaks below its envelope by cos(atan(rate / omega))
            rate = math.log(upper.peak / lower.peak) / gap
            omega = math.pi / gap
            shortfall = omega / math.hypot(omega, rate)
            envelope = upper.peak_time + math.log(upper.peak / (shortfall * level)) / rate
        else:
            envelope = upper.peak_time + (upper.peak - level) / upper.peak * gap
        instant = max(instant, envelope)
    return float(instant - t_disable)


def startup(t, v, t_enable, t_disable, share=STEADY_SHARE):
    """Start and stop times, steady amplitude and steady frequency of one enable pulse.

    The frequency counts the steady half cycles, so it needs no more of them than the amplitude.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_edges(t, t_enable, t_disable)
    amplitude, duration, frequency = _steady(t, v, t_enable, t_disable, share)
    return Startup(
        start_time(t, v, t_enable, t_disable, share),
        stop_time(t, v, t_disable, amplitude, duration),
        amplitude,
        frequency,
    )


def worst(startups):
    """Largest start, largest stop and least steady peak-to-peak (2 A) over the carriers."""
    if not startups:
        raise MeasureError("no carriers to take the worst of")
    return (
        max(item.start for item in startups),
        max(item.stop for item in startups),
        min(2 * item.amplitude for item in startups),
    )


def within(value, maximum):
    """True when value does not exceed maximum."""
    if not (math.isfinite(value) and math.isfinite(maximum)):
        raise MeasureError(f"cannot compare {value} with the limit {maximum}")
    return value <= maximum


def oscillating_runs(points, min_vpp):
    """Runs of consecutive oscillating points in vctrl order, each a list of (vctrl, frequency, vpp)."""
    ordered = sorted(points, key=lambda point: point[0])

    # Split at each point that does not oscillate
    runs = []
    current = []
    for vctrl, frequency, vpp in ordered:
        if frequency is not None and vpp >= min_vpp:
            current.append((vctrl, frequency, vpp))
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def longest_run(points, min_vpp):
    """The run with the most points; of equal runs, the one that reaches the higher vctrl."""
    runs = oscillating_runs(points, min_vpp)
    if not runs:
        raise NoOscillation("no tuning point oscillates")
    return max(runs, key=lambda run: (len(run), run[-1][0]))


def tuning_range(points, min_vpp):
    """(fmin, fmax, (vctrl_low, vctrl_high)) over the longest run of oscillating points.

    A point oscillates when it has a frequency and vpp >= min_vpp; one that does not ends a run.
    """
    run = longest_run(points, min_vpp)
    frequencies = [frequency for _, frequency, _ in run]
    return min(frequencies), max(frequencies), (run[0][0], run[-1][0])


class Linearity(NamedTuple):
    monotonic: bool
    min_step_lsb: float
    min_step_code: int
    dnl_lsb: float
    dnl_code: int
    full_scale: float
    lsb: float


class Step(NamedTuple):
    number: int
    code: int
    start: float
    stop: float
    dc: float


def read_codes(path, count):
    """Codes and values of a DC sweep over every code, as wrdata writes it: exactly count rows, codes 0 to
    count - 1 in order."""
    codes, values = read_wrdata(path, min_rows=1)
    if len(codes) != count:
        raise MeasureError(f"{path} has {len(codes)} codes, {count} needed")
    stray = np.nonzero(np.abs(codes - np.arange(count)) > 1e-6)[0]
    if len(stray):
        raise MeasureError(f"{path} row {stray[0] + 1} is code {codes[stray[0]]:g}, not {stray[0]}")
    return values


def linearity(values):
    """Monotonicity, least step and DNL of a DAC from its output at every code.

    The LSB is the mean step, full scale minus code 0 over the steps. A step counts as rising only when
    it is above zero. Of equal worst steps the lowest code is taken; each code is the upper code of a step.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} codes make no step")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code's value is not finite")
    full_scale = float(values[-1])
    span = full_scale - float(values[0])
    if not (full_scale > 0 and span > 0):
        raise MeasureError(f"full scale {full_scale:.6g} over code 0 {values[0]:.6g} is not positive")

    # Steps in LSB
    lsb = span / (len(values) - 1)
    steps = np.diff(values) / lsb
    least = int(np.argmin(steps))
    error = np.abs(steps - 1)
    worst = int(np.argmax(error))
    return Linearity(bool(np.all(steps > 0)), float(steps[least]), least + 1, float(error[worst]), worst + 1,
                     full_scale, lsb)


def read_steps(path, count):
    """Rows of step number, code, start and stop time and DC value, exactly count steps in time order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    steps = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(values) != 5:
            raise MeasureError(f"{path} line {number} has {len(values)} fields, 5 needed")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} has a value that is not finite: {line.strip()[:60]!r}")
        index, code, start, stop, dc = values
        if index != len(steps) + 1 or code != round(code) or code < 0:
            raise MeasureError(f"{path} line {number} is not step {len(steps) + 1} at a code: {line.strip()[:60]!r}")
        if not start < stop or (steps and start < steps[-1].stop):
            raise MeasureError(f"{path} line {number}: step {int(index)} does not follow the one before in time")
        if not dc > 0:
            raise MeasureError(f"{path} line {number}: the DC value {dc:.6g} of step {int(index)} is not positive")
        steps.append(Step(int(index), int(code), start, stop, dc))
    if len(steps) != count:
        raise MeasureError(f"{path} has {len(steps)} steps, {count} needed")
    return steps


def settled_level(t, v, start, stop, share):
    """Time mean of v over the last share of [start, stop]."""
    times, values = clip(t, v, stop - share * (stop - start), stop)
    return time_mean(times, values)


def step_error(settled, dc):
    """Largest |settled - DC| / DC in percent and the index of its step; of equal errors, the first."""
    errors = [abs(level - reference) / reference * 100 for level, reference in zip(settled, dc, strict=True)]
    if not errors:
        raise MeasureError("no steps to compare")
    worst = max(range(len(errors)), key=lambda index: (errors[index], -index))
    return errors[worst], worst


class Carries(NamedTuple):
    monotonic: bool
    min_step_lsb: float
    min_step_code: int
    steps: dict
    full_scale: float
    lsb: float


def read_carries(path, codes):
    """Values of a DC run at exactly the given rising codes, as wrdata writes code and value."""
    found, values = read_wrdata(path, min_rows=1)

    # Match the code set
    whole = np.round(found)
    stray = np.nonzero(np.abs(found - whole) > 1e-6)[0]
    if len(stray):
        raise MeasureError(f"{path} row {stray[0] + 1} holds code {found[stray[0]]:g}, which is not a whole code")
    held = {int(code) for code in whole}
    faults = []
    extra = sorted(held - set(codes))
    if extra:
        faults.append(f"holds codes {_listing(extra)} outside the run")
    missing = sorted(set(codes) - held)
    if missing:
        faults.append(f"lacks codes {_listing(missing)}")
    if faults:
        raise MeasureError(f"{path} " + " and ".join(faults))
    return values


def _listing(codes, shown=8):
    return ", ".join(str(code) for code in codes[:shown]) + (", ..." if len(codes) > shown else "")


def carry_steps(codes, values):
    """Monotonicity and least step over the steps of one code among codes, in LSB of the mean step from the
    first code to the last.

    A step counts as rising only when it is above zero, and its code is the upper one. Of equal least steps
    the lowest code is taken.
    """
    codes = [int(code) for code in codes]
    values = np.asarray(values, dtype=float)
    if len(values) != len(codes):
        raise MeasureError(f"{len(values)} values for {len(codes)} codes")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code's value is not finite")
    if any(upper <= lower for lower, upper in zip(codes, codes[1:])):
        raise MeasureError(f"codes {codes} do not rise")
    full_scale = float(values[-1])
    span = full_scale - float(values[0])
    if not (full_scale > 0 and span > 0):
        raise MeasureError(f"full scale {full_scale:.6g} over code {codes[0]} {values[0]:.6g} is not positive")

    # Unit steps in LSB
    lsb = span / (codes[-1] - codes[0])
    steps = {upper: float((values[index + 1] - values[index]) / lsb)
             for index, (lower, upper) in enumerate(zip(codes, codes[1:])) if upper == lower + 1}
    if not steps:
        raise MeasureError(f"codes {codes} hold no step of one code")
    least = min(steps, key=lambda code: (steps[code], code))
    return Carries(all(step > 0 for step in steps.values()), steps[least], least, steps, full_scale, lsb)
