"""DCA sizing and budget tests."""

import math

import pytest
import yaml

from albtile import dca, hbt_table, netlist, sizing, spec
from test_sizing import LIMITS, edited_limits

CORNERS = {"tt", "slow", "fast", "slow_cold"}


def test_every_budget_closes_at_every_corner():
    block = dca.size(spec.load(LIMITS))
    print(dca.summary(block))
    assert set(block["budgets"]) == CORNERS
    assert block["misses"] == {}
    for figures in block["budgets"].values():
        assert figures["vce_v"] >= dca.VCE_MIN_V
        assert figures["vbc_v"] <= dca.VBC_MAX_V
        assert figures["headroom_v"] >= dca.HEADROOM_MIN_V
        assert figures["vpp_mv"] >= block["targets"]["vpp_mv"]


def test_target_swing_is_the_amplitude_row_with_margin():
    block = dca.size(spec.load(LIMITS))
    assert block["targets"]["vpp_mv"] == pytest.approx(spec.bound(spec.load(LIMITS), "amplitude", "min") * 1.25)


@pytest.mark.parametrize("name, passing, failing", [
    ("vce_v", 0.5, 0.4999),
    ("vbc_v", 0.3, 0.3001),
    ("headroom_v", 0.25, 0.2499),
    ("vpp_mv", 375.0, 374.99),
])
def test_budget_limits_just_past(name, passing, failing):
    good = {"vce_v": 0.6, "vbc_v": 0.2, "headroom_v": 0.3, "vpp_mv": 400.0}
    assert dca.misses(dict(good, **{name: passing}), 375.0) == []
    found = dca.misses(dict(good, **{name: failing}), 375.0)
    print(name, found)
    assert len(found) == 1


def test_full_scale_by_hand():
    # Weakest corner: rppd 10 % high, reference 5 % low, 2 VT drive
    entries = {"high": {"rppd_scale": 1.1}, "typical": {"rppd_scale": 1.0}}
    load = 55.0 * 50.0 / 105.0
    hand = 375.0 / (2 * 0.95 / 1.1 * load * math.tanh(1.0))
    assert dca.full_scale_ma(375.0, entries) == pytest.approx(hand, rel=1e-9)
    reversed_order = dict(reversed(list(entries.items())))
    assert dca.full_scale_ma(375.0, reversed_order) == pytest.approx(hand, rel=1e-9)


def test_budget_takes_the_worse_reference_end(monkeypatch):
    good = {"i_fs_ma": 10.0, "drive_mv": 70.0, "vce_v": 0.7, "vbc_v": 0.1, "headroom_v": 0.5, "vpp_mv": 420.0}
    bad = {"i_fs_ma": 11.0, "drive_mv": 72.0, "vce_v": 0.55, "vbc_v": 0.28, "headroom_v": 0.26, "vpp_mv": 380.0}
    entry = {"vcc": 1.5, "temp": 27.0}
    for low, high in ((good, bad), (bad, good)):
        monkeypatch.setattr(dca, "operating_point",
                            lambda entry, corner, full, emitters, drop, reference: low if reference < 1 else high)
        figures = dca.budget(entry, "tt", 10.0, (4, 3), 0.16)
        print(figures)
        assert figures["vce_v"] == 0.55
        assert figures["vbc_v"] == 0.28
        assert figures["headroom_v"] == 0.26
        assert figures["vpp_mv"] == 380.0


def test_base_drop_window_takes_the_tightest_corner(monkeypatch):
    points = {"a": {"vbc_v": 0.45, "headroom_v": 0.45}, "b": {"vbc_v": 0.40, "headroom_v": 0.40}}
    monkeypatch.setattr(dca, "operating_point", lambda entry, corner, *rest: points[corner])
    for order in (["a", "b"], ["b", "a"]):
        least, most = dca.base_drop_window({name: {} for name in order}, 10.0, (4, 3))
        assert least == pytest.approx(0.15 / 1.05)
        assert most == pytest.approx(0.15 / 1.05)


def test_vbe_interpolates_in_log_current():
    rows = hbt_table.NPN_NX1["tt"]
    (v1, i1, _, _), (v2, i2, _, _) = rows[18], rows[19]
    assert dca.vbe_v("tt", i1) == pytest.approx(v1)
    assert dca.vbe_v("tt", math.sqrt(i1 * i2)) == pytest.approx((v1 + v2) / 2)
    with pytest.raises(spec.SpecError, match="outside"):
        dca.vbe_v("tt", rows[-1][1] * 2)
    with pytest.raises(spec.SpecError, match="nokit"):
        dca.vbe_v("nokit", 1.0)


def test_offset_sigma_by_hand():
    # Four Nx=3 instances a side, 5.4315 mA a side at 27 C: re = 7.13 * 4 / 3 ohm
    vt_mv = 8.617333e-5 * 300.15 * 1e3
    hand = 0.1 * math.sqrt(2 / 4) * (1.018 * vt_mv + 5.4315 / 4 * 7.13 * 4 / 3)
    print(f"hand {hand:.4f} mV")
    assert dca.offset_sigma_mv(4, 3, 5.4315, 27.0) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(2.774, abs=0.001)


