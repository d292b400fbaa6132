"""DAC carry bench tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from albtile.benches import measure, post, render

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "codes"
CODES = 256
LSB = 40e-6
CARRIES = [0] + [code for m in range(1, 16) for code in (16 * m - 1, 16 * m)] + [255]
FIGURES = ["monotonic", "min_step_lsb", "min_step_code"]


def run(capsys, monkeypatch, folder):
    """Exit status, figures, other stdout lines and stderr of one post carries run in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["carries"])
    output = capsys.readouterr()
    lines = output.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)

    # Echo the run for the failure report
    print(f"post carries: status {status}")
    print(output.out + output.err, end="")
    return status, figures, [line for line in lines if " = " not in line], output.err


def ideal(steps=None):
    """Tail current at every code of an ideal DAC of LSB steps, with the steps given in LSB replaced:
    {upper code: step}."""
    increments = np.full(CODES - 1, LSB)
    for code, step in (steps or {}).items():
        increments[code - 1] = step * LSB
    return np.concatenate(([0.0], np.cumsum(increments)))


def write_carries(folder, values, codes=CARRIES):
    """dac_carries.txt as wrdata writes it, code and value on each row, from the values at every code."""
    rows = [f" {code:.8e}  {values[int(round(code))]:.8e} " for code in codes]
    (folder / "dac_carries.txt").write_text("\n".join(rows) + "\n")
    return folder


# Codes
def test_carries_are_both_codes_of_every_carry_into_bits_4_to_7():
    codes = render.CARRIES["codes"]
    print(codes)
    assert codes == CARRIES
    assert codes == sorted(set(codes))
    for code in range(1, CODES):
        carries_into_high_bits = (code ^ (code - 1)) >= 16
        assert (code in codes and code - 1 in codes) == carries_into_high_bits, code


# Figures
def test_ideal_dac(tmp_path, capsys, monkeypatch):
    status, figures, lines, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal()))
    assert status == 0
    assert list(figures) == FIGURES
    assert (figures["monotonic"], figures["min_step_lsb"]) == ("1", "1.0000")
    assert lines[0] == "dac_carries.txt: 32 codes, full scale 10.2000 mA, LSB 40.0000 uA"
    assert len([line for line in lines if line.startswith("carry ")]) == 15


def test_hand_calculation(tmp_path, capsys, monkeypatch):
    # 10 uA at code 0 and 40 uA a code, but 20 uA short at 128 and 50 uA long at 208: full scale 10.21 mA,
    # LSB (10.21 mA - 10 uA) / 255 = 40 uA, carry 127 to 128 of 5.11 - 5.09 mA = 0.5 LSB and carry 207 to
    # 208 of 8.38 - 8.29 mA = 2.25 LSB. Half the step or twice it, its sign or an LSB from full scale alone
    # (0.4995) would show.
    shutil.copy(CASES / "carries_hand.txt", tmp_path / "dac_carries.txt")
    status, figures, lines, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures == {"monotonic": "1", "min_step_lsb": "0.5000", "min_step_code": "128"}
    assert "full scale 10.2100 mA, LSB 40.0000 uA" in lines[0]
    assert "carry 127 to 128: 0.5000 LSB" in lines
    assert "carry 207 to 208: 2.2500 LSB" in lines
    assert "carry 15 to 16: 1.0000 LSB" in lines


@pytest.mark.parametrize("steps, monotonic, least", [
    # 0.5 LSB short at 128: the mean LSB is 254.5 / 255 of the unit, so the step reads 0.5 x 255 / 254.5
    ({128: 0.5}, "1", 0.5 * 255 / 254.5),
    # Half a unit down at 64: 253.5 units of full scale, so -0.5 x 255 / 253.5
    ({64: -0.5}, "0", -0.5 * 255 / 253.5),
    # A long unit step at 100, which the run skips, counts in the LSB only: every carry reads 255 / 257.55
    ({100: 3.55}, "1", 255 / 257.55),
], ids=["short_carry", "falling_carry", "long_step_off_the_carries"])
def test_steps_against_the_mean_lsb(tmp_path, capsys, monkeypatch, steps, monotonic, least):
    print(f"{steps}: least {least:.6f} LSB")
    status, figures, _, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal(steps)))
    assert status == 0
    assert figures["monotonic"] == monotonic
    assert float(figures["min_step_lsb"]) == pytest.approx(least, abs=1e-4)
    carry = [code for code in steps if code % 16 == 0]
    if carry:
        assert figures["min_step_code"] == str(carry[0])


def test_code_zero_offset_is_taken_off_the_lsb(tmp_path, capsys, monkeypatch):
    # 1 mA at code 0 and 9.18 mA of steps: LSB 36 uA, so each 36 uA carry is 1 LSB
    status, figures, lines, _ = run(capsys, monkeypatch, write_carries(tmp_path, 1e-3 + 0.9 * ideal()))
    assert status == 0
    assert figures["min_step_lsb"] == "1.0000"
    assert "full scale 10.1800 mA, LSB 36.0000 uA" in lines[0]


