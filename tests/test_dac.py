"""DAC unit sizing and budget tests."""

import importlib.util
import math
import os
import shutil
from pathlib import Path
from statistics import NormalDist

import pytest
import yaml

from albtile import dac, dca, mos_table, sizing, spec
from test_sizing import LIMITS

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT_MODELS = Path(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
CORNERS = {"tt", "slow", "fast", "slow_cold"}


def study():
    loader = importlib.util.spec_from_file_location("mos_table_study", ROOT / "studies" / "mos_table.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def sized():
    limits = spec.load(LIMITS)
    return dca.size(limits)["dac"]


def inputs(monkeypatch):
    """The arguments with which the DCA sizing calls the DAC sizing."""
    captured = {}
    original = dac.size

    def spy(*args):
        captured["args"] = args
        return original(*args)

    monkeypatch.setattr(dac, "size", spy)
    dca.size(spec.load(LIMITS))
    monkeypatch.setattr(dac, "size", original)
    return captured["args"]


def only_the_chosen_unit(monkeypatch, block):
    """Leave the table the chosen unit alone, so that a budget change cannot move the pick."""
    key = tuple((size["w"], size["l"], size["ng"]) for size in (block["unit"]["source"], block["unit"]["switch"]))
    monkeypatch.setattr(mos_table, "UNITS", {key: mos_table.UNITS[key]})
    return key


def with_end(ends, corner, index, **changes):
    edited = {name: [dict(end) for end in pair] for name, pair in ends.items()}
    edited[corner][index].update(changes)
    return edited


def test_sizing_writes_the_unit(tmp_path, capsys):
    out = tmp_path / "emitter.yaml"
    assert sizing.main(["--limits", str(LIMITS), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    block = yaml.safe_load(out.read_text())["dca"]["dac"]
    assert set(block["unit"]) == {"source", "switch"}
    for size in block["unit"].values():
        assert set(size) == {"kind", "w", "l", "ng"}
        assert size["kind"] == "nmos"
        assert isinstance(size["ng"], int) and 1 <= size["ng"] <= 4
        finger = size["w"] / size["ng"]
        assert finger >= 0.3
        assert finger * 100 == pytest.approx(round(finger * 100), abs=1e-6)
    assert block["reference_units"] == dca.REFERENCE_UNITS == 8
    assert block["gate_line_units"] == 255 + 8
    assert set(block["budgets"]) == CORNERS
    assert block["targets"]["amplitude_min_mvpp"] == spec.bound(spec.load(LIMITS), "amplitude", "min") == 300

    # The DAC's verdict is a line of its own, after the pair's
    lines = printed.splitlines()
    assert dac.verdict(block) in lines
    assert lines.index(dac.verdict(block)) > lines.index(next(line for line in lines if "pair budget" in line))


def test_headroom_is_the_pairs_own():
    block = dca.size(spec.load(LIMITS))
    for corner, figures in block["dac"]["budgets"].items():
        print(corner, figures["headroom_v"], block["budgets"][corner]["headroom_v"])
        assert len(figures["headroom_v"]) == 2
        assert min(figures["headroom_v"]) == block["budgets"][corner]["headroom_v"]


def test_sigma_meets_its_bound_at_every_corner():
    block = sized()
    for corner, figures in block["budgets"].items():
        print(corner, figures)
        assert figures["sigma_pct"] <= dac.SIGMA_MAX * 100


def test_every_dac_budget_closes_at_every_corner():
    block = sized()
    print(dac.summary(block))
    assert block["misses"] == {}
    for figures in block["budgets"].values():
        assert figures["vpp_at_headroom_mv"] >= 300
        assert figures["slope_ratio"] <= dac.SLOPE_RATIO_MAX


GOOD = {"sigma": 0.015, "vpp_at_headroom_mv": 350.0, "slope_ratio": 1.5}


@pytest.mark.parametrize("name, passing, failing", [
    ("sigma", 0.02, 0.0201),
    ("vpp_at_headroom_mv", 300.01, 299.99),
    ("vpp_at_headroom_mv", 300.0, 299.99),
    ("slope_ratio", 2.0, 2.001),
    ("slope_ratio", 1.999, 2.001),
])
def test_budget_limits_just_past(name, passing, failing):
    assert dac.misses(dict(GOOD, **{name: passing}), 300.0) == []
    found = dac.misses(dict(GOOD, **{name: failing}), 300.0)
    print(name, found)
    assert len(found) == 1


@pytest.mark.parametrize("target, missed", [(300.01, False), (299.99, True)])
def test_amplitude_just_past_the_row_at_one_corner(monkeypatch, target, missed):
    limits, entries, bits, unit_ua, ends = inputs(monkeypatch)
    block = dac.size(limits, entries, bits, unit_ua, ends)
    key = only_the_chosen_unit(monkeypatch, block)

    # Scale the pair's amplitude at the slow and cold crossing's high end so that the unit gives target
    rows = mos_table.UNITS[key]["slow_cold"]
    end = ends["slow_cold"][1]
    error = dac.end_figures(rows, mos_table.TAIL_V, end, 2 ** bits - 1, "slow_cold")["mirror_error"]
    edited = with_end(ends, "slow_cold", 1, vpp_mv=target / (1 + error))
    block = dac.size(limits, entries, bits, unit_ua, edited)
    print(dac.summary(block))
    assert block["budgets"]["slow_cold"]["vpp_at_headroom_mv"] == pytest.approx(target, abs=0.05)
    assert ("slow_cold" in block["misses"]) == missed
    assert set(block["misses"]) <= {"slow_cold"}


def headroom_at_ratio(rows, end, units, ratio):
    """Headroom at which the source's slope ratio is ratio, by bisection on the table."""
    low, high = mos_table.TAIL_V[0], mos_table.TAIL_V[-1]
    for _ in range(60):
        middle = (low + high) / 2
        found = dac.end_figures(rows, mos_table.TAIL_V, dict(end, headroom_v=middle), units, "test")["slope_ratio"]
        low, high = (middle, high) if found > ratio else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("shift, missed", [(1e-4, False), (-1e-4, True)])
def test_saturation_just_past_the_test_at_one_corner(monkeypatch, shift, missed):
    limits, entries, bits, unit_ua, ends = inputs(monkeypatch)
    block = dac.size(limits, entries, bits, unit_ua, ends)
    key = only_the_chosen_unit(monkeypatch, block)

    # Move the slow corner's high-end headroom to either side of where the slope ratio reaches 2
    end = ends["slow"][1]
    headroom = headroom_at_ratio(mos_table.UNITS[key]["slow"], end, 2 ** bits - 1, dac.SLOPE_RATIO_MAX)
    print(f"slope ratio 2 at {headroom:.4f} V")
    block = dac.size(limits, entries, bits, unit_ua, with_end(ends, "slow", 1, headroom_v=headroom + shift))
    print(dac.summary(block))
    assert block["budgets"]["slow"]["slope_ratio"] == pytest.approx(dac.SLOPE_RATIO_MAX, abs=0.01)
    assert ("slow" in block["misses"]) == missed
    if missed:
        assert "leaves saturation" in block["misses"]["slow"][0]


def test_headroom_outside_the_table_fails(monkeypatch):
    limits, entries, bits, unit_ua, ends = inputs(monkeypatch)
    for headroom in (mos_table.TAIL_V[0] - 0.001, mos_table.TAIL_V[-1] + 0.001):
        with pytest.raises(spec.SpecError, match="across the unit is outside") as error:
            dac.size(limits, entries, bits, unit_ua, with_end(ends, "fast", 0, headroom_v=headroom))
        print(error.value)


def test_operating_points_without_a_corner_fail(monkeypatch):
    limits, entries, bits, unit_ua, ends = inputs(monkeypatch)
    ends = {name: pair for name, pair in ends.items() if name != "slow_cold"}
    with pytest.raises(spec.SpecError, match="operating points"):
        dac.size(limits, entries, bits, unit_ua, ends)


# Two rows at 36 and 40 uA; at 38 uA each column is the mean of the two
HAND_TAIL = (0.2, 0.25, 0.5, 0.7)
HAND_ROWS = (
    (36, 0.50, 8.0, 30.0, 10.0, (30.0, 33.0, 35.0, 36.0), (0.15, 0.20, 0.40, 0.55), (60.0, 30.0, 12.0, 11.0)),
    (40, 0.52, 7.0, 32.0, 12.0, (34.0, 37.0, 39.0, 40.0), (0.14, 0.19, 0.38, 0.53), (70.0, 34.0, 14.0, 13.0)),
)


def test_headroom_figures_by_hand():
    # 38 uA a unit, 0.375 V across it: halfway along the 0.25 to 0.5 V step
    end = {"i_fs_ma": 38 * 255 / 1000, "headroom_v": 0.375, "vpp_mv": 400.0}
    figures = dac.end_figures(HAND_ROWS, HAND_TAIL, end, 255, "hand")
    print(figures)
    assert figures["mirror_error"] == pytest.approx(36.0 / 38.0 - 1)
    assert figures["vpp_at_headroom_mv"] == pytest.approx(400.0 * 36.0 / 38.0)
    assert figures["slope_ratio"] == pytest.approx(22.5 / 11.0)
    assert figures["source_drain_v"] == pytest.approx(0.2925)
    assert figures["compliance"] == pytest.approx(1 - 35.0 / 37.0)

    # The 2.05 slope ratio misses, and the loss from 0.5 to 0.25 V is printed but never judged
    assert len(dac.misses(dict(figures, sigma=0.01), 300.0)) == 1
    assert dac.misses(dict(figures, sigma=0.01, slope_ratio=1.0, compliance=0.5), 300.0) == []


def test_mirror_error_is_signed():
    # A unit that carries 5 % over the reference raises the amplitude by 5 %
    rows = (HAND_ROWS[0][:5] + ((30.0, 33.0, 35.0, 37.8),) + HAND_ROWS[0][6:], HAND_ROWS[1])
    end = {"i_fs_ma": 36 * 255 / 1000, "headroom_v": 0.7, "vpp_mv": 400.0}
    figures = dac.end_figures(rows, HAND_TAIL, end, 255, "hand")
    print(figures)
    assert figures["mirror_error"] == pytest.approx(0.05)
    assert figures["vpp_at_headroom_mv"] == pytest.approx(420.0)


LOW_END = {"headroom_v": 0.29, "mirror_error": -0.04, "vpp_at_headroom_mv": 360.0, "slope_ratio": 1.5,
           "source_drain_v": 0.24, "compliance": 0.05}
HIGH_END = {"headroom_v": 0.27, "mirror_error": -0.05, "vpp_at_headroom_mv": 395.0, "slope_ratio": 1.7,
            "source_drain_v": 0.22, "compliance": 0.06}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_end_in_either_order(order):
    ends = [LOW_END, HIGH_END][::order]
    found = dac.worst(ends)
    print(found)
    assert found["vpp_at_headroom_mv"] == 360.0
    assert found["slope_ratio"] == 1.7
    assert found["source_drain_v"] == 0.22
    assert found["compliance"] == 0.06
    assert found["headroom_v"] == [0.29, 0.27][::order]
    assert found["mirror_error"] == [-0.04, -0.05][::order]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_either_order(order):
    corners = [("slow", {"sigma": 0.013, "vpp_at_headroom_mv": 368.0, "slope_ratio": 1.8}),
               ("slow_cold", {"sigma": 0.018, "vpp_at_headroom_mv": 361.0, "slope_ratio": 1.7})][::order]
    assert dac.worst_corner(dict(corners)) == {"sigma": 0.018, "vpp_at_headroom_mv": 361.0, "slope_ratio": 1.8}


SMALL = (2.0, 1.0, 1)
LARGE = (4.0, 1.0, 2)
NARROW = (1.0, 0.13, 1)
WIDE = (2.0, 0.13, 1)
CLOSES = GOOD
SLOPED = dict(GOOD, slope_ratio=2.001)
LOW = dict(GOOD, vpp_at_headroom_mv=299.99)
SPREAD = dict(GOOD, sigma=0.0201)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_prefers_the_smaller_source_that_closes(order):
    candidates = [(SMALL, NARROW, CLOSES), (LARGE, NARROW, CLOSES)][::order]
    assert dac.pick(candidates, 300.0) == (SMALL, NARROW, True)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("failing", [SLOPED, LOW, SPREAD], ids=["saturation", "amplitude", "sigma"])
def test_pick_skips_a_source_just_past_a_bound(order, failing):
    candidates = [(SMALL, NARROW, failing), (SMALL, WIDE, failing), (LARGE, WIDE, CLOSES)][::order]
    assert dac.pick(candidates, 300.0) == (LARGE, WIDE, True)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_narrowest_switch_that_closes(order):
    candidates = [(LARGE, NARROW, SLOPED), (LARGE, WIDE, CLOSES)][::order]
    assert dac.pick(candidates, 300.0) == (LARGE, WIDE, True)
    candidates = [(LARGE, NARROW, CLOSES), (LARGE, WIDE, CLOSES)][::order]
    assert dac.pick(candidates, 300.0) == (LARGE, NARROW, True)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_without_closure_takes_the_smallest_that_meets_sigma(order):
    candidates = [(SMALL, NARROW, SPREAD), (SMALL, WIDE, SLOPED), (LARGE, NARROW, LOW), (LARGE, WIDE, SLOPED)][::order]
    assert dac.pick(candidates, 300.0) == (SMALL, WIDE, False)
    assert dac.pick([(SMALL, NARROW, SPREAD), (LARGE, WIDE, SPREAD)][::order], 300.0) is None


def test_sigma_by_hand():
    # Four by one um at gm/I 7.44 per V: 3.9 mV and 0.5 % over 2 um, 4 nm of 4 um, 2 nm of 1 um
    mismatch = {"delvto_v_um": 0.0039, "factuo_um": 0.005, "dw_um": 0.004, "dl_um": 0.002}
    hand = math.sqrt((7.44 * 0.0039 / 2) ** 2 + 0.0025 ** 2 + 0.001 ** 2 + 0.002 ** 2)
    print(f"hand {hand * 100:.4f} %")
    assert dac.sigma((4.0, 1.0, 2), 7.44, mismatch) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(0.01489, abs=1e-5)


def test_middle_step_by_hand():
    step = dac.step_sigma_lsb(0.016, 255)
    assert step == pytest.approx(math.sqrt(255) * 0.016)
    assert dac.nonmonotonic(step) == pytest.approx(NormalDist().cdf(-1 / step), rel=1e-9)
    print(f"step {step:.4f} LSB, not monotonic with probability {dac.nonmonotonic(step):.3g}")


def test_interpolation_and_its_range():
    point = dac.interpolated(HAND_ROWS, 39.0, "tt")
    assert point["gate_v"] == pytest.approx(0.515)
    assert point["gate_ff"] == pytest.approx(31.5)
    assert point["saturated_slope"] == pytest.approx(11.5)
    assert point["unit_ua"] == pytest.approx([33.0, 36.0, 38.0, 39.0])
    assert point["slope"] == pytest.approx([67.5, 33.0, 13.5, 12.5])
    with pytest.raises(spec.SpecError, match="outside"):
        dac.interpolated(HAND_ROWS, 40.01, "tt")
    with pytest.raises(spec.SpecError, match="outside"):
        dac.interpolated(HAND_ROWS, 35.99, "tt")
    assert dac.along_tail(point, "unit_ua", HAND_TAIL, 0.2, "tt") == pytest.approx(33.0)
    assert dac.along_tail(point, "unit_ua", HAND_TAIL, 0.6, "tt") == pytest.approx(38.5)
    for volts in (0.1999, 0.7001):
        with pytest.raises(spec.SpecError, match="outside"):
            dac.along_tail(point, "unit_ua", HAND_TAIL, volts, "tt")


def first_unit():
    return next(iter(mos_table.UNITS))


@pytest.mark.parametrize("name, value, message", [
    ("MISMATCH", {"factuo_um": 0.005, "dw_um": 0.004, "dl_um": 0.002}, "delvto_v_um"),
    ("MISMATCH", {"delvto_v_um": "3.9m", "factuo_um": 0.005, "dw_um": 0.004, "dl_um": 0.002}, "delvto_v_um"),
    ("MISMATCH", {"delvto_v_um": 0.0039, "factuo_um": True, "dw_um": 0.004, "dl_um": 0.002}, "factuo_um"),
    ("MISMATCH", {"delvto_v_um": 0.0039, "factuo_um": 0.005, "dw_um": -0.004, "dl_um": 0.002}, "dw_um"),
    ("HIGH_V", 0.45, "does not hold"),
    ("TAIL_V", (0.2, 0.3, 0.4, 0.5, 0.6), "does not hold"),
    ("TAIL_V", (0.2, 0.25, 0.3, 0.35, 0.45, 0.4, 0.5, 0.55, 0.6, 0.65, 0.7), "rising"),
    ("TAIL_V", [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7], "rising"),
    ("TAIL_V", None, "rising"),
    ("CORNERS", None, "CORNERS"),
], ids=["missing_kit_value", "garbled_kit_value", "boolean_kit_value", "negative_kit_value", "other_saturated_v",
        "no_compliance_v", "unsorted_tail", "tail_as_list", "no_tail", "no_corners"])
def test_a_missing_or_garbled_table_value_fails(monkeypatch, name, value, message):
    monkeypatch.setattr(mos_table, name, value)
    with pytest.raises(spec.SpecError, match=message) as error:
        sized()
    print(error.value)


def test_a_missing_table_fails(monkeypatch):
    monkeypatch.setattr(dac, "TABLE", "albtile.nokit_table")
    with pytest.raises(spec.SpecError, match="missing"):
        sized()


def edited_row(rows, index, value):
    row = list(rows[-1])
    row[index] = value(row[index])
    return rows[:-1] + (tuple(row),)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1] + (rows[-1][:-1],), "unreadable rows"),
    (lambda rows: rows[:-1] + (rows[-1][:4] + rows[-1][5:],), "unreadable rows"),
    (lambda rows: edited_row(rows, 1, lambda value: "0.55"), "unreadable rows"),
    (lambda rows: edited_row(rows, 4, lambda value: 0.0), "unreadable rows"),
    (lambda rows: edited_row(rows, 4, lambda value: math.nan), "unreadable rows"),
    (lambda rows: edited_row(rows, 5, lambda values: values[:-1]), "unreadable rows"),
    (lambda rows: edited_row(rows, 5, lambda values: values[:-1] + ("40.1",)), "unreadable rows"),
    (lambda rows: edited_row(rows, 6, lambda values: values[:3] + (values[2],) + values[4:]), "unreadable rows"),
    (lambda rows: edited_row(rows, 7, lambda values: values[:3] + (-values[3],) + values[4:]), "unreadable rows"),
    (lambda rows: edited_row(rows, 7, lambda values: list(values)), "unreadable rows"),
    (lambda rows: (rows[0], rows[0]) + rows[2:], "unreadable rows"),
    (lambda rows: rows[:1], "unreadable rows"),
], ids=["short_row", "no_saturated_slope", "text_value", "zero_saturated_slope", "nan_saturated_slope",
        "short_sweep", "text_current", "flat_drain", "negative_slope", "slopes_as_list", "unsorted", "one_row"])
