"""DAC code bench tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from albtile import channels, dca, pulse, sizing, spec
from albtile.benches import measure, post, render
from albtile.units import parse_value

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "codes"
CODES = 256
LSB = 40e-6
FIGURES = ["monotonic", "min_step_lsb", "dnl_lsb", "dnl_code", "full_scale_ma"]

# Staircase as the deck runs it: six steps of 626 ps from 200 ps, 20 ps edges
LEVELS = [43, 128, 213, 213, 128, 43]
LEAD = 200e-12
SAMPLE = 626e-12
EDGE = 20e-12
RECORD = LEAD + len(LEVELS) * SAMPLE + 200e-12
SETTLE = 20e-12


def run(capsys, monkeypatch, folder, *argv):
    """Exit status, figures and other stdout lines of one post run in folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(list(argv))
    output = capsys.readouterr()
    lines = output.out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)

    # Echo the run for the failure report
    print(f"post {' '.join(argv)}: status {status}")
    print(output.out + output.err, end="")
    return status, figures, [line for line in lines if " = " not in line], output.err


def ideal(steps=None):
    """Tail current of an ideal DAC of LSB steps, with the steps given in LSB replaced: {upper code: step}."""
    increments = np.full(CODES - 1, LSB)
    for code, step in (steps or {}).items():
        increments[code - 1] = step * LSB
    return np.concatenate(([0.0], np.cumsum(increments)))


def write_codes(folder, values, codes=None):
    """dac_codes.txt as wrdata writes a DC sweep: code and value on each row."""
    codes = np.arange(len(values)) if codes is None else codes
    rows = [f" {code:.8e}  {value:.8e} " for code, value in zip(codes, values)]
    (folder / "dac_codes.txt").write_text("\n".join(rows) + "\n")
    return folder


def least_line(lines):
    return next(line for line in lines if line.startswith("least step"))


# Codes
def test_ideal_dac(tmp_path, capsys, monkeypatch):
    status, figures, lines, _ = run(capsys, monkeypatch, write_codes(tmp_path, ideal()), "codes")
    assert status == 0
    assert list(figures) == FIGURES
    assert {name: figures[name] for name in FIGURES if name != "dnl_code"} == {
        "monotonic": "1", "min_step_lsb": "1.0000", "dnl_lsb": "0.0000", "full_scale_ma": "10.2000"}
    assert "LSB 40.0000 uA" in lines[0]


@pytest.mark.parametrize("step, least, dnl, full_scale", [
    # The MSB step falls short by half an LSB: the mean LSB is 254.5 / 255 of the unit, so the short step
    # reads 0.5 x 255 / 254.5 LSB and every other step 255 / 254.5
    (0.5, 0.5 * 255 / 254.5, 1 - 0.5 * 255 / 254.5, 254.5 * LSB),
    # The MSB step is half an LSB too long: 1.5 x 255 / 255.5 LSB, every other step 255 / 255.5
    (1.5, 255 / 255.5, 1.5 * 255 / 255.5 - 1, 255.5 * LSB),
], ids=["short_msb_step", "long_msb_step"])
def test_hand_calculation_of_one_bad_step(tmp_path, capsys, monkeypatch, step, least, dnl, full_scale):
    print(f"step {step}: least {least:.6f} LSB, DNL {dnl:.6f} LSB, full scale {full_scale * 1e3:.6f} mA")
    folder = write_codes(tmp_path, ideal({128: step}))
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures["monotonic"] == "1"
    assert float(figures["min_step_lsb"]) == pytest.approx(least, abs=1e-4)
    assert float(figures["dnl_lsb"]) == pytest.approx(dnl, abs=1e-4)
    assert figures["dnl_code"] == "128"
    assert float(figures["full_scale_ma"]) == pytest.approx(full_scale * 1e3, abs=1e-4)
    assert any(line.startswith("worst step: code 127 to 128,") for line in lines)


def test_dnl_follows_the_mean_lsb_and_not_the_unit(tmp_path, capsys, monkeypatch):
    # A DAC whose every unit is 10 % light keeps DNL 0 and min step 1 against its own mean LSB
    folder = write_codes(tmp_path, 0.9 * ideal())
    status, figures, _, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures["min_step_lsb"] == "1.0000" and figures["dnl_lsb"] == "0.0000"
    assert figures["full_scale_ma"] == "9.1800"


