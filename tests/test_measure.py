"""Waveform figure tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from albtile.benches import measure
from albtile.units import parse_value

import waves

CASES = Path(__file__).parent / "cases"
LIMIT = 250e-12
ENABLE = 1e-9
DISABLE = 3e-9
F_LOW = 3.1e9
OMEGA = 2 * math.pi * F_LOW


def times(stop, step=1e-12, seed=1):
    return waves.times(stop, step, seed)


def pulse(t, carrier, delay=0.0, decay=None):
    """A carrier switched on delay after ENABLE and off at DISABLE, decaying with decay after it."""
    on = t >= ENABLE + delay
    envelope = np.where(t < DISABLE, 1.0, 0.0 if decay is None else np.exp(-(t - DISABLE) / (decay or 1.0)))
    return np.where(on, carrier(t - ENABLE - delay), 0.0) * envelope


def write(path, t, v):
    np.savetxt(path, np.column_stack((t, v)), fmt="%.9e")


# Number parser
@pytest.mark.parametrize(
    "text, value",
    [("1.5e-9", 1.5e-9), ("1.5n", 1.5e-9), ("250p", 250e-12), ("250ps", 250e-12), ("2", 2.0),
     (".5u", 0.5e-6), ("3m", 3e-3), ("3meg", 3e6), ("-1e-12", -1e-12), (" 1.5N ", 1.5e-9)],
)
def test_parse_value_reads_spice_numbers(text, value):
    assert parse_value(text, "s") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1.5x", "1.5nn", "1.5 n", "1e", "1,5n", "nan", "inf", "1e999", "1.5nss", "--1"])
def test_parse_value_refuses_garbled_text(text):
    with pytest.raises(ValueError):
        parse_value(text, "s")


# Waveform files
def test_read_wrdata_takes_the_first_pair(tmp_path):
    t = times(1e-10)
    path = tmp_path / "pairs.txt"
    np.savetxt(path, np.column_stack((t, np.sin(t * 1e10), t, np.cos(t * 1e10))))
    time, value = measure.read_wrdata(path)
    assert np.allclose(time, t) and np.allclose(value, np.sin(t * 1e10))


@pytest.mark.parametrize(
    "name, message",
    [("wrdata_missing.txt", "missing"), ("wrdata_empty.txt", "empty"), ("wrdata_header.txt", "not numeric"),
     ("wrdata_text.txt", "not numeric"), ("wrdata_ragged.txt", "columns"), ("wrdata_nan.txt", "not finite"),
     ("wrdata_backwards.txt", "does not increase"), ("wrdata_one_column.txt", "at least 2"),
     ("wrdata_short.txt", "rows")],
)
def test_read_wrdata_refuses_bad_files(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name)


def write_vectors(path, t, vectors):
    np.savetxt(path, np.column_stack([column for v in vectors for column in (t, v)]))


def test_read_wrdata_takes_four_vectors(tmp_path):
    t = times(1e-10)
    vectors = [np.sin(t * 1e10 + phase) for phase in (0.0, 0.5, 1.0, 1.5)]
    path = tmp_path / "four.txt"
    write_vectors(path, t, vectors)
    arrays = measure.read_wrdata(path, columns=8)
    print(f"read {len(arrays)} arrays of {len(arrays[0])} rows")
    assert len(arrays) == 5
    assert np.allclose(arrays[0], t)
    for read, written in zip(arrays[1:], vectors):
        assert np.allclose(read, written)


@pytest.mark.parametrize("columns", [7, 3, 1, 0, -2])
def test_read_wrdata_refuses_odd_columns(tmp_path, columns):
    t = times(1e-10)
    path = tmp_path / "four.txt"
    write_vectors(path, t, [np.sin(t * 1e10)] * 4)
    with pytest.raises(measure.MeasureError, match="do not make time and value pairs"):
        measure.read_wrdata(path, columns=columns)


def test_read_wrdata_refuses_a_third_time_column():
    with pytest.raises(measure.MeasureError, match="vector 3 has its own time column"):
        measure.read_wrdata(CASES / "wrdata_third_time.txt", columns=8)


# Frequency
@pytest.mark.parametrize(
    "frequency, shape",
    [(4.0e9, np.sin), (3.1e9, lambda phase: np.tanh(10 * np.sin(phase)))],
    ids=["sine_4g0", "square_3g1"],
)
def test_both_frequency_methods_agree(frequency, shape):
    t = times(5e-9)
    v = 0.3 * shape(2 * math.pi * frequency * t + 0.4) + 0.02
    crossing = measure.zero_crossing_frequency(t, v, 1.5e-9)
    spectral = measure.fft_frequency(t, v, 1.5e-9)
    assert crossing == pytest.approx(frequency, rel=0.01)
    assert spectral == pytest.approx(frequency, rel=0.01)
    assert measure.agree(crossing, spectral, 0.01)


def test_doubled_crossings_split_the_methods_by_two():
    t = times(5e-9)
    phase = OMEGA * t

    # Add a strong second harmonic
    v = np.sin(phase) + 0.8 * np.sin(2 * phase)
    crossing = measure.zero_crossing_frequency(t, v, 1.5e-9)
    spectral = measure.fft_frequency(t, v, 1.5e-9)
    assert crossing / spectral == pytest.approx(2.0, rel=0.02)
    assert not measure.agree(crossing, spectral)


def test_zero_crossing_frequency_needs_four_crossings():
    t = times(1e-9)
    with pytest.raises(measure.NoOscillation):
        measure.zero_crossing_frequency(t, np.sin(2 * math.pi * 2.5e9 * t), 0.0)


def test_fft_frequency_refuses_a_flat_window():
    t = times(2e-9)
    with pytest.raises(measure.NoOscillation):
        measure.fft_frequency(t, np.full_like(t, 0.2))


# Amplitude
def test_peak_to_peak_and_half_cycles():
    t = times(2e-9, step=0.5e-12)
    v = 0.4 * np.sin(OMEGA * t)
    assert measure.peak_to_peak(t, v, 1e-9) == pytest.approx(0.8, rel=1e-3)

    # Check the inner half cycles
    half = 0.5 / F_LOW
    cycles = measure.half_cycle_peaks(t, v)
    assert len(cycles) == math.ceil(2e-9 / half)
    for number, cycle in enumerate(cycles[1:-1], 1):
        assert cycle.start == pytest.approx(number * half, abs=1e-14)
        assert cycle.end == pytest.approx((number + 1) * half, abs=1e-14)
        assert cycle.peak_time == pytest.approx((number + 0.5) * half, abs=1e-12)
        assert cycle.peak == pytest.approx(0.4, rel=1e-3)


# Tuning range
def test_tuning_range_split_by_a_gap():
    points = [(0.1, 2.9e9, 0.5), (0.2, 3.2e9, 0.5), (0.3, None, 0.5), (0.4, 4.0e9, 0.5),
              (0.5, 4.5e9, 0.05), (0.6, 4.9e9, 0.5), (0.7, 5.1e9, 0.5), (0.8, 5.3e9, 0.5)]
    assert measure.tuning_range(points, 0.1) == (4.9e9, 5.3e9, (0.6, 0.8))


@pytest.mark.parametrize("flip", [False, True], ids=["low_run_first", "high_run_first"])
def test_tuning_range_tie_takes_the_higher_vctrl(flip):
    low = [(0.1, 3.0e9, 0.5), (0.2, 3.5e9, 0.5)]
    high = [(0.4, 4.5e9, 0.5), (0.5, 5.0e9, 0.5)]
    points = low + [(0.3, None, 0.5)] + high
    if flip:
        points = points[::-1]
    assert measure.tuning_range(points, 0.1) == (4.5e9, 5.0e9, (0.4, 0.5))


@pytest.mark.parametrize("falling", [False, True], ids=["rising_curve", "falling_curve"])
def test_tuning_range_picks_min_and_max(falling):
    frequencies = [3.3e9, 3.0e9, 4.1e9, 5.2e9, 4.8e9]
    if falling:
        frequencies = frequencies[::-1]
    points = [(0.1 * number, frequency, 0.4) for number, frequency in enumerate(frequencies)]
    fmin, fmax, span = measure.tuning_range(points[::-1], 0.1)
    assert (fmin, fmax, span) == (3.0e9, 5.2e9, (0.0, 0.4))


def test_tuning_range_without_oscillation_raises():
    with pytest.raises(measure.NoOscillation):
        measure.tuning_range([(0.1, None, 0.5), (0.2, 4e9, 0.01)], 0.1)


# Start and stop
def test_instant_start_reads_zero():
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.cos(OMEGA * x))
    assert measure.start_time(t, v, ENABLE, DISABLE) == pytest.approx(0.0, abs=2e-12)


def test_late_start_reads_past_the_silence():
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x), delay=300e-12)
    start = measure.start_time(t, v, ENABLE, DISABLE)

    # The sine rises to 90 % asin(0.9) / omega after it starts
    assert start >= 300e-12
    assert start == pytest.approx(300e-12 + math.asin(0.9) / OMEGA, abs=2e-12)
    assert not measure.within(start, LIMIT)


def test_exponential_start_reads_the_90_percent_time():
    rise = 40e-12
    saturation = ENABLE + 200e-12
    t = times(4e-9)

    def growing(x):
        return np.minimum(1.0, np.exp((x - saturation) / rise)) * np.sin(OMEGA * (x - ENABLE))

    v = np.where(t >= ENABLE, growing(t), 0.0) * (t < DISABLE)
    start = measure.start_time(t, v, ENABLE, DISABLE)

    # Solve the closed form: first half cycle with a peak at 90 %, then its first instant at 90 %
    fine = np.arange(ENABLE, ENABLE + 1e-9, 1e-15)
    magnitude = np.abs(growing(fine))
    half = np.floor((fine - ENABLE) * 2 * F_LOW).astype(int)
    first_half = half[np.argmax(magnitude >= 0.9)]
    peaks = np.array([magnitude[half == number].max() for number in range(first_half + 1)])
    holding = np.nonzero(peaks >= 0.9)[0][0]
    inside = np.nonzero((half == holding) & (magnitude >= 0.9))[0][0]
    analytic = fine[inside] - ENABLE
    assert start == pytest.approx(analytic, abs=3e-12)

    # Check the reading lies within a half period after the envelope
    envelope = saturation + rise * math.log(0.9) - ENABLE
    assert envelope <= start <= envelope + 0.5 / F_LOW


@pytest.mark.parametrize("decay", [60e-12, 100e-12, 300e-12])
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.0])
def test_decay_reads_tau_ln10(decay, phase):
    t = times(5e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x + phase), decay=decay)
    amplitude = measure.steady_amplitude(t, v, ENABLE, DISABLE)
    stop = measure.stop_time(t, v, DISABLE, amplitude)
    assert stop == pytest.approx(decay * math.log(10), abs=3e-12)


def test_abrupt_stop_reads_zero():
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x))
    assert measure.stop_time(t, v, DISABLE, 0.3) == pytest.approx(0.0, abs=2e-12)


def test_dc_level_left_after_disable_is_undecided():
    t = times(5e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x), decay=50e-12) + np.where(t >= DISABLE, 0.05, 0.0)
    with pytest.raises(measure.MeasureError, match="end of the record"):
        measure.stop_time(t, v, DISABLE, 0.3)


def test_dc_decay_reads_tau_ln10():
    t = times(5e-9)
    v = np.where(t < DISABLE, 0.3, 0.3 * np.exp(-(t - DISABLE) / 100e-12))
    assert measure.stop_time(t, v, DISABLE, 0.3) == pytest.approx(100e-12 * math.log(10), abs=1e-12)


@pytest.mark.parametrize("delay, inside", [(245e-12, True), (255e-12, False)])
def test_start_near_the_limit(delay, inside):
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.cos(OMEGA * x), delay=delay)
    start = measure.start_time(t, v, ENABLE, DISABLE)
    assert start == pytest.approx(delay, abs=2e-12)
    assert measure.within(start, LIMIT) is inside


@pytest.mark.parametrize("target, inside", [(245e-12, True), (255e-12, False)])
def test_stop_near_the_limit(target, inside):
    t = times(5e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x), decay=target / math.log(10))
    stop = measure.stop_time(t, v, DISABLE, 0.3)
    assert stop == pytest.approx(target, abs=3e-12)
    assert measure.within(stop, LIMIT) is inside


def test_steady_amplitude_needs_four_half_cycles():
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(2 * math.pi * 0.5e9 * x))
    with pytest.raises(measure.NoOscillation):
        measure.steady_amplitude(t, v, ENABLE, DISABLE)


def test_start_without_a_steady_run_raises():
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x)) * np.where(t > DISABLE - 250e-12, 0.5, 1.0)
    with pytest.raises(measure.MeasureError, match="last half cycle"):
        measure.start_time(t, v, ENABLE, DISABLE)


def test_startup_reports_frequency_and_amplitude():
    t = times(5e-9)
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x), delay=100e-12, decay=80e-12)
    result = measure.startup(t, v, ENABLE, DISABLE)
    assert result.frequency == pytest.approx(F_LOW, rel=1e-3)
    assert result.amplitude == pytest.approx(0.3, rel=1e-3)
    assert result.stop == pytest.approx(80e-12 * math.log(10), abs=3e-12)


# Worst of the carriers
@pytest.mark.parametrize("flip", [False, True], ids=["worst_last", "worst_first"])
def test_worst_over_carriers(flip):
    carriers = [
        measure.Startup(120e-12, 200e-12, 0.30, 3.1e9),
        measure.Startup(180e-12, 90e-12, 0.25, 3.5e9),
        measure.Startup(150e-12, 140e-12, 0.28, 4.9e9),
    ]
    if flip:
        carriers = carriers[::-1]
    assert measure.worst(carriers) == (180e-12, 200e-12, pytest.approx(0.5))


def test_within_limit():
    assert measure.within(249.9e-12, LIMIT)
    assert measure.within(LIMIT, LIMIT)
    assert not measure.within(250.1e-12, LIMIT)
    with pytest.raises(measure.MeasureError):
        measure.within(math.nan, LIMIT)


@pytest.mark.parametrize("offset", [0.12, -0.12], ids=["positive_offset", "negative_offset"])
def test_start_holds_each_polarity_to_its_own_steady_peak(offset):
    # Half cycles of 1.12 and 0.88 about zero: one polarity sits under 90 % of the common median
    t = times(4e-9)
    v = pulse(t, lambda x: 0.3 * (np.cos(OMEGA * x) + offset), delay=100e-12)
    start = measure.start_time(t, v, ENABLE, DISABLE)
    print(f"offset {offset}: start {start * 1e12:.1f} ps")
    assert start == pytest.approx(100e-12, abs=5e-12)


@pytest.mark.parametrize("weak, holding", [(1.0, 3), (-1.0, 4)], ids=["weak_positive", "weak_negative"])
def test_start_waits_for_a_weak_polarity(weak, holding):
    # One polarity stays at 80 % of its steady peak for the first 600 ps, so the start falls in the
    # first half cycle after its last weak peak: half cycle 3 (centred 1.5 periods in) or 4
    t = times(4e-9)
    carrier = np.cos(OMEGA * (t - ENABLE))
    early = (t >= ENABLE) & (t < ENABLE + 600e-12) & (weak * carrier > 0)
    v = pulse(t, lambda x: 0.3 * np.cos(OMEGA * x)) * np.where(early, 0.8, 1.0)
    start = measure.start_time(t, v, ENABLE, DISABLE)
    analytic = holding / (2 * F_LOW) - math.acos(0.9) / OMEGA
    print(f"weak polarity {weak}: start {start * 1e12:.1f} ps, expected {analytic * 1e12:.1f} ps")
    assert start == pytest.approx(analytic, abs=3e-12)
    assert not measure.within(start, LIMIT)


def collapse(t, residue_ns):
    # A carrier that collapses with a 20 ps time constant at DISABLE onto a small residue of the other
    # sign, which crosses zero residue_ns after DISABLE
    carrier = 0.3 * np.cos(OMEGA * (t - ENABLE))
    at_disable = 0.3 * math.cos(OMEGA * (DISABLE - ENABLE))
    tail = at_disable * np.exp(-(t - DISABLE) / 20e-12) - 0.003 * np.sign(at_disable) * np.where(
        t - DISABLE < residue_ns * 1e-9, 1.0, -1.0)
    return np.where(t < DISABLE, carrier, tail)


@pytest.mark.parametrize("residue_ns", [0.5, 0.8])
def test_collapse_reads_the_fall_itself(residue_ns):
    t = times(5e-9)
    v = collapse(t, residue_ns)
    half = 0.5 / F_LOW
    start = abs(0.3 * math.cos(OMEGA * (DISABLE - ENABLE)))
    analytic = 20e-12 * math.log(start / (0.03 + 0.003))
    without = measure.stop_time(t, v, DISABLE, 0.3)
    stop = measure.stop_time(t, v, DISABLE, 0.3, half)
    print(f"residue {residue_ns} ns: stop {stop * 1e12:.1f} ps, envelope alone {without * 1e12:.1f} ps, "
          f"expected {analytic * 1e12:.1f} ps")
    assert stop == pytest.approx(analytic, abs=1e-12)
    assert without > stop + 50e-12


@pytest.mark.parametrize("scale, collapsed", [(1.4, False), (1.6, True)])
def test_collapse_gap_just_past_its_limit(scale, collapsed):
    # A decaying sine whose half period is scale times the stated steady one
    t = times(6e-9)
    decay = 100e-12
    v = pulse(t, lambda x: 0.3 * np.sin(OMEGA * x), decay=decay)
    half = 0.5 / F_LOW / scale
    stop = measure.stop_time(t, v, DISABLE, 0.3, half)
    instant_only = measure.stop_time(t, v, DISABLE, 0.3, 0.5 / F_LOW / 10)
    envelope = measure.stop_time(t, v, DISABLE, 0.3)
    print(f"scale {scale}: stop {stop * 1e12:.1f} ps, envelope {envelope * 1e12:.1f} ps, |v| {instant_only * 1e12:.1f} ps")
    assert stop == pytest.approx(instant_only if collapsed else envelope, abs=1e-15)