@pytest.mark.parametrize("code", [16, 128, 240])
@pytest.mark.parametrize("step, monotonic", [(0.0, "0"), (1e-6, "1"), (-1e-6, "0")],
                         ids=["flat", "just_over_zero", "just_under_zero"])
def test_monotonic_near_zero(tmp_path, capsys, monkeypatch, code, step, monotonic):
    status, figures, lines, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal({code: step})))
    assert status == 0
    assert figures["monotonic"] == monotonic
    assert figures["min_step_code"] == str(code)
    assert f"least carry: code {code - 1} to {code}," in lines[-1]


@pytest.mark.parametrize("step, shown", [(0.799, "0.7990"), (0.801, "0.8010")], ids=["under_0.8", "over_0.8"])
def test_least_step_resolves_the_limit(tmp_path, capsys, monkeypatch, step, shown):
    # The long step at 100 gives back what the short carry takes, so the mean LSB stays at the unit
    status, figures, _, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal({128: step, 100: 2 - step})))
    assert status == 0
    assert figures == {"monotonic": "1", "min_step_lsb": shown, "min_step_code": "128"}


@pytest.mark.parametrize("flip", [False, True], ids=["worse_first", "worse_last"])
def test_unequal_bad_carries_in_both_orders(tmp_path, capsys, monkeypatch, flip):
    steps = {64: 0.7, 192: 0.6} if flip else {64: 0.6, 192: 0.7}
    steps[100] = 1 + 2 - sum(steps.values())
    status, figures, lines, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal(steps)))
    assert status == 0
    worst = 192 if flip else 64
    assert figures == {"monotonic": "1", "min_step_lsb": "0.6000", "min_step_code": str(worst)}
    assert f"carry {255 - worst} to {256 - worst}: 0.7000 LSB" in lines


@pytest.mark.parametrize("flip", [False, True], ids=["falling_first", "falling_last"])
def test_unequal_falling_carries_in_both_orders(tmp_path, capsys, monkeypatch, flip):
    steps = {48: -0.2, 176: -0.3} if flip else {48: -0.3, 176: -0.2}
    steps[100] = 1 + 2 - sum(steps.values())
    status, figures, _, _ = run(capsys, monkeypatch, write_carries(tmp_path, ideal(steps)))
    assert status == 0
    assert figures == {"monotonic": "0", "min_step_lsb": "-0.3000", "min_step_code": "176" if flip else "48"}


def test_equal_least_carries_take_the_lower_code():
    # Whole units keep every step exact, so the steps at 64 and 192 tie
    steps = np.ones(CODES - 1)
    steps[[63, 191]] = 0.5
    steps[[99, 149]] = 1.5
    values = np.concatenate(([0.0], np.cumsum(steps)))
    result = measure.carry_steps(CARRIES, values[CARRIES])
    print(result)
    assert result.lsb == 1.0
    assert (result.min_step_lsb, result.min_step_code) == (0.5, 64)


def test_steps_need_rising_codes():
    with pytest.raises(measure.MeasureError, match="do not rise"):
        measure.carry_steps(CARRIES[::-1], ideal()[CARRIES[::-1]])


def test_steps_need_a_step_of_one_code():
    with pytest.raises(measure.MeasureError, match="no step of one code"):
        measure.carry_steps([0, 15, 255], [0.0, 1.0, 2.0])


# Damage
@pytest.mark.parametrize("damage, message", [
    ("missing", "dac_carries.txt is missing"),
    ("empty", "is empty"),
    ("garbled", "line 17 is not numeric"),
    ("nan", "line 9 has a value that is not finite"),
    ("inf", "line 9 has a value that is not finite"),
    ("one_column", "has 1 columns, at least 2 needed"),
    ("ragged", "line 7 has 3 columns"),
    ("dropped", "lacks codes 128"),
    ("added", "holds codes 100 outside the run"),
    ("moved", "holds codes 17 outside the run and lacks codes 16"),
    ("every_code", "holds codes 1, 2, 3, 4, 5, 6, 7, 8, ... outside the run"),
    ("half_code", "row 3 holds code 16.5, which is not a whole code"),
    ("swapped", "does not increase at row 4"),
    ("repeated", "does not increase at row 18"),
    ("reversed_rows", "does not increase at row 2"),
    ("flat", "is not positive"),
    ("falling", "is not positive"),
    ("negative", "is not positive"),
])
def test_carries_refuses_damage(tmp_path, capsys, monkeypatch, damage, message):
    values = ideal()
    codes = list(CARRIES)
    path = tmp_path / "dac_carries.txt"
    if damage == "missing":
        pass
    elif damage == "dropped":
        write_carries(tmp_path, values, [code for code in codes if code != 128])
    elif damage == "added":
        write_carries(tmp_path, values, sorted(codes + [100]))
    elif damage == "moved":
        write_carries(tmp_path, values, [17 if code == 16 else code for code in codes])
    elif damage == "every_code":
        write_carries(tmp_path, values, range(CODES))
    elif damage == "half_code":
        write_carries(tmp_path, values, codes)
        lines = path.read_text().splitlines()
        lines[2] = " 1.65000000e+01  6.40000000e-04 "
        path.write_text("\n".join(lines) + "\n")
    elif damage == "swapped":
        codes[2], codes[3] = codes[3], codes[2]
        write_carries(tmp_path, values, codes)
    elif damage == "repeated":
        write_carries(tmp_path, values, codes[:17] + [codes[16]] + codes[17:])
    elif damage == "reversed_rows":
        write_carries(tmp_path, values, codes[::-1])
    elif damage == "flat":
        write_carries(tmp_path, np.zeros(CODES))
    elif damage == "falling":
        write_carries(tmp_path, -values)
    elif damage == "negative":
        write_carries(tmp_path, values - 20e-3)
    else:
        write_carries(tmp_path, values)
        lines = path.read_text().splitlines()
        if damage == "empty":
            lines = []
        elif damage == "garbled":
            lines[16] = lines[16].replace("e-03", "e-03x")
        elif damage in ("nan", "inf"):
            lines[8] = f" 6.40000000e+01  {damage} "
        elif damage == "one_column":
            lines = [line.split()[0] for line in lines]
        elif damage == "ragged":
            lines[6] += " 1.0"
        path.write_text("\n".join(lines) + ("\n" if lines else ""))
    status, figures, _, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1
    assert figures == {}
    assert message in error