def test_code_zero_offset_is_taken_off_the_lsb(tmp_path, capsys, monkeypatch):
    # 1 mA at code 0 and 9.18 mA of steps: LSB 36 uA, full scale 10.18 mA
    folder = write_codes(tmp_path, 1e-3 + 0.9 * ideal())
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures["dnl_lsb"] == "0.0000" and figures["full_scale_ma"] == "10.1800"
    assert "LSB 36.0000 uA" in lines[0]


@pytest.mark.parametrize("step, monotonic", [(0.0, "0"), (1e-6, "1"), (-1e-6, "0")],
                         ids=["flat_step", "step_just_over_zero", "step_just_under_zero"])
def test_monotonic_near_zero(tmp_path, capsys, monkeypatch, step, monotonic):
    folder = write_codes(tmp_path, ideal({128: step}))
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures["monotonic"] == monotonic
    assert "code 127 to 128" in least_line(lines)


@pytest.mark.parametrize("steps, figure, shown", [
    ({64: 0.799, 100: 1.1, 150: 1.1, 192: 1.001}, "min_step_lsb", "0.7990"),
    ({64: 0.801, 100: 1.1, 150: 1.1, 192: 0.999}, "min_step_lsb", "0.8010"),
    ({64: 1.199, 100: 0.9, 150: 0.9, 192: 1.001}, "dnl_lsb", "0.1990"),
    ({64: 1.201, 100: 0.9, 150: 0.9, 192: 0.999}, "dnl_lsb", "0.2010"),
    ({64: 0.801, 100: 1.1, 150: 1.1, 192: 0.999}, "dnl_lsb", "0.1990"),
    ({64: 0.799, 100: 1.1, 150: 1.1, 192: 1.001}, "dnl_lsb", "0.2010"),
], ids=["least_under_0.8", "least_over_0.8", "long_under_0.2", "long_over_0.2", "short_under_0.2", "short_over_0.2"])
def test_figures_resolve_the_limits(tmp_path, capsys, monkeypatch, steps, figure, shown):
    # The four steps add up to four LSB, so the mean LSB stays at the unit
    folder = write_codes(tmp_path, ideal(steps))
    status, figures, _, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures[figure] == shown
    assert figures["dnl_code"] == "64"


@pytest.mark.parametrize("flip", [False, True], ids=["worse_first", "worse_last"])
def test_worst_steps_in_both_orders(tmp_path, capsys, monkeypatch, flip):
    # Short steps of 0.6 and 0.7 LSB and long ones of 1.35 and 1.25, each pair balanced to keep the LSB
    short = {64: 0.6, 192: 0.7}
    long = {32: 1.35, 224: 1.25}
    if flip:
        short = {64: 0.7, 192: 0.6}
        long = {32: 1.25, 224: 1.35}
    steps = {**short, **long}
    steps[100] = 1 + 4 - sum(steps.values())
    print(steps)
    folder = write_codes(tmp_path, ideal(steps))
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    assert figures["min_step_lsb"] == "0.6000"
    assert figures["dnl_lsb"] == "0.4000"
    worst = 192 if flip else 64
    assert figures["dnl_code"] == str(worst)
    assert f"code {worst - 1} to {worst}" in least_line(lines)


@pytest.mark.parametrize("flip", [False, True], ids=["long_first", "short_first"])
def test_dnl_takes_a_long_step_over_a_short_one(tmp_path, capsys, monkeypatch, flip):
    # A 1.45 LSB step against a 0.6 LSB one: the DNL comes from the long step, the least step from the short
    steps = {64: 0.6, 192: 1.45} if flip else {64: 1.45, 192: 0.6}
    steps[100] = 3 - sum(steps.values())
    folder = write_codes(tmp_path, ideal(steps))
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "codes")
    assert status == 0
    long, short = (192, 64) if flip else (64, 192)
    assert figures["dnl_lsb"] == "0.4500" and figures["dnl_code"] == str(long)
    assert figures["min_step_lsb"] == "0.6000" and f"code {short - 1} to {short}" in least_line(lines)


