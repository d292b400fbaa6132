"""Sizing and schematic tests."""

import re
import tomllib
from pathlib import Path

import pytest
import yaml

from albtile import netlist, sizing, spec

LIMITS = Path("signoff/emitter.limits.toml")


def edited_limits(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_sizing_writes_the_ring(tmp_path):
    out = tmp_path / "emitter.yaml"
    assert sizing.main(["--limits", str(LIMITS), "--out", str(out)]) == 0
    block = yaml.safe_load(out.read_text())["ring_osc"]
    assert block["stages"] == 2
    assert 2 * block["targets"]["fmax_slow_ghz"] >= block["targets"]["spec_high_ghz"]
    assert 2 * block["targets"]["fmin_fast_ghz"] <= block["targets"]["spec_low_ghz"]
    assert set(block["predicted"]) == {"tt", "slow", "fast"}


def test_predicted_swing_within_the_bounds(tmp_path):
    out = tmp_path / "emitter.yaml"
    assert sizing.main(["--limits", str(LIMITS), "--out", str(out)]) == 0
    block = yaml.safe_load(out.read_text())["ring_osc"]
    for name, figures in block["predicted"].items():
        print(f"{name}: predicted swing {figures['swing_mv']} mV")
        assert block["targets"]["swing_min_mv"] <= figures["swing_mv"] <= block["targets"]["swing_max_mv"]


@pytest.mark.parametrize(
    "old, new, name",
    [
        ('name = "tuning_high"', 'name = "tuning_top"', "tuning_high"),
        ("min = 4.9", 'min = "fast"', "tuning_high"),
        ("max = 3.1", "maximum = 3.1", "tuning_low"),
        ('name = "slow"', 'name = "slowest"', "slow"),
        ("vdd = 1.32", 'vdd = "high"', "fast"),
    ],
    ids=["missing_row", "garbled_min", "missing_max", "missing_corner", "garbled_vdd"],
)
def test_sizing_names_a_bad_value(tmp_path, capsys, old, new, name):
    path = edited_limits(tmp_path, old, new)
    assert sizing.main(["--limits", str(path), "--out", str(tmp_path / "out.yaml")]) == 1
    assert repr(name) in capsys.readouterr().err
    assert not (tmp_path / "out.yaml").exists()


def test_sizing_refuses_a_missing_or_garbled_file(tmp_path, capsys):
    assert sizing.main(["--limits", str(tmp_path / "none.toml"), "--out", str(tmp_path / "out.yaml")]) == 1
    assert "missing" in capsys.readouterr().err
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    assert sizing.main(["--limits", str(garbled), "--out", str(tmp_path / "out.yaml")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_targets_just_past_the_specification():
    limits = spec.load(LIMITS)
    for entry in limits["spec"]:
        if entry["name"] == "tuning_high":
            entry["min"] = 2 * sizing.FMAX_SLOW_GHZ + 0.01
    with pytest.raises(spec.SpecError):
        sizing.size(limits)


def test_schematic_is_whole(tmp_path):
    out = tmp_path / "emitter.yaml"
    sizing.main(["--limits", str(LIMITS), "--out", str(out)])
    text = netlist.ring_osc(yaml.safe_load(out.read_text()))
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        model = next(field for field in reversed(fields) if "=" not in field)
        assert model in defined or model in {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh"}, line
        if model in defined:
            assert not any(field.lower().startswith("m=") for field in fields), line
    assert re.search(r"^\.subckt ring_osc en sleep vctrl ip in qp qn vdd vss$", text, re.M)


def test_schematic_refuses_a_missing_sizing_file(tmp_path, capsys):
    assert netlist.main(["--sizing", str(tmp_path / "none.yaml"), "--out", str(tmp_path / "x.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def corner_vdds():
    limits = spec.load(LIMITS)
    return {name: float(spec.corner(limits, name)["vdd"]) for name in ("tt", "slow", "fast")}


def test_delay_model_predicts_the_extracted_slow_figure():
    # Fitted on tt and fast only, so the slow corner checks the model
    ring, buffer = sizing.ring_devices(), sizing.buffer_devices()
    vdds = corner_vdds()
    k = sizing.fit_delay_constant(ring, buffer, vdds, sizing.EXTRACTED_FMAX_GHZ)
    predicted, _ = sizing.ring_ghz(ring, buffer, "slow", vdds["slow"], k)
    measured = sizing.EXTRACTED_FMAX_GHZ["slow"]
    print(f"k {k:.3f}: slow fmax predicted {predicted:.3f} GHz, extracted {measured:.3f} GHz")
    assert abs(predicted - measured) / measured < 0.10


def test_delay_fit_recovers_a_known_constant():
    # Figures made by the model itself with k = 2.5 must give back 2.5
    ring, buffer = sizing.ring_devices(), sizing.buffer_devices()
    vdds = corner_vdds()
    made = {name: sizing.ring_ghz(ring, buffer, name, vdd, 2.5)[0] for name, vdd in vdds.items()}
    assert sizing.fit_delay_constant(ring, buffer, vdds, made) == pytest.approx(2.5, rel=1e-9)

    # A slower ring needs a larger constant, in either corner
    for corner in sizing.FIT_CORNERS:
        slower = dict(made, **{corner: made[corner] / 2})
        assert sizing.fit_delay_constant(ring, buffer, vdds, slower) > 2.5


@pytest.mark.parametrize("value", [None, 0.0, -1.0])
def test_delay_fit_refuses_a_missing_figure(value):
    ring, buffer = sizing.ring_devices(), sizing.buffer_devices()
    figures = dict(sizing.EXTRACTED_FMAX_GHZ, tt=value)
    with pytest.raises(spec.SpecError, match="'tt'"):
        sizing.fit_delay_constant(ring, buffer, corner_vdds(), figures)


def test_own_rows_hold_the_sizing_targets():
    # The ring rows in signoff/emitter.toml are written from these constants, so hold the two together
    rows = {row["name"]: row for row in tomllib.loads(Path("signoff/emitter.toml").read_text())["spec"]}
    print({name: rows[name].get("min", rows[name].get("max")) for name in rows if name.startswith("ring_")})
    assert rows["ring_tuning_low"]["max"] == sizing.FMIN_FAST_GHZ
    assert rows["ring_tuning_high"]["min"] == sizing.FMAX_SLOW_GHZ
    assert rows["ring_swing_low"]["min"] == sizing.SWING_MIN_MV
    assert rows["ring_swing_high"]["max"] == sizing.SWING_MAX_MV
    limits = spec.load(LIMITS)
    assert rows["ring_awake"]["max"] == sizing.size(limits)["ring_osc"]["awake_bound_ua"]


def test_awake_bound_by_hand():
    # Mirror at 663.5 uA/um x 1 um, two rhigh dividers of 1360 x 5.2 / 0.46 + 320 and 1360 x 3.6 / 0.46 + 320 ohm
    # at 0.85 of nominal from 1.32 V, 25 % margin
    buffer, head = sizing.buffer_devices(), sizing.head_devices()
    by_hand = 1.25 * (663.5 + 2 * 1.32 / (0.85 * (15693.9 + 10963.5)) * 1e6)
    print(f"awake bound {sizing.awake_bound_ua(buffer, head, 1.32):.1f} uA, by hand {by_hand:.1f} uA")
    assert sizing.awake_bound_ua(buffer, head, 1.32) == pytest.approx(by_hand, rel=1e-3)


def test_swing_follows_the_divider():
    # A larger share of the rail swing at the gate gives a larger swing, and vdd scales it
    buffer = sizing.buffer_devices()
    wider = sizing.buffer_devices(divider_top=6.0)
    assert sizing.divider_fraction(wider) > sizing.divider_fraction(buffer)
    assert sizing.swing_mv(wider, "tt", 1.2) > sizing.swing_mv(buffer, "tt", 1.2)
    assert sizing.swing_mv(buffer, "tt", 1.32) / sizing.swing_mv(buffer, "tt", 1.08) == pytest.approx(1.32 / 1.08)
