"""Tile map reader tests."""

from pathlib import Path

import pytest

from albtile.compiler.maps import MapError, read_map

CASES = Path("tests/cases/maps")


def test_reads_a_small_map():
    tile_map = read_map(CASES / "small.yaml")
    assert (tile_map.name, tile_map.unit, tile_map.substrate) == ("small", "current_cell", "vss")
    assert tile_map.ports == ["tail", "dump", "bias", "a", "a_b", "b", "b_b", "vss"]
    assert list(tile_map.legend) == ["A", "B", "D"]
    assert tile_map.legend["D"].dummy and not tile_map.legend["A"].dummy
    assert tile_map.legend["B"].nets == {"tail": "tail", "dump": "dump", "gate": "bias", "select": "b",
                                         "select_bar": "b_b", "source": "vss"}
    assert tile_map.devices == {"A": 2, "B": 1, "D": 9}
    assert tile_map.grid == [["D", "D", "D", "D"], ["D", "A", "B", "D"], ["D", "D", "A", "D"]]
    assert (tile_map.rows, tile_map.columns) == (3, 4)
    assert tile_map.track_width("tail") == 0.5
    assert tile_map.track_width("dump") == 0.2
    assert tile_map.straps == ["tail", "vss"]
    assert tile_map.differences() == []


def test_straps_are_optional():
    tile_map = read_map(CASES / "miscounted.yaml")
    assert "straps" not in (CASES / "miscounted.yaml").read_text()
    assert tile_map.straps == []


def test_reads_a_miscounted_map_and_reports_the_difference():
    tile_map = read_map(CASES / "miscounted.yaml")
    assert tile_map.devices["B"] == 2
    assert tile_map.differences() == [("B", 2, 1)]


@pytest.mark.parametrize(
    "case, line, words",
    [
        ("garbled", 6, "not readable YAML: while parsing a flow sequence from line 5"),
        ("empty", 1, "the map is empty"),
        ("no_devices", 2, "the map has no devices"),
        ("unknown_key", 4, "unknown key 'pitch'"),
        ("unknown_unit", 3, "unknown unit 'nokit_cell'"),
        ("unquoted_symbol", 9, "legend symbol '7' is not a string"),
        ("bad_symbol", 9, "legend symbol 'B-1' is not letters"),
        ("repeated_symbol", 9, "legend repeats 'A' (first on line 8)"),
        ("missing_terminal", 9, "legend entry 'B' gives no net for source"),
        ("extra_terminal", 9, "legend entry 'B' names 'bulk'"),
        ("bad_net", 9, "the net of select is a list, not a net name"),
        ("legend_unknown_key", 10, "legend entry 'D' has an unknown key 'dumy'"),
        ("dummy_not_flag", 10, "dummy is 'maybe', not true or false"),
        ("ragged", 14, "grid row 2 has 5 tiles, row 1 has 4"),
        ("unknown_grid_symbol", 15, "grid row 3 uses 'C'"),
        ("empty_row", 15, "grid row 3 is empty"),
        ("fraction_count", 11, "the count of 'A' is '2.5', not a whole number"),
        ("text_count", 11, "the count of 'A' is 'two', not a whole number"),
        ("negative_count", 11, "the count of 'B' is negative"),
        ("unknown_device", 11, "devices counts 'C', which the legend does not give"),
        ("port_missing", 5, "ports do not include b_b, which the legend uses"),
        ("substrate_missing", 5, "ports do not include the substrate net sub"),
        ("track_unknown", 6, "track 'vdd' is not a net of the legend"),
        ("track_negative", 6, "the track width of 'vss' is '-0.4'"),
        ("strap_not_port", 7, "strap 'vdd' is not a port"),
        ("strap_unused", 7, "strap 'spare' is not a net of the legend"),
        ("strap_repeated", 10, "strap 'tail' is listed twice"),
        ("strap_not_list", 7, "straps is not a list"),
    ],
)
def test_refuses_an_unreadable_map_naming_file_and_line(case, line, words):
    path = CASES / f"{case}.yaml"
    print(f"reading {path}")
    with pytest.raises(MapError) as caught:
        read_map(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert words in str(caught.value)


def test_refuses_a_missing_map(tmp_path):
    with pytest.raises(MapError, match="no such file"):
        read_map(tmp_path / "none.yaml")


def test_refuses_a_map_named_after_its_unit(tmp_path):
    path = tmp_path / "clash.yaml"
    path.write_text((CASES / "small.yaml").read_text().replace("name: small", "name: current_cell"))
    with pytest.raises(MapError, match=r"clash.yaml:2: name 'current_cell' is the name of a unit"):
        read_map(path)