@pytest.mark.parametrize("flip", [False, True], ids=["short_first", "long_first"])
def test_equal_worst_steps_take_the_lower_code(flip):
    # Whole units keep every step exact, so the errors tie
    steps = np.ones(CODES - 1)
    steps[[63, 191]] = 1.5 if flip else 0.5
    steps[[99, 149]] = 0.5 if flip else 1.5
    result = measure.linearity(np.concatenate(([0.0], np.cumsum(steps))))
    print(result)
    assert result.lsb == 1.0 and result.dnl_lsb == 0.5
    assert result.dnl_code == 64
    assert (result.min_step_lsb, result.min_step_code) == (0.5, 100 if flip else 64)


@pytest.mark.parametrize("damage, message", [
    ("missing", "dac_codes.txt is missing"),
    ("empty", "is empty"),
    ("garbled", "line 129 is not numeric"),
    ("nan", "line 41 has a value that is not finite"),
    ("inf", "line 41 has a value that is not finite"),
    ("short", "has 255 codes, 256 needed"),
    ("long", "has 257 codes, 256 needed"),
    ("three", "has 3 codes, 256 needed"),
    ("skipped", "row 101 is code 101, not 100"),
    ("shifted", "row 1 is code 1, not 0"),
    ("swapped", "does not increase at row 12"),
    ("one_column", "has 1 columns, at least 2 needed"),
    ("ragged", "line 7 has 3 columns"),
    ("flat", "is not positive"),
    ("reversed", "is not positive"),
    ("negative", "is not positive"),
])
def test_codes_refuses_damage(tmp_path, capsys, monkeypatch, damage, message):
    values = ideal()
    codes = np.arange(CODES)
    if damage == "missing":
        pass
    elif damage == "three":
        shutil.copy(CASES / "codes_three.txt", tmp_path / "dac_codes.txt")
    elif damage == "short":
        write_codes(tmp_path, values[:-1])
    elif damage == "long":
        write_codes(tmp_path, np.append(values, values[-1] + LSB))
    elif damage == "skipped":
        write_codes(tmp_path, values, np.append(np.delete(codes, 100), 256))
    elif damage == "shifted":
        write_codes(tmp_path, values, codes + 1)
    elif damage == "swapped":
        codes[[10, 11]] = codes[[11, 10]]
        write_codes(tmp_path, values, codes)
    elif damage == "flat":
        write_codes(tmp_path, np.zeros(CODES))
    elif damage == "reversed":
        write_codes(tmp_path, -values)
    elif damage == "negative":
        write_codes(tmp_path, values - 20e-3)
    else:
        write_codes(tmp_path, values)
        path = tmp_path / "dac_codes.txt"
        lines = path.read_text().splitlines()
        if damage == "empty":
            lines = []
        elif damage == "garbled":
            lines[128] = lines[128].replace("e-03", "e-03x")
        elif damage == "nan":
            lines[40] = " 4.00000000e+01  nan "
        elif damage == "inf":
            lines[40] = " 4.00000000e+01  inf "
        elif damage == "one_column":
            lines = [line.split()[0] for line in lines]
        elif damage == "ragged":
            lines[6] += " 1.0"
        path.write_text("\n".join(lines) + ("\n" if lines else ""))
    status, figures, _, error = run(capsys, monkeypatch, tmp_path, "codes")
    assert status == 1
    assert figures == {}
    assert message in error


def test_linearity_needs_two_codes():
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.linearity([1e-3])


