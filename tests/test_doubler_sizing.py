"""Doubler sizing tests."""

import math

import numpy as np
import pytest

from albtile import dca, doubler, spec


@pytest.fixture(scope="module")
def limits():
    return spec.load(spec.LIMITS)


@pytest.fixture(scope="module")
def sized(limits):
    pair = dca.size(limits)
    return pair, doubler.size(limits, pair)


def test_offset_free_drive_has_no_half_carrier():
    print("half-carrier of a balanced doubler")
    assert doubler.half_carrier_dbc(120, (0, 0, 0, 0), 27) < -100


# The design review's ideal-model figures for a 2 mV offset between the I+ and I- bases
@pytest.mark.parametrize("drive, expected", [(60, -24), (85, -28), (120, -32), (160, -36)])
def test_offset_matches_the_review_figures(drive, expected):
    assert doubler.half_carrier_dbc(drive, (2, 0, 0, 0), 27) == pytest.approx(expected, abs=0.6)


def test_small_drive_matches_the_series_expansion():
    # For drives and offsets well under VT the half-carrier over the carrier is 2 delta / A
    drive, offset = 5.0, 0.02
    expected = 20 * math.log10(2 * offset / drive)
    assert doubler.half_carrier_dbc(drive, (offset, 0, 0, 0), 27) == pytest.approx(expected, abs=0.1)


def test_offset_sense_does_not_matter():
    first = doubler.half_carrier_dbc(120, (1, -1, 0, 0), 27)
    second = doubler.half_carrier_dbc(120, (-1, 1, 0, 0), 27)
    assert first == pytest.approx(second, abs=0.01)


def test_worst_draw_is_found_in_either_order():
    small, large = np.array([0.1, 0, 0, 0]), np.array([1.5, 0, 0, 0])
    expected = doubler.half_carrier_dbc(120, large, 27)
    assert doubler.worst_half_carrier(120, 27, [small, large]) == pytest.approx(expected)
    assert doubler.worst_half_carrier(120, 27, [large, small]) == pytest.approx(expected)


def test_no_draws_fail():
    with pytest.raises(doubler.SizingError):
        doubler.worst_half_carrier(120, 27, [])


def test_draws_are_fixed_and_shrink_with_the_count():
    assert np.array_equal(doubler.phase_offsets(8, 27)[0], doubler.phase_offsets(8, 27)[0])
    spread = {count: np.std(np.concatenate(doubler.phase_offsets(count, 27, samples=200))) for count in (2, 8)}
    assert spread[8] == pytest.approx(spread[2] / 2, rel=0.15)


def test_count_meets_the_row_with_margin(sized):
    _, block = sized
    count = block["instances_per_phase"]
    assert count % 2 == 0
    assert block["worst_half_carrier_dbc"][count] <= doubler.HALF_CARRIER_MAX_DBC - doubler.COUNT_MARGIN_DB
    assert all(value > doubler.HALF_CARRIER_MAX_DBC - doubler.COUNT_MARGIN_DB
               for number, value in block["worst_half_carrier_dbc"].items() if number < count)


def test_unreachable_row_fails(monkeypatch):
    monkeypatch.setattr(doubler, "HALF_CARRIER_MAX_DBC", -80.0)
    with pytest.raises(doubler.SizingError, match="no count"):
        doubler.pick_count(120, 27, 0.0)


def test_coupling_holds_the_share_and_the_offset(sized):
    _, block = sized
    couple = block["coupling"]
    assert couple["share"] >= doubler.COUPLING_SHARE
    assert doubler.half_carrier_dbc(doubler.DRIVE_MIN_MV, (couple["start_offset_mv"] / 2, -couple["start_offset_mv"] / 2, 0, 0),
                                    27) <= doubler.OFFSET_TARGET_DBC
    assert couple["tau_ns"] == pytest.approx(doubler.DRIVE_MIN_MV * doubler.START_EXCESS_NS / couple["start_offset_mv"], rel=0.01)


def test_loads_give_the_pair_its_drive_at_every_corner(sized):
    pair, block = sized
    for corner, figures in block["budgets"].items():
        assert min(figures["output_mv"]) >= max(pair["budgets"][corner]["drive_mv"]) - 0.1, corner


def test_common_mode_sits_at_the_pair_base_at_tt(sized):
    pair, block = sized
    assert block["budgets"]["tt"]["drop_v"] == pytest.approx(pair["base_bias"]["drop_v"], abs=1e-3)


def test_hand_figures_at_tt(sized):
    _, block = sized
    load = block["loads"]
    tt = block["budgets"]["tt"]
    print(load, block["divider"], block["coupling"]["bias_kohm"])
    assert (load["tail_ma"], load["side_ohm"], load["common"]) == (2.7, 128, None)

    # Common mode: half of 2.7 mA in 128 ohm, 0.1728 V
    assert tt["drop_v"] == pytest.approx(0.1728, abs=2e-4)

    # Base: 13/14 of 1.5 V less a quarter of the tail over a beta near 795 in 116.1 kohm, 1.2943 V
    assert (block["divider"]["share"], block["coupling"]["bias_kohm"]) == (pytest.approx(13 / 14, abs=1e-4), 116.1)
    assert tt["base_v"] == pytest.approx(1.5 * 13 / 14 - 2.7e-3 / 4 / 795 * 116.1e3, abs=3e-3)


def operating(**change):
    figures = {"vce_v": 0.6, "vbc_v": 0.2, "headroom_v": 0.5, "headroom_start_v": 0.4, "output_mv": 100.0, "drop_v": 0.17}
    figures.update(change)
    return doubler.misses(figures, 90.0, (0.16, 0.18))


def test_budgets_inside_their_limits_pass():
    assert operating() == []
    assert operating(vce_v=0.5, vbc_v=0.3, headroom_v=0.26, headroom_start_v=0.26, output_mv=90.0, drop_v=0.16) == []


@pytest.mark.parametrize("change, word", [
    ({"vce_v": 0.4999}, "VCE"),
    ({"vbc_v": 0.3001}, "VBC"),
    ({"headroom_v": 0.2599}, "headroom"),
    ({"headroom_start_v": 0.2599}, "headroom_start"),
    ({"output_mv": 89.9}, "drive"),
    ({"drop_v": 0.1599}, "common mode"),
    ({"drop_v": 0.1801}, "common mode"),
])
def test_budget_just_past_its_limit_misses(change, word):
    found = operating(**change)
    assert len(found) == 1 and word in found[0]


def test_area_total_adds_up(sized):
    _, block = sized
    area = block["area_um2"]
    assert area["total"] == pytest.approx(sum(value for name, value in area.items() if name != "total"), abs=0.5)


def test_limits_without_vcc_fail(limits):
    broken = {**limits, "corner": [{k: v for k, v in corner.items() if k != "params"} for corner in limits["corner"]]}
    with pytest.raises(spec.SpecError):
        doubler.size(broken, dca.size(limits))