def test_pair_shape_takes_fewest_instances():
    always = lambda shape: True  # noqa: E731
    assert dca.pair_shape(10.863, 100.0, 27.0, always) == (2, 3, True)
    assert dca.pair_shape(10.863, 10.0, 27.0, always) == (4, 3, True)
    assert dca.pair_shape(10.863, 0.1, 27.0, always) is None
    assert dca.pair_shape(10.863, 100.0, 27.0, lambda shape: False) == (2, 3, False)
    assert dca.pair_shape(10.863, 100.0, 27.0, lambda shape: shape[0] * shape[1] >= 8) == (2, 4, True)


@pytest.mark.parametrize("old, new, name", [
    ("params = {vcc = 1.35}", "params = {}", "'slow' has no vcc"),
    ('name = "amplitude"', 'name = "swing"', "'amplitude'"),
    ('name = "pair_offset"', 'name = "offset"', "'pair_offset'"),
    ("temp = 85", "temp = 80", "'slow'"),
])
def test_sizing_refuses_a_bad_corner_or_row(tmp_path, capsys, old, new, name):
    path = edited_limits(tmp_path, old, new)
    assert sizing.main(["--limits", str(path), "--out", str(tmp_path / "out.yaml")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert name in error
    assert not (tmp_path / "out.yaml").exists()


def test_a_budget_that_does_not_close_is_printed(tmp_path, capsys):
    path = edited_limits(tmp_path, "params = {vcc = 1.35}", "params = {vcc = 1.25}")
    out = tmp_path / "out.yaml"
    assert sizing.main(["--limits", str(path), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "slow: budget MISSED" in printed
    assert "every pair budget closes" not in printed
    assert yaml.safe_load(out.read_text())["dca"]["misses"]["slow"]


def test_pair_schematic_follows_the_sizing(tmp_path):
    out = tmp_path / "emitter.yaml"
    assert sizing.main(["--limits", str(LIMITS), "--out", str(out)]) == 0
    block = yaml.safe_load(out.read_text())
    text = netlist.hbt_pair(block)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    count, nx = block["dca"]["pair"]["instances_per_side"], block["dca"]["pair"]["nx"]
    assert [line[1] for line in lines[1:-1]] == ["c1", "c2", "c2", "c1"] * (count // 2)
    assert lines[0][1:5] == lines[-1][1:5] == ["vss"] * 4
    assert all(line[5:] == ["npn13G2", f"Nx={nx}"] for line in lines)
    assert ".subckt hbt_pair c1 c2 b1 b2 e vss" in text


def test_pair_schematic_refuses_an_odd_count(tmp_path, capsys):
    path = tmp_path / "odd.yaml"
    path.write_text(yaml.safe_dump({"dca": {"pair": {"instances_per_side": 3, "nx": 3}}}))
    assert netlist.main(["--sizing", str(path), "--cell", "hbt_pair", "--out", str(tmp_path / "x.spice")]) == 1
    assert "even count" in capsys.readouterr().err
    path.write_text("dca: [unclosed\n")
    assert netlist.main(["--sizing", str(path), "--cell", "hbt_pair", "--out", str(tmp_path / "x.spice")]) == 1
    assert not (tmp_path / "x.spice").exists()


def test_a_miss_smaller_than_the_written_digits_still_misses(monkeypatch):
    point = {"i_fs_ma": 10.0, "drive_mv": 70.0, "vce_v": 0.49996, "vbc_v": 0.30004, "headroom_v": 0.24996,
             "vpp_mv": 374.96}
    monkeypatch.setattr(dca, "operating_point", lambda *arguments: point)
    figures = dca.budget({"vcc": 1.5, "temp": 27.0}, "tt", 10.0, (4, 3), 0.16)
    found = dca.misses(figures, 375.0)
    print(dca.rounded(figures), found)
    assert len(found) == 4
    assert dca.rounded(figures)["vce_v"] == 0.5


def test_drive_by_hand():
    # Four Nx=3 instances a side at 10.32 mA, tt: 2 n VT atanh(0.7616) plus 0.7616 I times re / 12
    vt = 8.617333e-5 * 300.15
    hand = 2 * 1.018 * vt * math.atanh(math.tanh(1.0)) + math.tanh(1.0) * 10.32e-3 * 7.13 * 4 / 12
    drive = dca.drive_v(10.32, (4, 3), "tt")
    print(f"drive {drive * 1e3:.2f} mV, hand calculation {hand * 1e3:.2f} mV")
    assert drive == pytest.approx(hand, rel=0.05)

    # More emitters need less drive, fewer need more
    assert dca.drive_v(10.32, (4, 4), "tt") < drive < dca.drive_v(10.32, (2, 3), "tt")