# Staircase
def staircase_folder(folder, errors, dc=None, levels=LEVELS, record=RECORD, word=None):
    """dac_staircase.txt and dac_staircase_steps.txt for steps that settle, 20 ps after each edge, at
    their DC value times 1 + error."""
    dc = [LSB * level for level in levels] if dc is None else dc
    rng = np.random.default_rng(4)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.3, 1.7, int(1.2 * record / 1e-12)) * 1e-12)))
    starts = [LEAD + number * SAMPLE for number in range(len(levels))]

    # Put a time point on every edge's corners, as ngspice's breakpoints do
    corners = [start + offset for start in starts + [starts[-1] + SAMPLE] for offset in (0.0, EDGE)]
    t = np.unique(np.concatenate((t[t <= record], [time for time in corners if time <= record])))

    # Ramp the code over each edge and settle the tail current after it
    codes = np.zeros_like(t)
    tail = np.zeros_like(t)
    before_code, before_level = 0.0, 0.0
    for start, level, value, error in zip(starts + [starts[-1] + SAMPLE], levels + [0], dc + [0.0], errors + [0.0]):
        after = t >= start
        ramp = np.clip((t - start) / EDGE, 0.0, 1.0)
        codes = np.where(after, before_code + (level - before_code) * ramp, codes)
        target = value * (1 + error / 100)
        tail = np.where(after, target + (before_level - target) * np.exp(-(t - start) / SETTLE), tail)
        before_code, before_level = level, target
    codes = codes if word is None else word(t, codes)
    np.savetxt(folder / "dac_staircase.txt", np.column_stack((t, tail, t, codes)), fmt="%.9e")

    # Write the steps as the deck's echo lines do
    rows = [f"{number} {level} {start:g} {start + SAMPLE:g} {value:g}"
            for number, (level, start, value) in enumerate(zip(levels, starts, dc), 1)]
    (folder / "dac_staircase_steps.txt").write_text("\n".join(rows) + "\n")
    return folder


def step_lines(lines):
    return [line for line in lines if re.match(r"step \d+:", line)]


def test_staircase_hand_calculation(tmp_path, capsys, monkeypatch):
    # Step 2 settles 0.6 % under its DC value, the largest of the six in magnitude
    errors = [0.2, -0.6, 0.1, 0.3, 0.5, -0.1]
    folder = staircase_folder(tmp_path, errors)
    status, figures, lines, _ = run(capsys, monkeypatch, folder, "staircase", "--steps", "6")
    assert status == 0
    assert figures == {"step_error_pct": "0.600", "step_error_step": "2"}
    printed = [float(re.search(r"([+-]\d+\.\d+) %$", line).group(1)) for line in step_lines(lines)]
    assert printed == pytest.approx(errors, abs=1e-3)
    assert "settled 5.0893 mA, DC 5.1200 mA" in step_lines(lines)[1]


@pytest.mark.parametrize("flip", [False, True], ids=["larger_first", "larger_last"])
def test_staircase_worst_step_in_both_orders(tmp_path, capsys, monkeypatch, flip):
    errors = [0.0, 0.9, 0.0, 0.0, -0.7, 0.0]
    if flip:
        errors = [0.0, 0.7, 0.0, 0.0, -0.9, 0.0]
    status, figures, _, _ = run(capsys, monkeypatch, staircase_folder(tmp_path, errors), "staircase", "--steps", "6")
    assert status == 0
    assert figures == {"step_error_pct": "0.900", "step_error_step": "5" if flip else "2"}


def test_staircase_equal_errors_take_the_first_step(tmp_path, capsys, monkeypatch):
    errors = [0.0, 0.0, -0.5, 0.5, 0.0, 0.0]
    status, figures, _, _ = run(capsys, monkeypatch, staircase_folder(tmp_path, errors), "staircase", "--steps", "6")
    assert status == 0 and figures["step_error_step"] == "3"


@pytest.mark.parametrize("error, shown", [(0.99, "0.990"), (1.01, "1.010")], ids=["under_1_pct", "over_1_pct"])
def test_staircase_error_resolves_the_limit(tmp_path, capsys, monkeypatch, error, shown):
    errors = [0.0, 0.0, 0.0, error, 0.0, 0.0]
    status, figures, _, _ = run(capsys, monkeypatch, staircase_folder(tmp_path, errors), "staircase", "--steps", "6")
    assert status == 0 and figures == {"step_error_pct": shown, "step_error_step": "4"}


@pytest.mark.parametrize("share, counted", [(0.11, False), (0.09, True)],
                         ids=["before_the_window", "inside_the_window"])
