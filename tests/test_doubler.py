"""Ideal doubler model tests."""

import math

import numpy as np
import pytest

from albtile.benches import doubler, measure

import waves

RING = 1.7472e9
START = 1e-9
STOP = 3.5e-9
ENABLE = 0.5e-9
DISABLE = 6.5e-9
RECORD = 7e-9

# Limits of the ring's rows
HALF_CARRIER_MAX = -35.0
H3_MAX = -25.0
BALANCE_MAX = 1.05


def times(stop=RECORD, step=1e-12, seed=5):
    return waves.times(stop, step, seed)


def drives(t, amplitude, offset=0.0, balance=1.0, frequency=RING):
    """Quadrature sines with an offset on I and Q smaller than I by balance."""
    phase = 2 * math.pi * frequency * t
    return amplitude * np.cos(phase) + offset, amplitude / balance * np.sin(phase)


def model(amplitude, offset=0.0, balance=1.0):
    t = times()
    i, q = drives(t, amplitude, offset, balance)
    result = doubler.figures(t, i, q, START, STOP)
    print(f"{amplitude * 1e3:.0f} mV, offset {offset * 1e3:.2f} mV: carrier {result.carrier:.4f}, "
          f"half-carrier {result.half_carrier_dbc:.1f} dBc, third harmonic {result.h3_dbc:.1f} dBc, "
          f"{result.periods} periods at {result.frequency / 1e9:.4f} GHz")
    return result


# Model against the sine-drive figures of the architecture, section Carrier: quadrature ring and doubler
def test_thermal_voltage():
    assert doubler.thermal_voltage() == pytest.approx(25.865e-3, abs=0.01e-3)
    assert doubler.thermal_voltage(-40) == pytest.approx(20.09e-3, abs=0.01e-3)


def test_softmax_survives_large_drives():
    out = doubler.output(np.array([50.0, -50.0, 0.0]), np.array([0.0, 0.0, 50.0]))
    assert np.all(np.isfinite(out))
    assert out == pytest.approx([1.0, 1.0, -1.0])


@pytest.mark.parametrize("amplitude, third", [(60e-3, -49), (85e-3, -39), (120e-3, -30), (160e-3, -24)])
def test_sine_drives(amplitude, third):
    result = model(amplitude)
    assert result.h3_dbc == pytest.approx(third, abs=1.0)
    assert result.half_carrier_dbc < -80
    assert result.frequency == pytest.approx(RING, rel=1e-4)
    assert result.periods == 4


@pytest.mark.parametrize("amplitude, half", [(60e-3, -24), (85e-3, -28), (120e-3, -32), (160e-3, -36)])
def test_offset_on_i(amplitude, half):
    assert model(amplitude, offset=2e-3).half_carrier_dbc == pytest.approx(half, abs=1.5)


# Series expansion for small drives
def test_small_drive_output_is_square_law():
    # cosh(I / 2VT) - cosh(Q / 2VT) over their sum gives (I^2 - Q^2) / 16 VT^2 to leading order
    vt = doubler.thermal_voltage()
    t = times(2e-9)
    i, q = drives(t, 2e-3)
    assert doubler.output(i, q) == pytest.approx((i**2 - q**2) / (16 * vt**2), abs=1e-6)


def test_small_drive_carrier():
    amplitude = 10e-3
    expected = amplitude**2 / (16 * doubler.thermal_voltage() ** 2)
    assert model(amplitude).carrier == pytest.approx(expected, rel=0.02)


def test_small_drive_half_carrier():
    # (a cos + d)^2 - (a sin)^2 holds a^2 at the carrier and 2ad at the ring frequency
    amplitude, offset = 10e-3, 0.5e-3
    expected = 20 * math.log10(2 * offset / amplitude)
    assert model(amplitude, offset=offset).half_carrier_dbc == pytest.approx(expected, abs=1.0)


# Figures next to the row limits
@pytest.mark.parametrize("offset, inside", [(1.25e-3, True), (1.6e-3, False)])
def test_half_carrier_near_the_limit(offset, inside):
    figure = model(120e-3, offset=offset).half_carrier_dbc
    assert abs(figure - HALF_CARRIER_MAX) < 1.5
    assert measure.within(figure, HALF_CARRIER_MAX) == inside


@pytest.mark.parametrize("amplitude, inside", [(150e-3, True), (158e-3, False)])
def test_h3_near_the_limit(amplitude, inside):
    figure = model(amplitude).h3_dbc
    assert abs(figure - H3_MAX) < 1.5
    assert measure.within(figure, H3_MAX) == inside


@pytest.mark.parametrize("balance, inside", [(1.04, True), (1.06, False), (1 / 1.04, True), (1 / 1.06, False)],
                         ids=["i_larger_inside", "i_larger_outside", "q_larger_inside", "q_larger_outside"])
