"""Segment centroid check tests."""

import subprocess
import sys
from pathlib import Path

import pytest

from albtile.checks import centroid
from albtile.compiler import planner

CASES = Path("tests/cases/maps")


def check(capsys, *argv):
    code = centroid.main([str(arg) for arg in argv])
    out = capsys.readouterr()
    print(out.out + out.err)
    return code, out.out, out.err


@pytest.mark.parametrize(
    "case, code, worst",
    [("centroid_just_past", 1, "0.760"), ("centroid_on_limit", 0, "0.750"), ("centroid_just_inside", 0, "0.729")],
)
def test_judges_a_segment_near_the_tolerance(capsys, case, code, worst):
    result, out, _ = check(capsys, CASES / f"{case}.yaml")
    assert result == code
    assert f"worst segment 'A' at {worst} pitch" in out
    assert ("fail" if code else "pass") in out.splitlines()[-1]


@pytest.mark.parametrize("case, worst, other", [("centroid_worst_first", "A", "B"), ("centroid_worst_second", "B", "A")])
def test_picks_the_worst_segment_in_either_order(capsys, case, worst, other):
    code, out, _ = check(capsys, CASES / f"{case}.yaml")
    assert code == 1
    assert out.splitlines()[-1].endswith(f"fail, worst segment '{worst}' at 1.000 pitch")
    code, out, _ = check(capsys, CASES / f"{case}.yaml", "--tolerance", "1.5")
    assert code == 0
    assert out.splitlines()[-1].endswith(f"pass, worst segment '{worst}' at 1.000 pitch")
    assert f"segment '{other}'" not in out


def test_tolerance_option_moves_the_limit(capsys):
    path = CASES / "centroid_just_past.yaml"
    assert check(capsys, path, "--tolerance", "0.7604")[0] == 0
    assert check(capsys, path, "--tolerance", "0.7603")[0] == 1


def test_fails_a_segment_missing_from_the_grid(capsys):
    code, out, _ = check(capsys, CASES / "centroid_unplaced.yaml")
    assert code == 1
    assert "segment 'B' has no tile in the grid" in out


@pytest.mark.parametrize("case", ["missing", "garbled", "ragged", "empty"])
def test_fails_on_a_map_it_cannot_read(capsys, case):
    assert (case == "missing") != (CASES / f"{case}.yaml").is_file()
    code, out, err = check(capsys, CASES / f"{case}.yaml")
    assert code == 2
    assert f"{CASES / case}.yaml" in err
    assert "pass" not in out


@pytest.mark.parametrize("tolerance", ["0", "-1", "nan", "wide"])
def test_refuses_a_bad_tolerance(capsys, tolerance):
    with pytest.raises(SystemExit) as caught:
        centroid.main([str(CASES / "small.yaml"), "--tolerance", tolerance])
    assert caught.value.code == 2


def test_committed_dac_map_passes():
    run = subprocess.run([sys.executable, "-m", "albtile.checks.centroid", "maps/dac.yaml"], capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "centroid: maps/dac.yaml: pass, worst segment '0' at 0.707 pitch"


@pytest.mark.parametrize("bits, rows, columns", [(8, 16, 16), (6, 8, 8), (8, 15, 17), (8, 17, 16), (4, 3, 5), (9, 16, 32)])
def test_planner_maps_pass(tmp_path, capsys, bits, rows, columns):
    path = tmp_path / "dac.yaml"
    assert planner.main(["--bits", str(bits), "--rows", str(rows), "--columns", str(columns), "--out", str(path)]) == 0
    code, out, _ = check(capsys, path)
    assert code == 0
    assert "over" not in out