def test_staircase_settles_over_the_last_tenth(tmp_path, capsys, monkeypatch, share, counted):
    # Step 3 sits 5 % high until share of the step remains, then at its DC value; inside the last tenth,
    # the mean over the window carries (0.1 - share) / 0.1 of the 5 %
    folder = staircase_folder(tmp_path, [0.0] * 6)
    t, tail, _, codes = np.loadtxt(folder / "dac_staircase.txt", unpack=True)
    start = LEAD + 2 * SAMPLE
    early = (t > start + 2 * EDGE) & (t < start + (1 - share) * SAMPLE)
    tail = np.where(early, tail * 1.05, tail)
    np.savetxt(folder / "dac_staircase.txt", np.column_stack((t, tail, t, codes)), fmt="%.9e")
    status, figures, _, _ = run(capsys, monkeypatch, folder, "staircase", "--steps", "6")
    assert status == 0
    expected = 5 * (0.1 - share) / 0.1 if counted else 0.0
    assert float(figures["step_error_pct"]) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("damage, message", [
    ("no_steps", "dac_staircase_steps.txt is missing"),
    ("no_record", "dac_staircase.txt is missing"),
    ("steps_garbled.txt", "line 3 is not numeric"),
    ("steps_nan.txt", "line 3 has a value that is not finite"),
    ("steps_five.txt", "has 5 steps, 6 needed"),
    ("steps_seven.txt", "has 7 steps, 6 needed"),
    ("steps_four_fields.txt", "line 3 has 4 fields, 5 needed"),
    ("steps_overlap.txt", "step 3 does not follow the one before in time"),
    ("steps_renumbered.txt", "line 2 is not step 2"),
    ("steps_negative.txt", "is not positive"),
    ("record_garbled", "not numeric"),
    ("record_nan", "not finite"),
    ("record_short", "is not inside the record"),
    ("one_vector", "has 2 columns, at least 4 needed"),
    ("wrong_code", "step 4 should hold code 213, but its bits carry 212.000 to 212.000"),
])
def test_staircase_refuses_damage(tmp_path, capsys, monkeypatch, damage, message):
    if damage == "record_short":
        folder = staircase_folder(tmp_path, [0.0] * 6, record=LEAD + 5.5 * SAMPLE)
    elif damage == "wrong_code":
        window = (LEAD + 3 * SAMPLE + 2 * EDGE, LEAD + 4 * SAMPLE)
        folder = staircase_folder(tmp_path, [0.0] * 6, word=lambda t, codes: np.where(
            (t > window[0]) & (t <= window[1] + 5e-12), 212.0, codes))
    else:
        folder = staircase_folder(tmp_path, [0.0] * 6)
    record = folder / "dac_staircase.txt"
    if damage == "no_steps":
        (folder / "dac_staircase_steps.txt").unlink()
    elif damage == "no_record":
        record.unlink()
    elif damage.endswith(".txt"):
        shutil.copy(CASES / damage, folder / "dac_staircase_steps.txt")
    elif damage in ("record_garbled", "record_nan"):
        lines = record.read_text().splitlines()
        fields = lines[500].split()
        fields[1] = "4.2e-3x" if damage == "record_garbled" else "nan"
        lines[500] = " ".join(fields)
        record.write_text("\n".join(lines) + "\n")
    elif damage == "one_vector":
        np.savetxt(record, np.loadtxt(record)[:, :2])
    status, figures, _, error = run(capsys, monkeypatch, folder, "staircase", "--steps", "6")
    assert status == 1
    assert figures == {}
    assert message in error


@pytest.mark.parametrize("value", ["0", "-1", "x", "2.5", ""])
def test_garbled_steps_option_exits(capsys, value):
    with pytest.raises(SystemExit) as stop:
        post.main(["staircase", f"--steps={value}"])
    error = capsys.readouterr().err
    print(error, end="")
    assert stop.value.code == 2 and "argument --steps" in error


def test_staircase_needs_steps(capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["staircase"])
    assert stop.value.code == 2 and "required: --steps" in capsys.readouterr().err


# Decks
def test_staircase_codes_are_the_channel_1_levels():
    envelope = pulse.design(channels.channel(1))
    _, levels = pulse.triangular_samples(1.0, envelope.sample_time, envelope.sample_count)
    exact = [level * (CODES - 1) for level in levels]
    print("levels", exact, "codes", render.STAIRCASE["codes"])
    assert render.STAIRCASE["codes"] == LEVELS
    assert all(0 <= code - value <= 0.5 + 1e-9 for code, value in zip(LEVELS, exact))
    assert render.STAIRCASE["sample_ps"] * 1e-12 == pytest.approx(envelope.sample_time)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    render.render(out_dir=folder)
    return {name: (folder / f"{name}.sp").read_text() for name in ("dac_codes", "dac_staircase")}