def test_a_garbled_table_row_fails(monkeypatch, edit, message):
    units = dict(mos_table.UNITS)
    key = first_unit()
    units[key] = dict(units[key], slow=edit(units[key]["slow"]))
    monkeypatch.setattr(mos_table, "UNITS", units)
    with pytest.raises(spec.SpecError, match=message):
        sized()


@pytest.mark.parametrize("device, message", [
    ((0.5, 1.0, 2), "under 0.3 um"),
    ((3.055, 1.0, 1), "off the 10 nm grid"),
    ((6.0, 1.0, 5), "outside 1 to 4"),
    ((2.4, 1.0, 2.0), "outside 1 to 4"),
    ((4.0, 1.0), "not \\(w, l, ng\\)"),
    ((4.1, -1.0, 2), "not \\(w, l, ng\\)"),
])
def test_a_table_device_off_the_finger_rules_fails(monkeypatch, device, message):
    units = dict(mos_table.UNITS)
    key = first_unit()
    units[device, key[1]] = units.pop(key)
    monkeypatch.setattr(mos_table, "UNITS", units)
    with pytest.raises(spec.SpecError, match=message):
        sized()


def test_a_unit_without_a_corner_fails(monkeypatch):
    units = dict(mos_table.UNITS)
    key = first_unit()
    units[key] = {name: rows for name, rows in units[key].items() if name != "slow_cold"}
    monkeypatch.setattr(mos_table, "UNITS", units)
    with pytest.raises(spec.SpecError, match="does not cover"):
        sized()