# Decks
@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    render.render(out_dir=folder)
    return {name: (folder / f"{name}.sp").read_text() for name in ("dac_carries", "dac_staircase")}


def floor_bit(value, low, high):
    return math.floor((value + 0.5) / low) - 2 * math.floor((value + 0.5) / high)


def test_carries_deck_puts_each_code_on_the_bits(decks):
    deck = decks["dac_carries"]
    assert re.search(r"^Vcode code 0 0$", deck, re.M)
    pwl = re.search(r"^Bcarry carry 0 V = pwl\(v\(index\), ([^)]*)\)$", deck, re.M).group(1)
    points = [float(field) for field in pwl.split(",")]
    assert points[0::2] == list(range(len(CARRIES)))
    assert points[1::2] == CARRIES

    # Decode the bits at each sweep index as the B sources do, with vcode at 0
    waves = {int(k): (int(low), int(high)) for k, low, high in re.findall(
        r"^Bwave(\d) wave\d 0 V = floor\(\(v\(carry\) \+ 0.5\) / (\d+)\) - "
        r"2 \* floor\(\(v\(carry\) \+ 0.5\) / (\d+)\)$", deck, re.M)}
    bits = {int(k): (int(low), int(high)) for k, low, high in re.findall(
        r"^Bbit(\d) bit\d 0 V = \{vdd\} \* \(floor\(\(v\(code\) \+ 0.5\) / (\d+)\) - 2 \* floor\(\(v\(code\) \+ 0.5\) / "
        r"(\d+)\) \+ v\(wave\1\)\)$", deck, re.M)}
    assert sorted(waves) == sorted(bits) == list(range(8))
    for index, code in enumerate(CARRIES):
        word = sum(2 ** k * (floor_bit(0, *bits[k]) + floor_bit(code, *waves[k])) for k in range(8))
        assert word == code, f"index {index}"

    # Sweep every index once and write the currents under the code of the bits
    control = deck[deck.index("\n.control\n"):deck.index("\n.endc\n")].splitlines()
    control = [line for line in control if line and not line.startswith("*")]
    weights = " + ".join(f"{2 ** k} * v(bit{k})" for k in range(8))
    assert control == [".control", "set num_threads=1", f"dc Vindex 0 {len(CARRIES) - 1} 1", "let itail = -i(Vtail)",
                       f"let code = ({weights}) / v(vdd)", "setscale code", "wrdata dac_carries.txt itail"]


def test_code_sweep_passes_every_code():
    for codes, expected in [
        ([43, 128, 213, 213, 128, 43], {"start": 43, "stop": 213, "step": 85}),
        ([3, 13, 7], {"start": 3, "stop": 13, "step": 2}),
        ([5, 5], {"start": 5, "stop": 5, "step": 1}),
    ]:
        sweep = render.code_sweep(codes)
        print(codes, sweep)
        assert sweep == expected
        assert all((code - sweep["start"]) % sweep["step"] == 0 for code in codes)


def test_staircase_deck_takes_each_step_from_one_sweep(decks):
    deck = decks["dac_staircase"]
    sweeps = re.findall(r"^dc Vcode (\d+) (\d+) (\d+)$", deck, re.M)
    assert sweeps == [("43", "213", "85")]
    start, step = int(sweeps[0][0]), int(sweeps[0][2])
    pairs = re.findall(r'^let level = itail\[(\d+)\]\necho "(\d+) (\d+) [^"]*\$&level" >>? dac_staircase_steps.txt$',
                       deck, re.M)
    print(pairs)
    assert [int(number) for _, number, _ in pairs] == list(range(1, 7))
    for index, _, code in pairs:
        assert start + int(index) * step == int(code)


def test_command_line(tmp_path):
    shutil.copy(CASES / "carries_hand.txt", tmp_path / "dac_carries.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "albtile.benches.post", "carries"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["monotonic = 1", "min_step_lsb = 0.5000", "min_step_code = 128"]
