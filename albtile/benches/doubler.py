"""Ideal four-phase doubler."""

import math
from typing import NamedTuple

import numpy as np

from albtile.benches import measure

BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15
ROOM_CELSIUS = 27.0
MIN_PERIODS = 2
SAMPLES_PER_PERIOD = 512
ZERO_CARRIER = 1e-9
FLOOR_DBC = -200.0
FREQUENCY_AGREEMENT = 0.05


class Spectrum(NamedTuple):
    frequency: float
    periods: int
    carrier: float
    half_carrier_dbc: float
    h3_dbc: float


class Steady(NamedTuple):
    balance: float
    amplitude_i: float
    amplitude_q: float
    frequency: float
    periods: int
    carrier: float
    half_carrier_dbc: float
    h3_dbc: float


def thermal_voltage(celsius=ROOM_CELSIUS):
    """kT/q in volts."""
    return BOLTZMANN_EV * (celsius + ZERO_CELSIUS)


def _checked(t, *drives, names="IQ"):
    t = np.asarray(t, dtype=float)
    drives = [np.asarray(drive, dtype=float) for drive in drives]
    if t.ndim != 1 or any(drive.shape != t.shape for drive in drives):
        raise measure.MeasureError(f"time has {t.size} samples and the drives "
                                   f"{', '.join(str(drive.size) for drive in drives)}")
    if t.size < 2:
        raise measure.MeasureError(f"{t.size} samples make no waveform")
    for name, values in (("time", t), *zip(names, drives)):
        bad = np.nonzero(~np.isfinite(values))[0]
        if len(bad):
            raise measure.MeasureError(f"{name} sample {bad[0]} is not finite: {values[bad[0]]}")
    back = np.nonzero(np.diff(t) <= 0)[0]
    if len(back):
        raise measure.MeasureError(f"time does not increase at sample {back[0] + 1}")
    return (t, *drives)


def output(i, q, celsius=ROOM_CELSIUS, offsets=(0.0, 0.0, 0.0, 0.0)):
    """Differential output over the tail: the I collectors' share less the Q collectors' share.

    The bases sit at +I/2, -I/2, +Q/2 and -Q/2, each moved by its VBE offset in volts (I+, I-, Q+, Q-),
    and each device takes exp(v/VT) of the tail over the sum.
    """
    i = np.asarray(i, dtype=float)
    q = np.asarray(q, dtype=float)
    shift = np.asarray(offsets, dtype=float).reshape(4, *([1] * i.ndim))
    bases = (np.stack((i / 2, -i / 2, q / 2, -q / 2)) + shift) / thermal_voltage(celsius)

    # Subtract the highest base so that no exponent overflows
    weights = np.exp(bases - bases.max(axis=0))
    shares = weights / weights.sum(axis=0)
    return shares[0] + shares[1] - shares[2] - shares[3]


def drive_frequency(t, i, q, start, stop):
    """Ring frequency from the median spacing of like zero crossings of I and of Q within [start, stop].

    The median keeps a crossing that the disable edge has already moved from pulling the figure.
    """
    t, i, q = _checked(t, i, q)
    found = []
    for name, drive in (("I", i), ("Q", q)):
        times, values = measure.clip(t, drive, start, stop)
        rising = measure.rising_crossings(times, values)
        falling = measure.rising_crossings(times, -values)
        if len(rising) == 0 or len(falling) == 0:
            raise measure.NoOscillation(f"the {name} drive has no {'rising' if len(rising) == 0 else 'falling'} "
                                        f"zero crossing in the window")
        periods = np.concatenate((np.diff(rising), np.diff(falling)))
        if len(periods) == 0:
            raise measure.NoOscillation(f"the {name} drive crosses zero once each way in the window, so the window "
                                        f"holds fewer than {MIN_PERIODS} ring periods")
        found.append(1 / float(np.median(periods)))
    if not measure.agree(found[0], found[1], FREQUENCY_AGREEMENT):
        raise measure.MeasureError(f"the I drive runs at {found[0] / 1e9:#.4g} GHz and the Q drive at "
                                   f"{found[1] / 1e9:#.4g} GHz")
    return (found[0] + found[1]) / 2


def _dbc(ratio):
    # Clamp so that an exact synthetic drive still gives a finite figure
    return max(FLOOR_DBC, 20 * math.log10(ratio)) if ratio > 0 else FLOOR_DBC


def spectrum(t, out, start, stop, frequency):
    """Carrier, half-carrier and third carrier harmonic of out over the most whole ring periods that fit
    in [start, stop], centred in it."""
    t, out = _checked(t, out, names=("output",))
    if not (math.isfinite(frequency) and frequency > 0):
        raise measure.MeasureError(f"ring frequency {frequency} is not positive")
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:.4g} s to {stop:.4g} s is not inside the record "
                                   f"{t[0]:.4g} s to {t[-1]:.4g} s")
    periods = int(math.floor((stop - start) * frequency * (1 + 1e-9)))
    if periods < MIN_PERIODS:
        raise measure.MeasureError(f"the window of {(stop - start) * 1e12:.0f} ps holds {periods} whole ring "
                                   f"periods at {frequency / 1e9:#.4g} GHz, at least {MIN_PERIODS} needed")

    # Resample onto whole periods
    span = periods / frequency
    begin = start + (stop - start - span) / 2
    count = periods * SAMPLES_PER_PERIOD
    grid = begin + np.arange(count) * (span / count)
    uniform = np.interp(grid, t, out)

    # Take the ring, carrier and third carrier harmonic bins
    bins = np.abs(np.fft.rfft(uniform)) * 2 / count
    half, carrier, third = bins[periods], bins[2 * periods], bins[6 * periods]
    if carrier < ZERO_CARRIER:
        raise measure.MeasureError(f"the carrier is zero ({carrier:.3g} of the tail)")
    return Spectrum(float(frequency), periods, float(carrier), _dbc(half / carrier), _dbc(third / carrier))


def figures(t, i, q, start, stop, frequency=None, celsius=ROOM_CELSIUS):
    """Spectrum of the ideal doubler driven by I and Q over [start, stop]; the ring frequency comes from
    the drives' zero crossings unless given."""
    t, i, q = _checked(t, i, q)
    if frequency is None:
        frequency = drive_frequency(t, i, q, start, stop)
    return spectrum(t, output(i, q, celsius), start, stop, frequency)


def steady(t, i, q, t_enable, t_disable, share=measure.STEADY_SHARE, frequency=None, celsius=ROOM_CELSIUS):
    """I/Q balance and doubler spectrum over the last share of [t_enable, t_disable].

    The balance is the larger steady amplitude of I and Q over the smaller.
    """
    t, i, q = _checked(t, i, q)
    amplitude_i = measure.steady_amplitude(t, i, t_enable, t_disable, share)
    amplitude_q = measure.steady_amplitude(t, q, t_enable, t_disable, share)
    start = t_disable - share * (t_disable - t_enable)
    result = figures(t, i, q, start, t_disable, frequency, celsius)
    balance = max(amplitude_i, amplitude_q) / min(amplitude_i, amplitude_q)
    return Steady(balance, amplitude_i, amplitude_q, *result)


def worst(rings):
    """Largest balance, half-carrier and third carrier harmonic over the rings."""
    if not rings:
        raise measure.MeasureError("no rings to take the worst of")
    return (
        max(ring.balance for ring in rings),
        max(ring.half_carrier_dbc for ring in rings),
        max(ring.h3_dbc for ring in rings),
    )