def test_balance_near_the_limit(balance, inside):
    t = times()
    i, q = drives(t, 120e-3, balance=balance)
    result = doubler.steady(t, i, q, ENABLE, DISABLE)
    print(f"I {result.amplitude_i * 1e3:.2f} mV, Q {result.amplitude_q * 1e3:.2f} mV, balance {result.balance:.4f}")
    assert result.balance == pytest.approx(max(balance, 1 / balance), abs=0.002)
    assert measure.within(result.balance, BALANCE_MAX) == inside


def test_steady_window_is_the_last_share():
    # A drive that is unbalanced early and balanced in the last 40 % reads balanced
    t = times()
    i, q = drives(t, 120e-3)
    early = t < DISABLE - measure.STEADY_SHARE * (DISABLE - ENABLE) - 0.2e-9
    result = doubler.steady(t, np.where(early, 2 * i, i), q, ENABLE, DISABLE)
    assert result.balance == pytest.approx(1.0, abs=0.002)
    assert result.periods == 4


def test_late_crossing_does_not_move_the_frequency():
    # Delay I by 10 ps over the window's last 250 ps, as a disable edge can
    t = times()
    i, q = drives(t, 120e-3)
    late, _ = drives(t - 10e-12, 120e-3)
    i = np.where(t > STOP - 250e-12, late, i)
    assert doubler.drive_frequency(t, i, q, START, STOP) == pytest.approx(RING, rel=1e-4)


def test_given_frequency():
    t = times()
    i, q = drives(t, 120e-3)
    result = doubler.figures(t, i, q, START, STOP, frequency=RING)
    assert result.frequency == RING and result.h3_dbc == pytest.approx(-30.4, abs=0.2)


# Worst over rings
def ring(balance, half_carrier, third):
    return doubler.Steady(balance, 0.12, 0.12 / balance, RING, 4, 0.7, half_carrier, third)


@pytest.mark.parametrize("order", [1, -1], ids=["ring_0_worse", "ring_1_worse"])
def test_worst_over_rings(order):
    rings = [ring(1.08, -30.0, -35.0), ring(1.02, -45.0, -22.0)][::order]
    assert doubler.worst(rings) == (1.08, -30.0, -22.0)


def test_worst_of_no_rings():
    with pytest.raises(measure.MeasureError, match="no rings"):
        doubler.worst([])


# Inputs that give no figure
def test_too_short_a_window():
    t = times()
    i, q = drives(t, 120e-3)
    with pytest.raises(measure.MeasureError, match="at least 2"):
        doubler.figures(t, i, q, START, START + 1.9 / RING)


def test_window_under_one_period():
    t = times()
    i, q = drives(t, 120e-3)
    with pytest.raises(measure.NoOscillation, match="I drive crosses zero once each way"):
        doubler.figures(t, i, q, START, START + 0.9 / RING)


def test_window_outside_the_record():
    t = times()
    i, q = drives(t, 120e-3)
    with pytest.raises(measure.MeasureError, match="not inside the record"):
        doubler.figures(t, i, q, START, RECORD + 1e-9)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_not_finite(value):
    t = times()
    i, q = drives(t, 120e-3)
    q[len(q) // 2] = value
    with pytest.raises(measure.MeasureError, match="Q sample .* is not finite"):
        doubler.figures(t, i, q, START, STOP)


def test_time_not_increasing():
    t = times()
    i, q = drives(t, 120e-3)
    t[100] = t[99]
    with pytest.raises(measure.MeasureError, match="does not increase at sample 100"):
        doubler.figures(t, i, q, START, STOP)


def test_mismatched_lengths():
    t = times()
    i, q = drives(t, 120e-3)
    with pytest.raises(measure.MeasureError, match="samples"):
        doubler.figures(t, i, q[:-1], START, STOP)


def test_zero_carrier():
    t = times()
    i, _ = drives(t, 120e-3)
    with pytest.raises(measure.MeasureError, match="carrier is zero"):
        doubler.figures(t, i, i.copy(), START, STOP)


@pytest.mark.parametrize("level", [0.0, 0.05])
def test_flat_drive(level):
    t = times()
    i, _ = drives(t, 120e-3)
    with pytest.raises(measure.NoOscillation, match="Q drive has no rising zero crossing"):
        doubler.figures(t, i, np.full_like(t, level), START, STOP)
    with pytest.raises(measure.NoOscillation):
        doubler.steady(t, i, np.full_like(t, level), ENABLE, DISABLE)


def test_drives_at_two_frequencies():
    t = times()
    i, _ = drives(t, 120e-3)
    _, q = drives(t, 120e-3, frequency=1.2 * RING)
    with pytest.raises(measure.MeasureError, match="the I drive runs at 1.747 GHz"):
        doubler.figures(t, i, q, START, STOP)


@pytest.mark.parametrize("frequency", [0.0, -RING, math.nan])
def test_bad_given_frequency(frequency):
    t = times()
    i, q = drives(t, 120e-3)
    with pytest.raises(measure.MeasureError, match="not positive"):
        doubler.figures(t, i, q, START, STOP, frequency=frequency)