def test_a_table_made_at_other_conditions_fails(monkeypatch):
    corners = dict(mos_table.CORNERS, slow=dict(mos_table.CORNERS["slow"], vdd=1.1))
    monkeypatch.setattr(mos_table, "CORNERS", corners)
    with pytest.raises(spec.SpecError, match="'slow'"):
        sized()


def test_a_budget_that_does_not_close_is_printed(monkeypatch):
    limits, entries, bits, unit_ua, ends = inputs(monkeypatch)
    closed = dac.size(limits, entries, bits, unit_ua, ends)
    assert "budget MISSED" not in dac.summary(closed)
    assert dac.verdict(closed) == "every DAC unit budget closes at every corner and crossing"
    only_the_chosen_unit(monkeypatch, closed)

    # Half the pair's amplitude at tt, and the headroom at slow down to 0.25 V
    edited = with_end(ends, "tt", 0, vpp_mv=ends["tt"][0]["vpp_mv"] / 2)
    edited = with_end(edited, "slow", 1, headroom_v=0.25)
    block = dac.size(limits, entries, bits, unit_ua, edited)
    printed = dac.summary(block)
    print(printed)
    print(dac.verdict(block))
    assert set(block["misses"]) == {"tt", "slow"}
    assert "tt: budget MISSED: DAC unit current at the headroom gives" in printed
    assert "slow: budget MISSED: DAC unit source leaves saturation" in printed
    assert dac.verdict(block) == "DAC unit budget MISSED at tt, slow"


@pytest.mark.usefixtures("kit")
def test_table_holds_the_kit_mismatch():
    found = study().kit_mismatch(KIT_MODELS)
    print(found)
    assert found == mos_table.MISMATCH


@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("name, old, new", [
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_delvto_mm  = 0.0039", ""),
    ("sg13g2_moslv_mismatch.lib", ".param sg13g2_lv_nmos_dw_mm      = 4e-9", ".param sg13g2_lv_nmos_dw_mm      = 4n"),
    ("sg13g2_moslv_mod_mismatch.lib", "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_lv_nmos_delvto_mm"),
    ("sg13g2_moslv_mismatch.lib", None, None),
], ids=["missing_value", "garbled_value", "other_scaling", "missing_file"])
def test_study_refuses_a_missing_or_garbled_kit_value(tmp_path, name, old, new):
    for kit_file in ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"):
        shutil.copy(KIT_MODELS / kit_file, tmp_path / kit_file)
    path = tmp_path / name
    if old is None:
        path.unlink()
    else:
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    with pytest.raises(SystemExit) as error:
        study().kit_mismatch(tmp_path)
    print(error.value)
    assert "mos_table" in str(error.value)