def test_decks_take_the_sized_set_up(decks):
    # 8 units of 42.6 uA into the mirror; 7.13 ohm x 4 / Nx=3 over 4 instances = 2.3767 ohm to 0.25 V
    block = sizing.size(spec.load())["dca"]
    reference = dca.REFERENCE_UNITS * block["dac"]["unit_ua"] * 1e-6
    emitter = dca.EMITTER_OHM_NX4 * 4 / block["pair"]["nx"] / block["pair"]["instances_per_side"]
    print(f"reference {reference * 1e6:.2f} uA, emitter {emitter:.4f} ohm")
    for deck in decks.values():
        assert parse_value(re.search(r"^Iref vdd bias (\S+)$", deck, re.M).group(1)) == pytest.approx(reference)
        for node, source in (("tail emitter", "Vtail emitter 0"), ("dump sink", "Vdump sink 0")):
            assert float(re.search(rf"^R\w+ {node} (\S+)$", deck, re.M).group(1)) == pytest.approx(emitter, abs=1e-4)
            assert float(re.search(rf"^{source} (\S+)$", deck, re.M).group(1)) == dca.HEADROOM_MIN_V


def test_codes_deck_sweeps_every_code(decks):
    deck = decks["dac_codes"]
    assert re.search(r"^dc Vcode 0 255 1$", deck, re.M)
    assert re.search(r"^wrdata dac_codes.txt itail$", deck, re.M)
    assert re.search(r"^let out_full_mv = tail_full_ma \* 25.0$", deck, re.M)


def bit_sources(deck):
    """The swept-code part of each bit's B source, as a function of the code."""
    found = {}
    for k, low, high in re.findall(r"^Bbit(\d) bit\d 0 V = \{vdd\} \* \(floor\(\(v\(code\) \+ 0.5\) / (\d+)\) - "
                                   r"2 \* floor\(\(v\(code\) \+ 0.5\) / (\d+)\)", deck, re.M):
        found[int(k)] = (int(low), int(high))
    return found


@pytest.mark.parametrize("name", ["dac_codes", "dac_staircase"])
def test_bit_sources_decode_every_code(decks, name):
    sources = bit_sources(decks[name])
    assert sorted(sources) == list(range(8))
    for code in range(CODES):
        word = sum(2 ** k * (math.floor((code + 0.5) / low) - 2 * math.floor((code + 0.5) / high))
                   for k, (low, high) in sources.items())
        assert word == code


def pwl_value(points, time):
    times, values = points[0::2], points[1::2]
    return float(np.interp(time, times, values))


def test_staircase_waves_hold_each_step_code(decks):
    deck = decks["dac_staircase"]
    waves = {int(k): [parse_value(field) for field in body.split()]
             for k, body in re.findall(r"^Vwave(\d) wave\d 0 PWL\(([^)]*)\)$", deck, re.M)}
    assert sorted(waves) == list(range(8))
    steps = [line.split()[:5] for line in re.findall(r'^echo "([^"]*)"', deck, re.M)]
    steps = [(int(number), int(code), parse_value(start), parse_value(stop)) for number, code, start, stop, _ in steps]
    assert [step[1] for step in steps] == LEVELS
    for number, code, start, stop in steps:
        for time in (start + EDGE, stop - 0.1 * (stop - start), stop):
            word = sum(2 ** k * pwl_value(points, time) for k, points in waves.items())
            assert word == pytest.approx(code), f"step {number} at {time:g} s"
    stop = parse_value(re.search(r"^tran (\S+) (\S+)$", deck, re.M).group(2))
    step = parse_value(re.search(r"^tran (\S+) (\S+)$", deck, re.M).group(1))
    print(f"tran step {step:g} s to {stop:g} s, last step ends {steps[-1][3]:g} s")
    # Each step's settled window, its last 10 %, must hold at least six time points
    window = min(0.1 * (end - begin) for _, _, begin, end in steps)
    assert stop > steps[-1][3] and step <= window / 6
    assert sum(2 ** k * pwl_value(points, stop) for k, points in waves.items()) == 0


def test_command_line(tmp_path):
    folder = write_codes(tmp_path, ideal({128: 0.5}))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "albtile.benches.post", "codes"]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line] == FIGURES
